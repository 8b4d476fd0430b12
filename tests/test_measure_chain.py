# ------------------------------------------------------------------
# test_measure_chain.py   function and thd commands on held samples
# ------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

from synthetic import fails, figures, held_columns, PERIOD, ROOT, VDD, write_columns

from measure.waveform import read, write


# ------------------------------------------------------------------
# Synthetic chain
# ------------------------------------------------------------------
# Each period's held output is held(input at the end of its sample window).
def write_chain(path, periods, tone, amplitude, held, invert_valid=False, drop=None):
    starts = np.arange(periods) * PERIOD
    sample_ends = starts + 0.4e-6
    angles = 2 * np.pi * tone * sample_ends
    outputs = held(amplitude * np.sin(angles), angles)

    columns = held_columns(starts, sample_ends, outputs, periods * PERIOD,
                           lambda time: amplitude * np.sin(2 * np.pi * tone * time))
    write_columns(path, columns, invert_valid, drop)

def inverting(gain):
    return lambda inputs, angles: -gain * inputs


def run(module, directory, *arguments, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(directory), SIGNOFF_VDD=str(VDD))
    env.update({name: str(value) for name, value in environment.items()})
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


# ------------------------------------------------------------------
# measure.function
# ------------------------------------------------------------------
FUNCTION_TONE = 125e3


@pytest.mark.parametrize("code", [0, 1, 2, 3])
def test_function_ideal_chain(tmp_path, code):
    gain = 2**code
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.2 / gain, inverting(gain))
    assert figures(run("measure.function", tmp_path, SIGNOFF_GCODE=code))["err_pct"] < 1e-6


def test_function_catches_sign_and_gain(tmp_path):
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.025, inverting(-8))
    assert figures(run("measure.function", tmp_path, SIGNOFF_GCODE=3))["err_pct"] == pytest.approx(200)
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.025, inverting(4))
    assert figures(run("measure.function", tmp_path, SIGNOFF_GCODE=3))["err_pct"] == pytest.approx(50)


def test_function_samples_on_falling_valid(tmp_path):
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.025, inverting(8), invert_valid=True)
    assert figures(run("measure.function", tmp_path, SIGNOFF_GCODE=3))["err_pct"] > 50


def test_function_options(tmp_path):
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.1, inverting(2))
    result = run("measure.function", tmp_path, "--after", "2e-6", "--count", "20", SIGNOFF_GCODE=1)
    assert figures(result)["err_pct"] < 1e-6
    fails(run("measure.function", tmp_path, "--after", "25e-6", SIGNOFF_GCODE=1),
          "5 falling edges of v(valid) after 2.5e-05 s, need 8")


def test_function_needs_a_sample_window_each_period(tmp_path):
    path = tmp_path / "function.dat"
    write_chain(path, 30, FUNCTION_TONE, 0.1, inverting(2))
    columns = read(path).columns
    columns["v(ps)"][(columns["time"] > 17e-6) & (columns["time"] < 18e-6)] = 0
    write(path, columns)
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=1),
          "no falling edge of v(ps) in the period before the v(valid) fall at 1.795e-05 s")


@pytest.mark.parametrize("drop", ["v(vin)", "v(vcm)", "v(vout)", "v(ps)", "v(valid)"])
def test_function_missing_column(tmp_path, drop):
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.1, inverting(2), drop=drop)
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=1), f"no column {drop}")


def test_function_unusable_inputs(tmp_path):
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=1), "function.dat: file not found")
    (tmp_path / "function.dat").write_text(" time v(vin)\n 0 0.9\n 1e-9 0.9 0.9\n")
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=1), "line 3 has 3 fields")
    (tmp_path / "function.dat").write_text("")
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=1), "empty file")
    write_chain(tmp_path / "function.dat", 30, FUNCTION_TONE, 0.1, inverting(2))
    fails(run("measure.function", tmp_path), "SIGNOFF_GCODE is not set")
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=4), "must be 0, 1, 2 or 3")
    fails(run("measure.function", tmp_path, SIGNOFF_GCODE=1, SIGNOFF_VDD=""), "SIGNOFF_VDD is not set")


# ------------------------------------------------------------------
# measure.thd
# ------------------------------------------------------------------
THD_TONE = 15.625e3


def test_thd_known_harmonics(tmp_path):
    second, third = 0.2 * 10 ** (-50 / 20), 0.2 * 10 ** (-47 / 20)

    def distorted(inputs, angles):
        return -8 * inputs + second * np.sin(2 * angles) + third * np.cos(3 * angles)

    write_chain(tmp_path / "thd.dat", 150, THD_TONE, 0.025, distorted)
    expected = 10 * np.log10((second**2 + third**2) / 0.2**2)
    result = figures(run("measure.thd", tmp_path, SIGNOFF_GCODE=3))
    assert result["thd_db"] == pytest.approx(expected, abs=0.1)
    assert expected == pytest.approx(-45.24, abs=0.01)


@pytest.mark.parametrize("code", [0, 3])
@pytest.mark.parametrize("offset_db", [-1, 1])
def test_thd_gain_error_is_absolute(tmp_path, code, offset_db):
    gain = 10 ** ((6 * code + offset_db) / 20)
    write_chain(tmp_path / "thd.dat", 150, THD_TONE, 0.2 / gain, inverting(gain))
    result = figures(run("measure.thd", tmp_path, SIGNOFF_GCODE=code))
    assert result["gain_err_db"] == pytest.approx(1.0, abs=1e-4)
    assert result["gain_err_db"] > 0.5


def test_thd_nominal_is_exactly_six_db_a_step(tmp_path):
    write_chain(tmp_path / "thd.dat", 150, THD_TONE, 0.025, inverting(8))
    result = figures(run("measure.thd", tmp_path, SIGNOFF_GCODE=3))
    assert result["gain_err_db"] == pytest.approx(60 * np.log10(2) - 18, abs=1e-4)


def test_thd_rejects_non_inverting(tmp_path):
    write_chain(tmp_path / "thd.dat", 150, THD_TONE, 0.025, inverting(-8))
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3), "must invert")


def test_thd_rejects_incoherent_tone(tmp_path):
    write_chain(tmp_path / "thd.dat", 150, 1.5 * THD_TONE, 0.025, inverting(8))
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3), "bin 3, not bin 2")


@pytest.mark.parametrize("fifth_db", [-60, -50])
def test_thd_reads_aliased_harmonics(tmp_path, fifth_db):
    # 25 cycles in 128 samples: the third harmonic folds to bin 53, the
    # fifth to bin 3
    tone = 25 * THD_TONE / 2
    second, third = 0.2 * 10 ** (-50 / 20), 0.2 * 10 ** (-47 / 20)
    fifth = 0.2 * 10 ** (fifth_db / 20)

    def distorted(inputs, angles):
        return (-8 * inputs + second * np.sin(2 * angles) + third * np.cos(3 * angles)
                + fifth * np.sin(5 * angles))

    write_chain(tmp_path / "thd.dat", 150, tone, 0.025, distorted)
    expected = 10 * np.log10((second**2 + third**2 + fifth**2) / 0.2**2)
    result = figures(run("measure.thd", tmp_path, SIGNOFF_GCODE=3, SIGNOFF_FTONE=tone))
    assert result["thd_db"] == pytest.approx(expected, abs=0.1)


def test_thd_counts_only_bins_a_harmonic_can_reach(tmp_path):
    # a tone in bin 2 has its harmonics in even bins alone, so an error
    # in bin 3 is not distortion; with 25 cycles every bin is a harmonic's
    spur = 0.2 * 10 ** (-40 / 20)

    def with_spur(cycles):
        return lambda inputs, angles: -8 * inputs + spur * np.sin(1.5 * angles * 2 / cycles)

    write_chain(tmp_path / "thd.dat", 150, THD_TONE, 0.025, with_spur(2))
    assert figures(run("measure.thd", tmp_path, SIGNOFF_GCODE=3))["thd_db"] < -100
    tone = 25 * THD_TONE / 2
    write_chain(tmp_path / "thd.dat", 150, tone, 0.025, with_spur(25))
    result = figures(run("measure.thd", tmp_path, SIGNOFF_GCODE=3, SIGNOFF_FTONE=tone))
    assert result["thd_db"] == pytest.approx(-40, abs=0.1)


def test_thd_tone_must_be_coherent(tmp_path):
    write_chain(tmp_path / "thd.dat", 150, 150e3, 0.025, inverting(8))
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3, SIGNOFF_FTONE=150e3),
          "makes 19.2000 cycles in 128 samples (not coherent)")
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3, SIGNOFF_FTONE=600e3),
          "SIGNOFF_FTONE must lie between 0 and 500000 Hz")
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3, SIGNOFF_FTONE="fast"),
          "SIGNOFF_FTONE is not a number")


def test_thd_unusable_inputs(tmp_path):
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3), "thd.dat: file not found")
    write_chain(tmp_path / "thd.dat", 150, THD_TONE, 0.025, inverting(8), drop="v(valid)")
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3), "no column v(valid)")
    (tmp_path / "thd.dat").write_text(" time v(vin)\n 0 0.9\n 1e-9 garbage\n")
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3), "line 3 is not numeric")
    write_chain(tmp_path / "thd.dat", 140, THD_TONE, 0.025, inverting(8))
    fails(run("measure.thd", tmp_path, SIGNOFF_GCODE=3), "need 128")
