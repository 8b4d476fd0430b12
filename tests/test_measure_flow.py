# ------------------------------------------------------------------
# test_measure_flow.py   slack and violations of the ORFS run
# ------------------------------------------------------------------
import subprocess
import sys

import pytest

from synthetic import ROOT, figures

CASES = ROOT / "tests" / "cases" / "flow"


def run(sta, route, count):
    return subprocess.run([sys.executable, "-m", "measure.flow", str(sta), str(route), str(count)],
                          cwd=ROOT, capture_output=True, text=True)


def cases(tmp_path, sta=None, route=None, count=None):
    paths = []
    for name, text in (("sta.log", sta), ("route_drc.rpt", route), ("drc_count.rpt", count)):
        if text is None:
            paths.append(CASES / name)
        else:
            paths.append(tmp_path / name)
            paths[-1].write_text(text)
    return paths


def output_figures(result):
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    return figures(subprocess.CompletedProcess(result.args, result.returncode, "\n".join(lines),
                                               result.stderr))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def test_worst_of_four_slacks_and_sum_of_violations(tmp_path):
    result = run(*cases(tmp_path))
    assert output_figures(result) == {"slack_ns": pytest.approx(-0.25), "violations": 7}


def test_clean_run(tmp_path):
    sta = (CASES / "sta.log").read_text().replace("-0.25", "0.39").replace("nets 2", "nets 0")
    result = run(*cases(tmp_path, sta=sta, route="", count="0\n"))
    assert output_figures(result) == {"slack_ns": pytest.approx(0.39), "violations": 0}


# ------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------
def test_missing_slack_line_fails(tmp_path):
    sta = "\n".join(line for line in (CASES / "sta.log").read_text().splitlines()
                    if not line.startswith("corner fast min"))
    result = run(*cases(tmp_path, sta=sta))
    assert result.returncode != 0 and " = " not in result.stdout


def test_unparsed_slack_fails(tmp_path):
    sta = (CASES / "sta.log").read_text().replace("-0.25", "INF")
    assert run(*cases(tmp_path, sta=sta)).returncode != 0


def test_missing_antenna_line_fails(tmp_path):
    sta = (CASES / "sta.log").read_text().replace("antenna nets 2", "")
    assert run(*cases(tmp_path, sta=sta)).returncode != 0


def test_missing_route_report_fails(tmp_path):
    sta, _, count = cases(tmp_path)
    assert run(sta, tmp_path / "absent.rpt", count).returncode != 0


def test_garbled_klayout_count_fails(tmp_path):
    assert run(*cases(tmp_path, count="no DRC run\n")).returncode != 0


def test_unconstrained_endpoint_fails(tmp_path):
    sta = (CASES / "sta.log").read_text().replace(
        "check_setup begin\n", "check_setup begin\nWarning: There is 1 unconstrained endpoint.\n")
    assert run(*cases(tmp_path, sta=sta)).returncode != 0


def test_missing_setup_section_fails(tmp_path):
    sta = (CASES / "sta.log").read_text().replace("check_setup end\n", "")
    assert run(*cases(tmp_path, sta=sta)).returncode != 0
