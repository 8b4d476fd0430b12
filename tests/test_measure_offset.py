# ------------------------------------------------------------------
# test_measure_offset.py   input-referred offset from held samples
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import fails, figures, held_columns, PERIOD, ROOT, VDD, write_columns

GAIN    = 10 ** (18 / 20)
PERIODS = 24


# ------------------------------------------------------------------
# Synthetic offset run
# ------------------------------------------------------------------
# The held output of period k is output(t) at that period's v(valid) fall;
# VIN sits at VCM plus a fixed DC error.
def write_offset(path, output, vin_error=0.0, invert_valid=False, drop=None):
    starts = np.arange(1, PERIODS + 1) * PERIOD
    outputs = output(starts + 0.95e-6)

    columns = held_columns(starts, starts + 0.4e-6, outputs, (PERIODS + 1) * PERIOD,
                           lambda time: np.full_like(time, vin_error))
    write_columns(path, columns, invert_valid, drop)

# output of a stage with input offset `offset`, reached with 1 us steps
# after an auto-zero transient of `size` decaying by `ratio` a period
def converging(offset, size=0.02, ratio=0.1):
    return lambda time: -GAIN * offset + size * ratio ** (time / PERIOD)


def run(directory, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.offset", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)



# ------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------
@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_offset_and_sign(tmp_path, offset):
    write_offset(tmp_path / "offset.dat", converging(offset))
    assert figures(run(tmp_path))["vos_in_mv"] == pytest.approx(offset * 1e3, abs=1e-3)


def test_reads_only_after_convergence(tmp_path):
    # 20 mV shrinking fivefold a period: steps between held samples are 744, 149,
    # 30 and 6 uV, so every step is under 20 uV from the 4th sample on
    write_offset(tmp_path / "offset.dat", converging(1e-3, ratio=0.2))
    result = figures(run(tmp_path, "--after", "0"))
    assert result["converged_periods"] == 4
    assert result["vos_in_mv"] == pytest.approx(1.0, abs=1e-3)


@pytest.mark.parametrize("offset", [-2e-3, 0.5e-3])
def test_output_offset(tmp_path, offset):
    # a settled held output of `offset`, read from outoffset.dat at any code
    write_offset(tmp_path / "outoffset.dat", lambda time: offset + 0.02 * 0.1 ** (time / PERIOD))
    result = figures(run(tmp_path, "--output"))
    assert result["vos_out_mv"] == pytest.approx(offset * 1e3, abs=1e-3)
    assert "vos_in_mv" not in result
    fails(run(tmp_path), "offset.dat: file not found")


def test_input_dc_error(tmp_path):
    write_offset(tmp_path / "offset.dat", converging(0.2e-3), vin_error=0.25e-3)
    assert figures(run(tmp_path))["vin_dc_mv"] == pytest.approx(0.25, abs=1e-6)


def test_samples_on_falling_valid(tmp_path):
    # on the inverted v(valid) the held value is read half a period early
    write_offset(tmp_path / "offset.dat", converging(1e-3, size=0.02, ratio=0.5))
    falling = figures(run(tmp_path, "--after", "0"))["converged_periods"]
    write_offset(tmp_path / "offset.dat", converging(1e-3, size=0.02, ratio=0.5), invert_valid=True)
    rising = figures(run(tmp_path, "--after", "0"))["converged_periods"]
    assert falling != rising


# ------------------------------------------------------------------
# Unusable inputs
# ------------------------------------------------------------------
def test_never_settles(tmp_path):
    write_offset(tmp_path / "offset.dat", lambda time: 1e-3 * np.cos(np.pi * time / PERIOD))
    fails(run(tmp_path), "held output never settles")


@pytest.mark.parametrize("drop", ["v(vin)", "v(vout)", "v(valid)"])
def test_missing_column(tmp_path, drop):
    write_offset(tmp_path / "offset.dat", converging(1e-3), drop=drop)
    fails(run(tmp_path), f"no column {drop}")


def test_unusable_inputs(tmp_path):
    fails(run(tmp_path), "offset.dat: file not found")
    (tmp_path / "offset.dat").write_text(" time v(vin)\n 0 0.9\n 1e-9 garbage\n")
    fails(run(tmp_path), "line 3 is not numeric")
    (tmp_path / "offset.dat").write_text("")
    fails(run(tmp_path), "empty file")
