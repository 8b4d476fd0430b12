# ------------------------------------------------------------------
# test_characteristics.py   datasheet table from a sign-off run
# ------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characteristics"
sys.path.insert(0, str(ROOT / "scripts"))

import characteristics  # noqa: E402


def run(tmp_path, spec=CASES):
    output = tmp_path / "table.rst"
    done = subprocess.run([sys.executable, "scripts/characteristics.py", "tests/cases/characteristics/config.toml",
                           str(spec), "a test run", str(output)], cwd=ROOT, capture_output=True, text=True)
    return done, output


def row_cells(text, about):
    lines = text.splitlines()
    start = lines.index(f"   * - {about}")
    return [line.strip()[2:].strip() for line in lines[start + 1:start + 9]]


def test_worst_at_each_corner(tmp_path):
    done, output = run(tmp_path)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert row_cells(text, "gain error") == ["at most 0.5", "dB", "0.3", "0.2", "", "", "", "met on the schematic"]
    assert row_cells(text, "phase margin")[2:5] == ["60", "", "58"]
    assert row_cells(text, r"offset, \|mean\|+3 sigma")[2:4] == ["-2.5", "1"]


def test_row_without_values(tmp_path):
    done, output = run(tmp_path)
    assert done.returncode == 0, done.stderr
    text = output.read_text()
    assert row_cells(text, "offset cold") == ["at least -3, at most 3", "mV", "", "", "", "", "", "not measured"]
    assert "row of another run" not in text


def test_worst_both_orders():
    row = {"name": "r", "max": 1.0}
    assert characteristics.worst(row, [0.2, 0.7]) == characteristics.worst(row, [0.7, 0.2]) == 0.7
    row = {"name": "r", "min": 55}
    assert characteristics.worst(row, [60, 57]) == characteristics.worst(row, [57, 60]) == 57
    row = {"name": "r", "min": -3, "max": 3}
    assert characteristics.worst(row, [2.0, -2.5]) == characteristics.worst(row, [-2.5, 2.0]) == -2.5


def test_missing_values_fail(tmp_path):
    done, _ = run(tmp_path, spec=tmp_path)
    assert done.returncode != 0
    assert "values.csv" in done.stderr


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,abc,dB,schematic\n")
    (tmp_path / "table.md").write_text((CASES / "table.md").read_text())
    done, _ = run(tmp_path, spec=tmp_path)
    assert done.returncode != 0
    assert "abc" in done.stderr


def test_row_without_bound_fails():
    with pytest.raises(characteristics.TableError):
        characteristics.worst({"name": "r"}, [1.0])
