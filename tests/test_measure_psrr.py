# ------------------------------------------------------------------
# test_measure_psrr.py   supply rejection and gain against frequency
# ------------------------------------------------------------------
import numpy as np
import pytest

from synthetic import fails, figures, held_columns, PERIOD, VDD, write_columns
from test_measure_chain import run

from measure.waveform import read, write

SAMPLE_END = 0.4e-6
VALID_FALL = 0.95e-6


# ------------------------------------------------------------------
# measure.psrr
# ------------------------------------------------------------------
# The output carries `leak` volts peak of the supply tone, delayed by
# `delay` seconds, at every held sample.
def write_psrr(path, periods, tone, leak, delay=0.3e-6, supply_tone=None, drop=None):
    supply_tone = supply_tone or tone
    starts = np.arange(periods) * PERIOD
    outputs = leak * np.sin(2 * np.pi * tone * (starts + VALID_FALL - delay))
    columns = held_columns(starts, starts + SAMPLE_END, outputs, periods * PERIOD,
                           lambda time: np.zeros_like(time))
    columns["v(vdd)"] = VDD + 0.01 * np.sin(2 * np.pi * supply_tone * columns["time"])
    write_columns(path, columns, drop=drop)


@pytest.mark.parametrize("code", [0, 3])
def test_psrr_known_leak(tmp_path, code):
    write_psrr(tmp_path / "psrr.dat", 70, 100e3, 1e-3)
    result = figures(run("measure.psrr", tmp_path, SIGNOFF_GCODE=code, SIGNOFF_FTONE=100e3))
    assert result["psrr_db"] == pytest.approx(20, abs=0.01)
    assert result["psrr_in_db"] == pytest.approx(20 + 20 * np.log10(2**code), abs=0.01)
    assert result["out_tone_uv"] == pytest.approx(1000, rel=1e-3)
    assert result["periods"] == 5


def test_psrr_gain_above_one_is_negative(tmp_path):
    write_psrr(tmp_path / "psrr.dat", 70, 100e3, 20e-3)
    result = figures(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=100e3))
    assert result["psrr_db"] == pytest.approx(-6.02, abs=0.01)


def test_psrr_whole_periods_only(tmp_path):
    write_psrr(tmp_path / "psrr.dat", 125, 10e3, 1e-3)
    result = figures(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=10e3))
    assert result["periods"] == 1
    assert result["psrr_db"] == pytest.approx(20, abs=0.01)
    write_psrr(tmp_path / "psrr.dat", 110, 10e3, 1e-3)
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=10e3), "hold no whole period")


def test_psrr_unusable_inputs(tmp_path):
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=100e3), "psrr.dat: file not found")
    write_psrr(tmp_path / "psrr.dat", 70, 100e3, 1e-3, drop="v(vdd)")
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=100e3), "no column v(vdd)")
    write_psrr(tmp_path / "psrr.dat", 70, 100e3, 1e-3, supply_tone=200e3)
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=100e3), "not coherent")
    write_psrr(tmp_path / "psrr.dat", 70, 100e3, 1e-3)
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=30e3), "not a whole number")
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE="ten"), "not a number")
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0), "SIGNOFF_FTONE is not set")
    write_psrr(tmp_path / "psrr.dat", 70, 100e3, 0)
    fails(run("measure.psrr", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=100e3), "none of the supply tone")


# ------------------------------------------------------------------
# measure.gainfreq
# ------------------------------------------------------------------
# Input at zero until 18 us, then a tone from phase zero; each held
# output is offset + gain times the input at the end of its window.
START = 18e-6


def write_gainfreq(path, tone, amplitude, gain, offset, drop=None):
    def source(time):
        return np.where(time > START, amplitude * np.sin(2 * np.pi * tone * (time - START)), 0.0)

    starts = np.arange(50) * PERIOD
    outputs = offset + gain * source(starts + SAMPLE_END)
    columns = held_columns(starts, starts + SAMPLE_END, outputs, 50 * PERIOD, source)
    write_columns(path, columns, drop=drop)


@pytest.mark.parametrize("tone", [1e3, 15.625e3, 250e3, 400e3])
@pytest.mark.parametrize("code", [0, 3])
def test_gainfreq_known_gain_and_delay(tmp_path, tone, code):
    write_gainfreq(tmp_path / "gainfreq.dat", tone, 0.2 / 2**code, -1.1 * 2**code, 3e-3)
    result = figures(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=code, SIGNOFF_FTONE=tone))

    # inverting, delayed from the window's end to the VALID fall
    phase = -180 - 360 * tone * (VALID_FALL - SAMPLE_END)
    assert result["gain_db"] == pytest.approx(20 * np.log10(1.1 * 2**code), abs=1e-3)
    assert result["gain_err_db"] == pytest.approx(20 * np.log10(1.1 * 2**code) - 6 * code, abs=1e-3)
    assert result["phase_deg"] == pytest.approx(phase, abs=0.05)
    assert result["offset_mv"] == pytest.approx(3, abs=1e-6)
    assert result["residual_pct"] < 1e-3


def test_gainfreq_sign_shows_in_phase(tmp_path):
    write_gainfreq(tmp_path / "gainfreq.dat", 62.5e3, 0.2, 1.0, 0)
    result = figures(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=62.5e3))
    assert result["phase_deg"] == pytest.approx(-360 * 62.5e3 * 0.55e-6, abs=0.05)


def test_gainfreq_unusable_inputs(tmp_path):
    fails(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=1e3), "gainfreq.dat: file not found")
    write_gainfreq(tmp_path / "gainfreq.dat", 1e3, 0.2, -1, 0, drop="v(vout)")
    fails(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=1e3), "no column v(vout)")
    write_gainfreq(tmp_path / "gainfreq.dat", 1e3, 0.2, -1, 0)
    fails(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=500e3), "must lie between")
    fails(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=0), "SIGNOFF_FTONE is not set")
    fails(run("measure.gainfreq", tmp_path, "--count", "40", SIGNOFF_GCODE=0, SIGNOFF_FTONE=1e3),
          "need 40")

    # no conversions for the offset
    columns = read(tmp_path / "gainfreq.dat").columns
    columns["v(valid)"][(columns["time"] > 14e-6) & (columns["time"] < 17.5e-6)] = 0
    write(tmp_path / "gainfreq.dat", columns)
    fails(run("measure.gainfreq", tmp_path, SIGNOFF_GCODE=0, SIGNOFF_FTONE=1e3),
          "1 held samples before the tone")
