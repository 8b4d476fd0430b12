# ------------------------------------------------------------------
# test_measure_startup.py   ready time after the supply ramp
# ------------------------------------------------------------------
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from synthetic import fails, held_columns, PERIOD, ROOT, VDD, write_columns

INPUT  = 0.098
FIRST  = 2
LAST   = 44


# ------------------------------------------------------------------
# Synthetic start-up
# ------------------------------------------------------------------
# Periods FIRST to LAST run after reset. The held value of period k is
# -INPUT plus the error(t) returned for the v(valid) fall of that period.
def write_startup(path, error, invert_valid=False, drop=None):
    starts = np.arange(FIRST, LAST + 1) * PERIOD
    outputs = -INPUT + error(starts + 0.95e-6)

    columns = held_columns(starts, starts + 0.4e-6, outputs, (LAST + 1) * PERIOD,
                           lambda time: np.full_like(time, INPUT))
    columns["v(vdd)"] = np.minimum(columns["time"] / 10e-6, 1) * VDD
    write_columns(path, columns, invert_valid, drop)

# 300 mV decaying with 2 us from `start`: within 2 mV from start + 10.02 us,
# so the first ready v(valid) fall is at start + 10.95 us
def decay(start=10e-6, tau=2e-6, size=0.3):
    return lambda time: size * np.exp(-np.maximum(time - start, 0) / tau)


def run(directory, *arguments, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    env.update({name: str(value) for name, value in environment.items()})
    return subprocess.run([sys.executable, "-m", "measure.startup", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def ready_time(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and re.fullmatch(r"t_ready_us = \S+", lines[0]), result.stdout
    return float(lines[0].split(" = ")[1])


# ------------------------------------------------------------------
# Ready time
# ------------------------------------------------------------------
def test_exponential_approach(tmp_path):
    write_startup(tmp_path / "startup.dat", decay())
    assert ready_time(run(tmp_path)) == pytest.approx(10.95, abs=1e-3)


def test_faster_approach(tmp_path):
    write_startup(tmp_path / "startup.dat", decay(tau=1e-6))
    assert ready_time(run(tmp_path)) == pytest.approx(5.95, abs=1e-3)


def test_negative_error(tmp_path):
    write_startup(tmp_path / "startup.dat", decay(size=-0.3))
    assert ready_time(run(tmp_path)) == pytest.approx(10.95, abs=1e-3)


def test_samples_on_falling_valid(tmp_path):
    # the inverted v(valid) falls at 0.45 us, before the output steps
    write_startup(tmp_path / "startup.dat", decay(), invert_valid=True)
    assert ready_time(run(tmp_path)) == pytest.approx(11.45, abs=1e-3)


def test_late_excursion_restarts_the_count(tmp_path):
    def error(time):
        return decay()(time) + np.where(np.isclose(time, 30.95e-6, rtol=0, atol=1e-9), 0.005, 0)

    write_startup(tmp_path / "startup.dat", error)
    assert ready_time(run(tmp_path)) == pytest.approx(21.95, abs=1e-3)


def test_options(tmp_path):
    write_startup(tmp_path / "startup.dat", decay())
    assert ready_time(run(tmp_path, "--ramp-end", "5e-6")) == pytest.approx(15.95, abs=1e-3)
    # 4 mV is reached 1.39 us earlier, at 18.63 us
    assert ready_time(run(tmp_path, "--tolerance", "0.02")) == pytest.approx(8.95, abs=1e-3)
    fails(run(tmp_path, "--tolerance", "0"), "tolerance and accuracy must be positive")
    fails(run(tmp_path, "--accuracy", "0"), "tolerance and accuracy must be positive")
    fails(run(tmp_path, "--ramp-end", "50e-6"), "no falling edge of v(valid) after 5e-05 s")


# ------------------------------------------------------------------
# Not ready
# ------------------------------------------------------------------
def test_stuck_at_a_wrong_level(tmp_path):
    write_startup(tmp_path / "startup.dat", lambda time: np.full_like(time, 0.01))
    fails(run(tmp_path), "never ready: last held sample is 10 mV from -G x input")


def test_gain_error_is_not_ready(tmp_path):
    write_startup(tmp_path / "startup.dat", lambda time: decay()(time) + 0.05 * INPUT)
    fails(run(tmp_path, "--accuracy", "0.01"), "never ready: last held sample is 4.9 mV from -G x input")
    write_startup(tmp_path / "startup.dat", lambda time: decay()(time) + 0.15 * INPUT)
    fails(run(tmp_path), "never ready: last held sample is 14.7 mV from -G x input")


def test_small_gain_error_is_left_to_the_gain_rows(tmp_path):
    write_startup(tmp_path / "startup.dat", lambda time: decay()(time) + 0.05 * INPUT)
    assert ready_time(run(tmp_path)) == pytest.approx(10.95, abs=1e-3)


def test_needs_eight_later_samples(tmp_path):
    write_startup(tmp_path / "startup.dat", decay(start=26e-6))
    assert ready_time(run(tmp_path)) == pytest.approx(26.95, abs=1e-3)
    write_startup(tmp_path / "startup.dat", decay(start=27e-6))
    fails(run(tmp_path, "--accuracy", "0.01"), "ready only 7 held samples before the end, need 8")


def test_needs_a_final_value(tmp_path):
    write_startup(tmp_path / "startup.dat", decay())
    fails(run(tmp_path, "--ramp-end", "42e-6"), "3 held samples, need 4 for the final value")


# ------------------------------------------------------------------
# Unusable inputs
# ------------------------------------------------------------------
@pytest.mark.parametrize("drop", ["v(vin)", "v(vcm)", "v(vout)", "v(ps)", "v(valid)"])
def test_missing_column(tmp_path, drop):
    write_startup(tmp_path / "startup.dat", decay(), drop=drop)
    fails(run(tmp_path), f"no column {drop}")


def test_unusable_inputs(tmp_path):
    fails(run(tmp_path), "startup.dat: file not found")
    (tmp_path / "startup.dat").write_text(" time v(vin)\n 0 0.9\n 1e-9 garbage\n")
    fails(run(tmp_path), "line 3 is not numeric")
    (tmp_path / "startup.dat").write_text(" time v(vin)\n 0 0.9\n 1e-9 0.9 0.9\n")
    fails(run(tmp_path), "line 3 has 3 fields")
    (tmp_path / "startup.dat").write_text("")
    fails(run(tmp_path), "empty file")
    write_startup(tmp_path / "startup.dat", decay())
    fails(run(tmp_path, SIGNOFF_VDD=""), "SIGNOFF_VDD is not set")
