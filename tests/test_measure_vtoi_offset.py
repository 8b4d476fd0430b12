# ------------------------------------------------------------------
# test_measure_vtoi_offset.py   converter offset from its output current
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import fails, figures, pulse, PERIOD, ROOT, VCM, VDD, write_columns

PERIODS = 30
STEP_AT = 22e-6


# ------------------------------------------------------------------
# Synthetic converter run
# ------------------------------------------------------------------
# v(ps) is high from 0.2 to 0.5 us of each period. The output current is
# gm x (source + offset), plus a disturbance outside the sample windows
# that the measurement must not read.
def write_run(path, gm, offset, step=2e-3, settle=None, drop=None):
    starts = np.arange(PERIODS) * PERIOD
    ps_times, ps_levels = pulse(starts + 0.2e-6, starts + 0.5e-6)
    time = np.unique(np.concatenate([np.arange(0, PERIODS * PERIOD, 5e-9), ps_times]))
    source = np.where(time < STEP_AT, 0.0, step)
    current = gm * (source + offset)
    current += np.where((time % PERIOD) > 0.6e-6, 50e-9, 0.0)
    if settle is not None:
        current += settle(time)
    columns = {
        "time": time,
        "v(vsrc)": VCM + source,
        "v(vcm)": np.full_like(time, VCM),
        "v(ps)": np.interp(time, ps_times, ps_levels),
        "i(vmeas)": current,
    }
    write_columns(path, columns, drop=drop)


def run(directory, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.vtoi_offset", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


# ------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------
@pytest.mark.parametrize("gm, offset", [(-156e-6, 0.4e-3), (-156e-6, -1.1e-3), (80e-6, 0.25e-3)])
def test_offset_sign_and_size(tmp_path, gm, offset):
    write_run(tmp_path / "vtoi_offset.dat", gm, offset)
    result = figures(run(tmp_path))
    assert result["vos_in_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert result["gm_us"] == pytest.approx(abs(gm) * 1e6, rel=1e-6)
    assert result["iout_na"] == pytest.approx(gm * offset * 1e9, rel=1e-6)


def test_step_size_does_not_scale_the_offset(tmp_path):
    # a slope taken from a nominal step instead of the measured one would
    # halve the answer here
    write_run(tmp_path / "vtoi_offset.dat", -156e-6, 0.4e-3, step=4e-3)
    assert figures(run(tmp_path))["vos_in_mv"] == pytest.approx(0.4, abs=1e-4)


def test_reads_the_last_windows(tmp_path):
    # 100 nA decaying with a 1 us time constant is below 2 nA of spread
    # over the last four windows before the step
    write_run(tmp_path / "vtoi_offset.dat", -156e-6, 0.4e-3,
              settle=lambda time: np.where(time < STEP_AT, 100e-9 * np.exp(-time / 1e-6), 0.0))
    assert figures(run(tmp_path))["vos_in_mv"] == pytest.approx(0.4, abs=1e-3)


# ------------------------------------------------------------------
# Unusable inputs
# ------------------------------------------------------------------
def test_not_settled(tmp_path):
    write_run(tmp_path / "vtoi_offset.dat", -156e-6, 0.4e-3,
              settle=lambda time: 10e-9 * np.sin(2 * np.pi * time / (7 * PERIOD)))
    fails(run(tmp_path), "not settled")


def test_no_step(tmp_path):
    write_run(tmp_path / "vtoi_offset.dat", -156e-6, 0.4e-3, step=0.0)
    fails(run(tmp_path), "source step")


def test_missing_current(tmp_path):
    write_run(tmp_path / "vtoi_offset.dat", -156e-6, 0.4e-3, drop="i(vmeas)")
    fails(run(tmp_path), "no column i(vmeas)")


def test_garbled_file(tmp_path):
    (tmp_path / "vtoi_offset.dat").write_text("time v(vsrc) v(vcm) v(ps) i(vmeas)\n0 0.9 0.9 x 0\n")
    fails(run(tmp_path), "not numeric")
