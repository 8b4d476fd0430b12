# ------------------------------------------------------------------
# test_measure_logic.py   figures of the sequencer's Icarus benches
# ------------------------------------------------------------------
import subprocess
import sys

from synthetic import ROOT

CASES = ROOT / "tests" / "cases" / "logic"


def run(reset, bench):
    return subprocess.run([sys.executable, "-m", "measure.logic", str(reset), str(bench)],
                          cwd=ROOT, capture_output=True, text=True)


def edited(tmp_path, name, old, new):
    path = tmp_path / name
    text = (CASES / name).read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def figures(result):
    assert result.returncode == 0, result.stderr
    return {line.split(" = ")[0]: int(line.split(" = ")[1])
            for line in result.stdout.splitlines() if " = " in line}


# ------------------------------------------------------------------
# Figures and findings
# ------------------------------------------------------------------
def test_counts_and_findings_pass_through():
    result = run(CASES / "reset.log", CASES / "bench.log")
    assert figures(result) == {"unknown_outputs": 4, "failures": 2}
    findings = [line for line in result.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    assert len(findings) == 3 and all("=" not in line for line in findings)


def test_clean_runs(tmp_path):
    reset = edited(tmp_path, "reset.log", "unknown_outputs = 4", "unknown_outputs = 0")
    bench = tmp_path / "bench.log"
    bench.write_text("".join(line + "\n" for line in (CASES / "bench.log").read_text().splitlines()
                             if not line.startswith("FAIL")).replace("failures = 2", "failures = 0"))
    assert figures(run(reset, bench)) == {"unknown_outputs": 0, "failures": 0}


# ------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------
def test_missing_figure_fails(tmp_path):
    bench = edited(tmp_path, "bench.log", "failures = 2\n", "")
    result = run(CASES / "reset.log", bench)
    assert result.returncode != 0 and " = " not in result.stdout


def test_count_that_disagrees_with_the_listed_failures_fails(tmp_path):
    bench = edited(tmp_path, "bench.log", "failures = 2", "failures = 0")
    assert run(CASES / "reset.log", bench).returncode != 0


def test_run_that_never_finished_fails(tmp_path):
    reset = edited(tmp_path, "reset.log", "benches/logic_reset.sv:131: $finish called at 10000000 (1ps)\n", "")
    assert run(reset, CASES / "bench.log").returncode != 0


def test_unexpected_line_fails(tmp_path):
    bench = edited(tmp_path, "bench.log", "failures = 2", "failures = 2\nERROR: bad index")
    assert run(CASES / "reset.log", bench).returncode != 0


def test_finding_that_reads_as_a_figure_fails(tmp_path):
    bench = edited(tmp_path, "bench.log", "expected -0.0360 V", "expected = -0.0360")
    assert run(CASES / "reset.log", bench).returncode != 0


def test_missing_log_fails(tmp_path):
    assert run(tmp_path / "absent.log", CASES / "bench.log").returncode != 0
