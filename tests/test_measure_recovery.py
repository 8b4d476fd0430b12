# ------------------------------------------------------------------
# test_measure_recovery.py   gain change and overload recovery
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import fails, figures, held_columns, PERIOD, ROOT, VDD, write_columns

PERIODS = 30


# ------------------------------------------------------------------
# Synthetic held output
# ------------------------------------------------------------------
# Period k (1 to PERIODS) holds levels[k - 1], read at its v(valid) fall
# at k + 0.95 us; events at k + 0.2 us fall between two conversions.
def write_held(path, levels, invert_valid=False, drop=None):
    starts = np.arange(1, PERIODS + 1) * PERIOD
    columns = held_columns(starts, starts + 0.4e-6, np.asarray(levels), (PERIODS + 1) * PERIOD,
                           lambda time: np.zeros_like(time))
    write_columns(path, columns, invert_valid, drop)


# settled levels a segment, a segment starting at the period of its event
# at period + 0.2 us, with errors added to chosen periods
def levels(values, changes, errors=()):
    held = np.empty(PERIODS)
    bounds = [1] + list(changes) + [PERIODS + 1]
    for value, low, high in zip(values, bounds, bounds[1:]):
        held[low - 1:high - 1] = value
    for period, error in errors:
        held[period - 1] += error
    return held


def run(directory, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, "-m", "measure.recovery", *arguments, "--after", "0.5e-6"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


GAIN_EVENTS = ["gainstep", "--events", "10.2e-6", "20.2e-6"]


# ------------------------------------------------------------------
# Gain change
# ------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(1e-3, -2e-3), (-2e-3, 1e-3)])
def test_worst_first_conversion(tmp_path, first, second):
    held = levels([-0.025, -0.1, -0.05], [10, 20], [(10, first), (20, second)])
    write_held(tmp_path / "gainstep.dat", held)
    result = figures(run(tmp_path, *GAIN_EVENTS))
    assert result["change_err_pct"] == pytest.approx(1.0, abs=1e-6)
    assert result["latency_conversions"] == 1


def test_settled_change_has_no_error(tmp_path):
    write_held(tmp_path / "gainstep.dat", levels([-0.025, -0.2, -0.05], [10, 20]))
    result = figures(run(tmp_path, *GAIN_EVENTS))
    assert result["change_err_pct"] == pytest.approx(0, abs=1e-6)
    assert result["latency_conversions"] == 0


def test_old_value_counts_as_latency_not_error(tmp_path):
    held = levels([-0.025, -0.1, -0.05], [10, 20], [(10, 0.075), (11, 0.075), (20, -0.05)])
    write_held(tmp_path / "gainstep.dat", held)
    result = figures(run(tmp_path, *GAIN_EVENTS))
    assert result["change_err_pct"] == pytest.approx(0, abs=1e-6)
    assert result["latency_conversions"] == 2


def test_reads_on_falling_valid(tmp_path):
    # the inverted v(valid) falls at k + 0.45 us and still sees period k - 1
    held = levels([-0.025, -0.1, -0.05], [10, 20])
    write_held(tmp_path / "gainstep.dat", held, invert_valid=True)
    result = figures(run(tmp_path, *GAIN_EVENTS))
    assert result["change_err_pct"] == pytest.approx(0, abs=1e-6)
    assert result["latency_conversions"] == 1


# ------------------------------------------------------------------
# Overload
# ------------------------------------------------------------------
def test_overload_recovery(tmp_path):
    held = levels([-0.1, -0.58, -0.1], [10, 14],
                  [(14, 5e-3), (15, -3e-3), (16, 1e-3), (17, 0.5e-3)])
    write_held(tmp_path / "overload.dat", held)
    result = figures(run(tmp_path, "overload", "--events", "10.2e-6", "14.2e-6"))
    assert result == {"recovery_conversions": 3}


def test_overload_counts_from_the_sampling_instant(tmp_path):
    # the burst ends at 13.6 us, after period 13 was sampled (13.4 us) but
    # before it is read (13.95 us), so period 13 still belongs to the burst
    held = levels([-0.1, -0.58, -0.1], [10, 14],
                  [(14, 5e-3), (15, -3e-3), (16, 1e-3), (17, 0.5e-3)])
    write_held(tmp_path / "overload.dat", held)
    result = figures(run(tmp_path, "overload", "--events", "10.2e-6", "13.6e-6"))
    assert result == {"recovery_conversions": 3}


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_overload_worst_burst(tmp_path, first, second):
    errors = [(5 + 3 + period, 2e-3) for period in range(first)]
    errors += [(15 + 3 + period, -2e-3) for period in range(second)]
    held = levels([-0.1, -0.58, -0.1, -0.58, -0.1], [5, 8, 15, 18], errors)
    write_held(tmp_path / "overload.dat", held)
    result = figures(run(tmp_path, "overload", "--events", "5.2e-6", "8.2e-6", "15.2e-6", "18.2e-6"))
    assert result == {"recovery_conversions": 3}


def test_overload_not_settled_in_record(tmp_path):
    held = levels([-0.1, -0.58, -0.1], [10, 14], [(period, 2e-3) for period in range(14, 28)])
    write_held(tmp_path / "overload.dat", held)
    fails(run(tmp_path, "overload", "--events", "10.2e-6", "14.2e-6"),
          "the output is still 14 conversions out after a burst, 17 conversions follow it")


def test_overload_needs_pairs(tmp_path):
    write_held(tmp_path / "overload.dat", levels([-0.1, -0.58, -0.1], [10, 14]))
    fails(run(tmp_path, "overload", "--events", "10.2e-6"),
          "overload events come in pairs of burst start and end")


def test_overload_needs_sample_windows(tmp_path):
    held = levels([-0.1, -0.58, -0.1], [10, 14])
    write_held(tmp_path / "overload.dat", held, drop="v(ps)")
    fails(run(tmp_path, "overload", "--events", "10.2e-6", "14.2e-6"), "no column v(ps)")

    columns = held_columns(np.arange(1, PERIODS + 1) * PERIOD, np.arange(1, PERIODS + 1) * PERIOD
                           + 0.4e-6, held, (PERIODS + 1) * PERIOD, lambda time: np.zeros_like(time))
    columns["v(ps)"] = np.where(columns["time"] < 20e-6, columns["v(ps)"], 0)
    write_columns(tmp_path / "overload.dat", columns)
    fails(run(tmp_path, "overload", "--events", "10.2e-6", "14.2e-6"),
          "has no sample window of its own")


# ------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------
def test_no_move_at_a_gain_change(tmp_path):
    write_held(tmp_path / "gainstep.dat", levels([-0.025, -0.025, -0.05], [10, 20]))
    fails(run(tmp_path, *GAIN_EVENTS), "the settled output moves only 0 mV at a gain change")


def test_short_segment(tmp_path):
    write_held(tmp_path / "gainstep.dat", levels([-0.025, -0.1, -0.05], [10, 20]))
    fails(run(tmp_path, "gainstep", "--events", "10.2e-6", "11.2e-6"),
          "segment 1 holds 1 conversions, need 3")


def test_events_out_of_order(tmp_path):
    write_held(tmp_path / "gainstep.dat", levels([-0.025, -0.1, -0.05], [10, 20]))
    fails(run(tmp_path, "gainstep", "--events", "20.2e-6", "10.2e-6"),
          "events must be one or more increasing times")


def test_missing_file_and_column(tmp_path):
    fails(run(tmp_path, *GAIN_EVENTS), "gainstep.dat: file not found")
    write_held(tmp_path / "gainstep.dat", levels([-0.025, -0.1, -0.05], [10, 20]), drop="v(valid)")
    fails(run(tmp_path, *GAIN_EVENTS), "no column v(valid)")
