# ------------------------------------------------------------------
# synthetic.py   shared waveforms and checks of the measurement tests
# ------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

ROOT   = Path(__file__).resolve().parents[1]
VDD    = 1.8
VCM    = 0.9
PERIOD = 1e-6
EDGE   = 2e-9


def pulse(starts, ends):
    times = np.concatenate([starts - EDGE / 2, starts + EDGE / 2, ends - EDGE / 2, ends + EDGE / 2])
    levels = np.concatenate([np.zeros_like(starts), np.full_like(starts, VDD),
                             np.full_like(starts, VDD), np.zeros_like(starts)])
    order = np.argsort(times)
    return times[order], levels[order]


def figures(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in lines), result.stdout
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def fails(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr
