# ------------------------------------------------------------------
# synthetic.py   shared waveforms and checks of the measurement tests
# ------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np

from measure.waveform import write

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


# Per period from `starts`: v(ps) high from 0.1 us to `ps_ends`, the output
# steps to its held value at 0.5 us, v(valid) high from 0.45 to 0.95 us, so
# the rising edge of v(valid) still sees the previous sample.
def held_columns(starts, ps_ends, outputs, end, vin):
    ps_times, ps_levels = pulse(starts + 0.1e-6, ps_ends)
    valid_times, valid_levels = pulse(starts + 0.45e-6, starts + 0.95e-6)
    out_times = np.concatenate([starts + 0.5e-6, starts + 0.51e-6])
    out_levels = np.concatenate([np.concatenate([[0], outputs[:-1]]), outputs])
    order = np.argsort(out_times)

    grid = np.concatenate([np.arange(0, end, 20e-9), ps_times, valid_times, out_times])
    time = np.unique(np.round(grid / 1e-12)) * 1e-12
    return {
        "time": time,
        "v(vin)": VCM + vin(time),
        "v(vcm)": np.full_like(time, VCM),
        "v(vout)": VCM + np.interp(time, out_times[order], out_levels[order]),
        "v(ps)": np.interp(time, ps_times, ps_levels),
        "v(valid)": np.interp(time, valid_times, valid_levels),
    }


def write_columns(path, columns, invert_valid=False, drop=None):
    if invert_valid:
        columns["v(valid)"] = VDD - columns["v(valid)"]
    columns.pop(drop, None)
    write(path, columns)
