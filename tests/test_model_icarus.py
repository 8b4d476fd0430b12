# ------------------------------------------------------------------
# test_model_icarus.py   the model's gain of each code in Icarus
# ------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from measure import model
from measure.command import MeasureError

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is not on PATH")


def gains_with(params, folder):
    shutil.copy(params, folder / "model_params.svh")
    return model.model_gains(folder)


def test_ideal_op_amps_give_two_to_the_code_inverting(tmp_path):
    gains = gains_with(CASES / "ideal_params.svh", tmp_path)
    for code, gain in gains.items():
        assert gain < 0
        assert abs(20 * math.log10(-gain / 2 ** code)) < 0.01


def test_nominal_parameters_within_two_tenths_of_a_db(tmp_path):
    gains = gains_with(ROOT / "model" / "nominal_params.svh", tmp_path)
    for code, gain in gains.items():
        assert gain < 0
        assert abs(20 * math.log10(-gain / 2 ** code)) < 0.2


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="iverilog"):
        model.model_gains(tmp_path)


def test_sampled_noise_is_seeded_and_switchable(tmp_path):
    text = (ROOT / "model" / "nominal_params.svh").read_text()
    quiet = tmp_path / "quiet"
    quiet.mkdir()
    (quiet / "model_params.svh").write_text(text)
    runs = []
    for name, seed in (("first", 1), ("again", 1), ("other", 2)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "model_params.svh").write_text(text.replace(".NOISE_ON(0)", ".NOISE_ON(1)").replace(".SEED(1)", f".SEED({seed})"))
        runs.append(model.model_gains(folder))
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert runs[0] != model.model_gains(quiet)
