# ------------------------------------------------------------------
# test_measure_waveform.py   wrdata reader, edges and sampling
# ------------------------------------------------------------------
import numpy as np
import pytest

from measure.command import MeasureError
from measure.waveform import crossings, read, sample, write

# layout written by ngspice 45 for an AC run, a complex vector and a real one
AC_TEXT = """\
 frequency       m               v(out)          v(out)
 1.00000000e+03  9.99980261e-01  9.99960523e-01 -6.28293727e-03
 1.00000000e+04  9.98031905e-01  9.96067682e-01 -6.25847783e-02
"""

# layout written without set wr_singlescale
SPLIT_TEXT = """\
 time            v(in)           time            v(out)
 0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00
 3.00000000e-10  0.00000000e+00  3.00000000e-10  0.00000000e+00
"""


def test_reads_complex_pairs(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(AC_TEXT)
    wave = read(path)
    assert list(wave.columns) == ["frequency", "m", "v(out)"]
    assert wave.complex_names() == ["v(out)"]
    assert wave.column("V(OUT)")[1] == pytest.approx(0.996067682 - 0.0625847783j)
    assert wave.real("m")[0] == pytest.approx(0.999980261)
    with pytest.raises(MeasureError, match="complex"):
        wave.real("v(out)")


def test_write_round_trip(tmp_path):
    path = tmp_path / "round.dat"
    time = np.linspace(0, 1e-6, 5)
    write(path, {"time": time, "v(a)": time * 2, "t": time + 1j * time})
    wave = read(path)
    assert np.allclose(wave.real("v(a)"), time * 2)
    assert np.allclose(wave.column("t"), time + 1j * time)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "fewer than two"),
    (" time v(a)\n 0 1\n 1e-9 x\n", "line 3 is not numeric"),
    (" time v(a)\n 0 1\n 1e-9\n", "line 3 has 1 fields"),
    (" volts v(a)\n 0 1\n 1 2\n", "time or frequency"),
    (" time v(a)\n 1 1\n 0 2\n", "not monotonic"),
    (" time v(a)\n 0 nan\n 1 2\n", "non-finite"),
    (SPLIT_TEXT, "wr_singlescale"),
])
def test_rejects_bad_files(tmp_path, text, message):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read(path)


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read(tmp_path / "none.dat")
    path = tmp_path / "ac.dat"
    path.write_text(AC_TEXT)
    with pytest.raises(MeasureError, match="no column v\\(ps\\)"):
        read(path).column("v(ps)")


def test_crossings_interpolate_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    pulse = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 0.9])
    assert crossings(time, pulse, 0.9, "rising") == pytest.approx([0.5])
    assert crossings(time, pulse, 0.9, "falling") == pytest.approx([2.5])
    assert crossings(time, pulse, 0.45, "falling") == pytest.approx([2.75])


def test_sample_interpolates_and_guards_range():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 10.0, 30.0])
    assert sample(time, values, [0.25, 1.5]) == pytest.approx([2.5, 20.0])
    with pytest.raises(MeasureError, match="outside"):
        sample(time, values, [2.5])
