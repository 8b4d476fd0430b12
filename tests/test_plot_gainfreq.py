# ------------------------------------------------------------------
# test_plot_gainfreq.py   points read from the gainfreq record
# ------------------------------------------------------------------
import subprocess
import sys

from synthetic import ROOT

SCRIPT = ROOT / "scripts" / "plot_gainfreq.py"
RECORD = ROOT / "tests" / "cases" / "gainfreq_record.txt"


def run(record, png):
    return subprocess.run([sys.executable, str(SCRIPT), str(record), str(png)],
                          capture_output=True, text=True)


def test_points_by_code_and_frequency(tmp_path):
    result = run(RECORD, tmp_path / "gainfreq.png")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "tt code 0      1000 Hz: -0.200 dB from nominal, -180.5 deg",
        "tt code 0    250000 Hz: -0.400 dB from nominal, -250.0 deg",
        "tt code 3      1000 Hz: -0.100 dB from nominal, -181.0 deg",
        "tt code 3    250000 Hz: -0.500 dB from nominal, -300.0 deg",
    ]
    assert (tmp_path / "gainfreq.png").stat().st_size > 0


def test_unusable_records(tmp_path):
    record = tmp_path / "record.txt"
    result = run(tmp_path / "none.txt", tmp_path / "gainfreq.png")
    assert result.returncode != 0

    record.write_text("# only a header\n")
    result = run(record, tmp_path / "gainfreq.png")
    assert result.returncode != 0 and "no gainfreq lines" in result.stderr

    record.write_text("gainfreq tt ftone=1000.0 gcode=0.0: gain_db=-0.2, phase_deg=-180\n")
    result = run(record, tmp_path / "gainfreq.png")
    assert result.returncode != 0 and "cannot read" in result.stderr

    record.write_text("gainfreq tt ftone=1000.0 gcode=0.0: gain_err_db=nan, phase_deg=-180\n")
    result = run(record, tmp_path / "gainfreq.png")
    assert result.returncode != 0 and "not a finite number" in result.stderr
    assert not (tmp_path / "gainfreq.png").exists()
