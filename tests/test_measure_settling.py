# ------------------------------------------------------------------
# test_measure_settling.py   settling of the held node V
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import EDGE, fails, figures, PERIOD, ROOT, VCM, VDD

from measure.waveform import write

WINDOW = 0.5e-6
LEVEL  = 0.1


# ------------------------------------------------------------------
# Synthetic half-delay cell
# ------------------------------------------------------------------
# V follows the input exponentially while v(ps) is high and holds while it
# is low. The time constant depends on the direction of the move, so the two
# signs settle to different errors.
def write_cell(path, windows, level, tau_rise, tau_fall):
    starts, ends = np.array(windows).T
    corners = np.concatenate([starts - EDGE / 2, starts + EDGE / 2, ends - EDGE / 2, ends + EDGE / 2])
    grid = np.concatenate([np.arange(0, ends[-1] + PERIOD, 10e-9), corners, starts, ends])
    time = np.unique(np.round(grid / 1e-12)) * 1e-12

    ps = np.zeros_like(time)
    v = np.empty_like(time)
    value = level(0)
    v[time < starts[0]] = value
    for index, (start, end) in enumerate(windows):
        target = level(start)
        tau = tau_rise if target > value else tau_fall
        inside = (time >= start) & (time <= end)
        v[inside] = target + (value - target) * np.exp(-(time[inside] - start) / tau)
        value = target + (value - target) * np.exp(-(end - start) / tau)
        following = starts[index + 1] if index + 1 < len(windows) else np.inf
        v[(time > end) & (time < following)] = value
        ps += np.interp(time, [start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2],
                        [0, VDD, VDD, 0])
    write(path, {"time": time, "v(v)": VCM + v, "v(ps)": ps})


def steps(first, first_time=10e-6, second_time=20e-6, shift_rise=0.0, shift_fall=0.0):
    """Levels of the windows; a window that does not follow a step directly
    settles on its level scaled by 1 + shift, as a cell with memory would."""
    def level(time):
        sign = first if first_time < time < second_time else -first
        settled = not any(step < time < step + PERIOD for step in (first_time, second_time))
        shift = shift_rise if sign > 0 else shift_fall
        return sign * LEVEL * (1 + shift * settled)
    return level


def write_case(directory, first, error_rise, error_fall, times=(10e-6, 20e-6), periods=30,
               shift_rise=0.0, shift_fall=0.0):
    starts = np.arange(periods) * PERIOD + 0.1e-6
    write_cell(directory / "settling.dat", list(zip(starts, starts + WINDOW)),
               steps(first, *times, shift_rise, shift_fall),
               WINDOW / np.log(100 / error_rise), WINDOW / np.log(100 / error_fall))

    # short windows on either side of the long ones must be ignored
    reference = [(0.1e-6, 0.6e-6), (2e-6, 5e-6), (5.5e-6, 6e-6), (7e-6, 10e-6), (10.5e-6, 11e-6)]
    after_first = steps(first, 1e-6, 6e-6)
    write_cell(directory / "settling_ref.dat", reference, after_first, 90e-9, 90e-9)


def periodic_percent(shift, shift_before, error):
    """Error against the periodic output of a step of one sign; the level
    before the step carries the other sign's shift."""
    return 100 * shift / (2 + shift_before) + error


def run(directory, *arguments, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    env.update({name: str(value) for name, value in environment.items()})
    return subprocess.run([sys.executable, "-m", "measure.settling", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


# ------------------------------------------------------------------
# Known exponentials
# ------------------------------------------------------------------
@pytest.mark.parametrize("first", [1, -1])
@pytest.mark.parametrize("error_rise, error_fall", [(0.3, 0.2), (0.2, 0.3)])
def test_settling_picks_worst_sign(tmp_path, first, error_rise, error_fall):
    write_case(tmp_path, first, error_rise, error_fall)
    result = figures(run(tmp_path))
    assert list(result) == ["settle_pct", "settle_pos_pct", "settle_neg_pct", "settle_long_pct",
                            "settle_periodic_pct"]
    assert result["settle_pos_pct"] == pytest.approx(error_rise, rel=0.01)
    assert result["settle_neg_pct"] == pytest.approx(error_fall, rel=0.01)
    assert result["settle_pct"] == pytest.approx(0.3, rel=0.01)
    assert result["settle_long_pct"] == pytest.approx(0.3, rel=0.01)
    assert result["settle_periodic_pct"] == pytest.approx(0.3, rel=0.01)


# ------------------------------------------------------------------
# Memory of the held value
# ------------------------------------------------------------------
@pytest.mark.parametrize("first", [1, -1])
def test_settling_sees_memory_that_long_window_misses(tmp_path, first):
    write_case(tmp_path, first, 1e-4, 1e-4, shift_rise=0.012, shift_fall=0.012)
    result = figures(run(tmp_path))
    assert result["settle_long_pct"] == pytest.approx(1e-4, abs=1e-5)
    assert result["settle_periodic_pct"] == pytest.approx(0.6, rel=0.01)
    assert result["settle_pct"] == pytest.approx(0.6, rel=0.01)
    assert result["settle_pct"] > 0.4


@pytest.mark.parametrize("first", [1, -1])
@pytest.mark.parametrize("shift_rise, shift_fall", [(0.004, -0.002), (-0.002, 0.004)])
def test_settling_memory_known_answers(tmp_path, first, shift_rise, shift_fall):
    write_case(tmp_path, first, 0.1, 0.05, shift_rise=shift_rise, shift_fall=shift_fall)
    result = figures(run(tmp_path))
    rise = abs(periodic_percent(shift_rise, shift_fall, 0.1))
    fall = abs(periodic_percent(shift_fall, shift_rise, 0.05))
    assert result["settle_pos_pct"] == pytest.approx(max(rise, 0.1), rel=0.02)
    assert result["settle_neg_pct"] == pytest.approx(max(fall, 0.05), rel=0.02)
    assert result["settle_periodic_pct"] == pytest.approx(max(rise, fall), rel=0.02)
    assert result["settle_long_pct"] == pytest.approx(0.1, rel=0.01)
    assert result["settle_pct"] == pytest.approx(max(rise, fall, 0.1), rel=0.02)


# The periodic output lies between the first window and the long window
# in the first case (0.1 % from the first window), beyond it in the second
# (0.45 %).
@pytest.mark.parametrize("error_rise, shift_rise, worst", [(0.3, -0.004, 0.3), (0.05, 0.008, 0.45)])
def test_settling_takes_larger_reference(tmp_path, error_rise, shift_rise, worst):
    write_case(tmp_path, 1, error_rise, 0.01, shift_rise=shift_rise)
    result = figures(run(tmp_path))
    periodic = abs(periodic_percent(shift_rise, 0.0, error_rise))
    assert result["settle_pos_pct"] == pytest.approx(worst, rel=0.02)
    assert result["settle_periodic_pct"] == pytest.approx(periodic, rel=0.02)
    assert result["settle_long_pct"] == pytest.approx(error_rise, rel=0.01)
    assert result["settle_pct"] == pytest.approx(worst, rel=0.02)


def test_settling_needs_eight_windows_after_each_step(tmp_path):
    write_case(tmp_path, 1, 0.3, 0.2, times=(10e-6, 15e-6))
    fails(run(tmp_path, "--steps", "10e-6", "15e-6"), "5 complete sample windows after the step at 1e-05 s, need 8")
    write_case(tmp_path, 1, 0.3, 0.2, periods=27)
    fails(run(tmp_path), "7 complete sample windows after the step at 2e-05 s, need 8")


def test_settling_step_options(tmp_path):
    write_case(tmp_path, 1, 0.3, 0.2, times=(11.8e-6, 21.8e-6))
    result = figures(run(tmp_path, "--steps", "11.8e-6", "21.8e-6"))
    assert result["settle_pct"] == pytest.approx(0.3, rel=0.01)
    fails(run(tmp_path, "--steps", "12.8e-6", "21.8e-6"), "step of 0.6 mV is too small")
    fails(run(tmp_path, "--steps", "10.3e-6", "20e-6"), "step at 1.03e-05 s falls inside a sample window")


# ------------------------------------------------------------------
# Unusable runs
# ------------------------------------------------------------------
def test_settling_needs_both_files(tmp_path):
    fails(run(tmp_path), "settling.dat: file not found")
    write_case(tmp_path, 1, 0.3, 0.2)
    (tmp_path / "settling_ref.dat").unlink()
    fails(run(tmp_path), "settling_ref.dat: file not found")


def test_settling_unusable_files(tmp_path):
    write_case(tmp_path, 1, 0.3, 0.2)
    text = (tmp_path / "settling_ref.dat").read_text()
    (tmp_path / "settling_ref.dat").write_text(text.replace("v(ps)", "v(pz)", 1))
    fails(run(tmp_path), "settling_ref.dat: no column v(ps)")
    (tmp_path / "settling.dat").write_text(" time v(v) v(ps)\n 0 0.9 0\n 1e-9 0.9 -\n")
    fails(run(tmp_path), "settling.dat: line 3 is not numeric")
    fails(run(tmp_path, SIGNOFF_VDD=""), "SIGNOFF_VDD is not set")


def test_settling_needs_two_long_reference_windows(tmp_path):
    write_case(tmp_path, 1, 0.3, 0.2)
    periods = np.arange(12) * PERIOD
    write_cell(tmp_path / "settling_ref.dat", list(zip(periods, periods + WINDOW)), steps(1), 90e-9, 90e-9)
    fails(run(tmp_path), "0 windows of v(ps) of 2 us or more, need 2")


def test_settling_needs_one_step_of_each_sign(tmp_path):
    periods = np.arange(30) * PERIOD + 0.1e-6
    staircase = lambda time: LEVEL * (np.searchsorted([10e-6, 20e-6], time) - 1)
    write_cell(tmp_path / "settling.dat", list(zip(periods, periods + WINDOW)), staircase, 90e-9, 90e-9)
    write_cell(tmp_path / "settling_ref.dat", [(2e-6, 5e-6), (7e-6, 10e-6)],
               lambda time: LEVEL * (time > 6e-6), 90e-9, 90e-9)
    fails(run(tmp_path), "both steps move V the same way")
