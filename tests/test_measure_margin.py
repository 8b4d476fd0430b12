# ------------------------------------------------------------------
# test_measure_margin.py   phase margin of known loop gains
# ------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from synthetic import fails, ROOT

from measure.waveform import write

FREQUENCY = np.logspace(0, 9, 9 * 20 + 1)


# ------------------------------------------------------------------
# Two-pole loop gain
# ------------------------------------------------------------------
def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def unity_crossing(dc_gain, first, second):
    # |T| = 1 is a quadratic in the square of the frequency
    square = np.roots([1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - dc_gain**2])
    return np.sqrt(square.real[square.real > 0][0])


def analytic_margin(dc_gain, first, second):
    crossing = unity_crossing(dc_gain, first, second)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


def write_loop(path, gain, frequency=FREQUENCY):
    write(path, {"frequency": frequency, "t": gain})


def run(directory, *names):
    env = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "measure.margin", *names], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def margins(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(re.fullmatch(r"pm_deg = \S+", line) for line in lines), result.stdout
    return [float(line.split(" = ")[1]) for line in lines]


# ------------------------------------------------------------------
# Known margins
# ------------------------------------------------------------------
@pytest.mark.parametrize("second", [200e3, 1e6])
def test_margin_two_pole(tmp_path, second):
    write_loop(tmp_path / "loop.dat", two_pole(1e3, 100, second))
    expected = analytic_margin(1e3, 100, second)
    assert margins(run(tmp_path, "loop"))[0] == pytest.approx(expected, abs=0.5)


def test_margin_one_line_per_name_in_order(tmp_path):
    write_loop(tmp_path / "low.dat", two_pole(1e3, 100, 200e3))
    write_loop(tmp_path / "high.dat", two_pole(1e3, 100, 1e6))
    low, high = analytic_margin(1e3, 100, 200e3), analytic_margin(1e3, 100, 1e6)
    assert high - low > 15
    assert margins(run(tmp_path, "low", "high")) == pytest.approx([low, high], abs=0.5)
    assert margins(run(tmp_path, "high", "low")) == pytest.approx([high, low], abs=0.5)


def test_margin_negative_when_unstable(tmp_path):
    delay = 4e-6
    gain = two_pole(1e3, 100, 200e3) * np.exp(-2j * np.pi * FREQUENCY * delay)
    write_loop(tmp_path / "loop.dat", gain)
    expected = analytic_margin(1e3, 100, 200e3) - 360 * unity_crossing(1e3, 100, 200e3) * delay
    assert expected < -40
    assert margins(run(tmp_path, "loop"))[0] == pytest.approx(expected, abs=0.5)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_margin_of_an_ngspice_run(tmp_path):
    deck = """\
two-pole loop gain
v1 in 0 dc 0 ac 1
e1 a 0 in 0 1000
r1 a b 1k
c1 b 0 1.5915494u
e2 c 0 b 0 1
r2 c t 1k
c2 t 0 795.77472p
.control
set wr_singlescale
set wr_vecnames
ac dec 20 1 1g
let loop = v(t)
let size = mag(v(t))
wrdata loop.dat size loop
.endc
.end
"""
    (tmp_path / "loop.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "loop.cir"], cwd=tmp_path, capture_output=True, check=True)
    assert margins(run(tmp_path, "loop"))[0] == pytest.approx(analytic_margin(1e3, 100, 200e3), abs=0.5)


# ------------------------------------------------------------------
# Unusable runs
# ------------------------------------------------------------------
def test_margin_needs_a_crossing(tmp_path):
    write_loop(tmp_path / "small.dat", two_pole(0.5, 100, 200e3))
    fails(run(tmp_path, "small"), "no unity crossing")
    write_loop(tmp_path / "short.dat", two_pole(1e3, 100, 200e3, FREQUENCY[:60]), FREQUENCY[:60])
    fails(run(tmp_path, "short"), "never falls below 1")


def test_margin_needs_positive_low_frequency_gain(tmp_path):
    write_loop(tmp_path / "loop.dat", -two_pole(1e3, 100, 200e3))
    fails(run(tmp_path, "loop"), "expected near 0")


def test_margin_unusable_files(tmp_path):
    write_loop(tmp_path / "good.dat", two_pole(1e3, 100, 200e3))
    fails(run(tmp_path, "good", "none"), "none.dat: file not found")
    write(tmp_path / "real.dat", {"frequency": FREQUENCY, "t": np.abs(two_pole(1e3, 100, 200e3))})
    fails(run(tmp_path, "real"), "need exactly one complex vector, found 0")
    (tmp_path / "garbled.dat").write_text(" frequency t t\n 1 1e3 0\n 10 1e3 ?\n")
    fails(run(tmp_path, "garbled"), "line 3 is not numeric")
    fails(run(tmp_path), "arguments are required")
