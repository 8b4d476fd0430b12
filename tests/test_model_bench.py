# ------------------------------------------------------------------
# test_model_bench.py   parsing and figures of the model bench
# ------------------------------------------------------------------
import math
import re
from pathlib import Path

import pytest

from measure import model
from measure.command import MeasureError

CASES = Path(__file__).parent / "cases"


# ------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------
def test_values_reads_named_lines():
    text = (CASES / "model_dc.log").read_text()
    found = model.values(text, model.DC_NAMES, "model")
    assert found["rf"] == pytest.approx(50001.3)
    assert found["g_code3"] == pytest.approx(8.57841e-6)
    assert found["vout_min"] == pytest.approx(0.00969259)


def test_values_missing_name_fails():
    text = (CASES / "model_dc.log").read_text()
    cut = re.sub(r"(?m)^model_a3_dc = .*\n", "", text)
    with pytest.raises(MeasureError, match="model_a3_dc"):
        model.values(cut, model.DC_NAMES, "model")


@pytest.mark.parametrize("garbled", ["model_rf = 5.0e+04x", "model_rf = nan", "model_rf = "])
def test_values_garbled_number_fails(garbled):
    text = re.sub(r"(?m)^model_rf = .*$", garbled, (CASES / "model_dc.log").read_text())
    with pytest.raises(MeasureError):
        model.values(text, model.DC_NAMES, "model")


def test_spice_failures_finds_errors_not_gmin_notes():
    text = "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"
    assert model.spice_failures(text) == []
    assert model.spice_failures(text + "Error: no such vector v(x)\n")
    assert model.spice_failures("meas tran model_first failed!\nError: measure  model_first  : failed\n")


# ------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------
def test_settling_tau_known_answer():
    # 312.5 ns window leaving exp(-5) of a 100 mV step
    final, before = 0.6, 0.5
    first = final + (before - final) * math.exp(-5)
    assert model.settling_tau(before, first, final) == pytest.approx(62.5)


def test_settling_tau_either_sign_of_step():
    up = model.settling_tau(0.5, 0.6 - 0.1 * math.exp(-4), 0.6)
    down = model.settling_tau(0.6, 0.5 + 0.1 * math.exp(-4), 0.5)
    assert up == pytest.approx(down) == pytest.approx(312.5 / 4)


@pytest.mark.parametrize("first", [0.5, 0.45, 0.6])
def test_settling_tau_rejects_no_or_no_settling(first):
    with pytest.raises(MeasureError):
        model.settling_tau(0.5, first, 0.6)


def read_case(name, names):
    return model.values((CASES / name).read_text(), names, "model")


def test_parameters_from_the_logs():
    dc = read_case("model_dc.log", model.DC_NAMES)
    place = read_case("model_place.log", model.PLACE_NAMES)
    params = model.parameters(dc, place, 27.0)
    rin = (dc["rin_g0"] - dc["rin_g3"]) / (dc["g_code0"] - dc["g_code3"])
    assert params["RIN"] == pytest.approx(rin)
    assert 45e3 < params["RIN"] < 55e3
    current = place["ihdc_sa0"] - place["ihdc_sb0"]
    drop = place["s2_sa0"] - place["o_sa0"] - place["s2_sb0"] + place["o_sb0"]
    assert params["G_HDC"] == pytest.approx(current / drop / 8)
    assert 5e-6 < params["G_HDC"] < 20e-6
    assert params["G_DIV"] == pytest.approx(dc["g_code3"])
    assert set(model.PARAMETERS) <= set(params)


def test_hdc_unit_known_answer():
    # 8 units of 10 uS carry 8 uA more at the first level, where S2 - O is 0.1 V larger
    place = {"ihdc_sa0": 5e-6, "ihdc_sb0": -3e-6, "s2_sa0": 0.58, "o_sa0": 0.50,
             "s2_sb0": 0.57, "o_sb0": 0.59}
    assert model.hdc_unit(place) == pytest.approx(10e-6)
    swapped = place | {"ihdc_sa0": -3e-6, "ihdc_sb0": 5e-6}
    assert model.hdc_unit(swapped) == pytest.approx(-10e-6)


def test_hdc_unit_needs_a_drop():
    place = {"ihdc_sa0": 5e-6, "ihdc_sb0": -3e-6, "s2_sa0": 0.58, "o_sa0": 0.50,
             "s2_sb0": 0.58, "o_sb0": 0.50}
    with pytest.raises(MeasureError, match="M1"):
        model.hdc_unit(place)


def test_in_place_ratio_known_answer():
    place = {"v1_sb0": 0.60, "vx_sb0": 0.58, "v1_sa0": 0.56, "vx_sa0": 0.57,
             "s1_sb0": 0.5799, "s1_sa0": 0.57005}
    # V1 moved +30 mV and S1 -0.15 mV against VX: an A1 of 200
    assert model.in_place(place, "v1", "s", 0) == pytest.approx(0.03)
    assert -model.in_place(place, "v1", "s", 0) / model.in_place(place, "s1", "s", 0) == pytest.approx(200)


def test_parameters_reject_an_op_amp_without_gain():
    dc = read_case("model_dc.log", model.DC_NAMES)
    place = read_case("model_place.log", model.PLACE_NAMES)
    lost = place | {"s1_sb0": place["s1_sa0"] - 0.1 * (place["v1_sb0"] - place["v1_sa0"])}
    with pytest.raises(MeasureError, match="INV_A1_CODE0"):
        model.parameters(dc, lost, 27.0)


def test_parameters_follow_the_sign_of_s1():
    dc = read_case("model_dc.log", model.DC_NAMES)
    place = read_case("model_place.log", model.PLACE_NAMES)
    params = model.parameters(dc, place, 27.0)
    assert params["INV_A1_CODE0"] > 0
    flipped = place | {"s1_sb0": place["s1_sb0"] - 2 * model.in_place(place, "s1", "s", 0)}
    assert model.parameters(dc, flipped, 27.0)["INV_A1_CODE0"] == pytest.approx(-params["INV_A1_CODE0"])


def test_parameters_reject_a_divider_that_does_not_grow():
    dc = read_case("model_dc.log", model.DC_NAMES)
    place = read_case("model_place.log", model.PLACE_NAMES)
    with pytest.raises(MeasureError, match="divider"):
        model.parameters(dc | {"g_code0": dc["g_code3"] / 2}, place, 27.0)


def full_scale(code, s1, v1):
    """Place values at the zero and full-scale levels, VX at 0.5 V, nodes given about VX as (+FS, -FS, zero)."""
    place = {}
    for level, index in (("p", 0), ("m", 1), ("z", 2)):
        place |= {f"vx_s{level}{code}": 0.5, f"vx_r{level}{code}": 0.5,
                  f"s1_s{level}{code}": 0.5 + s1[index], f"v1_s{level}{code}": 0.5 + v1[index]}
    return place


def test_curvature_known_answer():
    # S1 = -0.01 v1 + 0.002 v1^2 about VX, V1 at -0.1, +0.12 and 0.01 V
    v1 = (-0.1, 0.12, 0.01)
    s1 = tuple(-0.01 * v + 0.002 * v * v for v in v1)
    assert model.curvature(full_scale(3, s1, v1), 3) == pytest.approx(0.002)


def test_curvature_needs_v1_to_move():
    with pytest.raises(MeasureError, match="V1 moved"):
        model.curvature(full_scale(0, (0.0, 0.0, 0.0), (0.001, -0.001, 0.0)), 0)


def test_place_deck_reads_every_level():
    deck = model.place_deck()
    for name in model.PLACE_NAMES:
        assert f"model_{name} " in deck
    assert "17.875u" in deck or "1.7875e-05" in deck


def test_params_svh_ends_without_a_comma():
    params = dict.fromkeys(model.PARAMETERS, 1.5) | {"NOISE_ON": 0, "SEED": 3, "RIN": 50e3}
    lines = model.params_svh(params).strip().splitlines()
    entries = [line for line in lines if line.startswith(".")]
    assert len(entries) == len(model.PARAMETERS)
    assert all(line.endswith(",") for line in entries[:-1])
    assert entries[-1] == ".SEED(3)"
    assert ".RIN(50000.0)," in entries
    assert ".NOISE_ON(0)," in entries


# ------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------
def test_gain_is_inverting_slope():
    assert model.gain(0.85, 0.95, 0.95, 0.85) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        model.gain(0.85, 0.95, 0.9, 0.9)


def test_gain_error_db_worst_code_either_order():
    transistor = {0: -1.0, 1: -2.0, 2: -4.0, 3: -8.0}
    model_low = {0: -1.0, 1: -2.0, 2: -4.0, 3: -8.0 * 10 ** (-0.15 / 20)}
    model_high = {0: -1.0 * 10 ** (0.15 / 20), 1: -2.0, 2: -4.0, 3: -8.0}
    assert model.gain_error_db(model_low, transistor) == pytest.approx(0.15)
    assert model.gain_error_db(transistor, model_low) == pytest.approx(0.15)
    assert model.gain_error_db(model_high, transistor) == pytest.approx(0.15)


def test_gain_error_db_catches_a_factor_of_two():
    transistor = {0: -1.0, 1: -2.0, 2: -4.0, 3: -8.0}
    doubled = transistor | {2: -8.0}
    assert model.gain_error_db(doubled, transistor) == pytest.approx(20 * math.log10(2))


def test_gain_error_db_rejects_a_sign_flip_and_missing_codes():
    transistor = {0: -1.0, 1: -2.0, 2: -4.0, 3: -8.0}
    with pytest.raises(MeasureError, match="sign"):
        model.gain_error_db(transistor | {1: 2.0}, transistor)
    with pytest.raises(MeasureError):
        model.gain_error_db({0: -1.0}, transistor)


def test_chain_gains_needs_valid_high_at_each_read():
    found = {}
    for code in model.CODES:
        found |= {f"out_plus_{code}": 0.85, f"out_minus_{code}": 0.95, f"in_plus_{code}": 0.95,
                  f"in_minus_{code}": 0.85, f"valid_{code}": 1.8}
    assert model.chain_gains(found, 1.8) == {code: pytest.approx(-1.0) for code in model.CODES}
    with pytest.raises(MeasureError, match="VALID"):
        model.chain_gains(found | {"valid_2": 0.0}, 1.8)


def test_chain_deck_reads_each_code_once():
    deck = model.chain_deck()
    for name in model.CHAIN_NAMES:
        assert len(re.findall(rf"(?m)^meas tran chain_{name} ", deck)) == 1
    assert "{vdd}" in deck and "./sequencer.vvp" in deck
