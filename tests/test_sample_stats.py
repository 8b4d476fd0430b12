# ------------------------------------------------------------------
# test_sample_stats.py   statistics of the mismatch records
# ------------------------------------------------------------------
import subprocess
import sys

from synthetic import ROOT

SCRIPT = ROOT / "scripts" / "sample_stats.py"


def write_samples(folder, point, values):
    for index, value in enumerate(values, start=1):
        sample = folder / f"{point}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"Circuit: outoffset\nvos_out_mv = {value}\nconverged_periods = 4\n")


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)],
                          capture_output=True, text=True)


def row(output, point, figure):
    for line in output.splitlines():
        fields = line.split()
        if fields[:2] == [point, figure]:
            return [float(field) for field in fields[2:]]
    raise AssertionError(f"no row {point} {figure}")


# mean -1, sigma 1 (sample), so |mean| + 3 sigma = 4
def test_mean_and_three_sigma(tmp_path):
    write_samples(tmp_path / "tt", "tt_gcode_0.0", [-2.0, -1.0, 0.0])
    write_samples(tmp_path / "ss_cold", "ss_cold_gcode_0.0", [1.0, 1.0, 1.0])

    result = run(tmp_path / "tt", tmp_path / "ss_cold")

    assert result.returncode == 0, result.stdout + result.stderr
    assert row(result.stdout, "tt_gcode_0.0", "vos_out_mv") == [3, -1.0, 1.0, 4.0]
    assert row(result.stdout, "ss_cold_gcode_0.0", "vos_out_mv")[1:] == [1.0, 0.0, 1.0]


# a bench that measures in its run prints its figures in run.log
def test_figures_from_run_log(tmp_path):
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "run.log").write_text("gain_err_db_3 = 0.25\nNote: Simulation executed from .control section\n")

    result = run(tmp_path)

    assert result.returncode == 0, result.stdout + result.stderr
    assert row(result.stdout, "tt", "gain_err_db_3")[:2] == [1, 0.25]


# a sample without any log fails the record
def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "tt", [0.5, 0.7])
    (tmp_path / "tt_sample_3").mkdir()

    result = run(tmp_path)

    assert result.returncode != 0
    assert "tt_sample_3: no post.log or run.log" in result.stdout


# an unreadable figure fails rather than being dropped
def test_unreadable_figure_fails(tmp_path):
    sample = tmp_path / "tt_sample_1"
    sample.mkdir()
    (sample / "post.log").write_text("vos_out_mv = nan-ish\n")

    result = run(tmp_path)

    assert result.returncode != 0
