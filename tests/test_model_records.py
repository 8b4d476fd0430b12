# ------------------------------------------------------------------
# test_model_records.py   figures of the model records
# ------------------------------------------------------------------
import importlib.util
import math

import numpy as np
import pytest

from synthetic import ROOT

SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

COUNT = 128
BIN   = 2


def tone(amplitude=0.2, third=0.0, noise=0.0):
    phase = 2 * math.pi * BIN * np.arange(COUNT) / COUNT
    wave = amplitude * np.sin(phase) + third * np.sin(3 * phase)
    return wave + noise * np.random.default_rng(1).standard_normal(COUNT)


def test_thd_known_third_harmonic():
    # third at 1 % of the fundamental: -40 dB
    assert records.thd_db(tone(third=0.002), BIN) == pytest.approx(-40.0, abs=0.01)


def test_thd_of_a_clean_tone_is_low():
    assert records.thd_db(tone(), BIN) < -150


def test_sndr_known_noise():
    # 0.2 V peak against 2 mV rms: 20 log10(0.1414 / 0.002) = 37 dB
    figure = records.sndr_db(tone(noise=0.002), BIN)
    assert figure == pytest.approx(37.0, abs=1.5)


def test_sine_fit_gain_and_inversion():
    frequency = 20e3
    index = np.arange(200)
    inputs = 0.05 * np.sin(2 * math.pi * frequency / records.RATE * index)
    outputs = -0.4 * np.sin(2 * math.pi * frequency / records.RATE * index) + 0.9
    ratio = records.sine_fit(outputs, frequency) / records.sine_fit(inputs, frequency)
    assert abs(ratio) == pytest.approx(8.0)
    assert math.degrees(np.angle(ratio)) % 360 == pytest.approx(180.0)


def test_read_params_needs_the_swing(tmp_path):
    path = tmp_path / "model_params.svh"
    path.write_text(".VCM(0.9),\n.VOUT_MAX(1.6),\n.NOISE_ON(0)\n")
    with pytest.raises(records.RecordError, match="VOUT_MIN"):
        records.read_params(path)
    path.write_text(".VCM(0.9),\n.VOUT_MAX(1.6),\n.VOUT_MIN(0.01),\n.NOISE_ON(0)\n")
    assert records.read_params(path)["VOUT_MIN"] == pytest.approx(0.01)
