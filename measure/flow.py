# ------------------------------------------------------------------
# flow.py   slack and violation figures of the ORFS run
# ------------------------------------------------------------------
import re
from pathlib import Path

from measure.command import MeasureError, Parser, report, run

CHECKS = [(corner, check) for corner in ("slow", "fast") for check in ("max", "min")]
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


# ------------------------------------------------------------------
# Timing and antennas (the flow script's own OpenSTA log)
# ------------------------------------------------------------------
def slacks(text):
    found = {}
    for corner, check in CHECKS:
        matches = re.findall(rf"^corner {corner} {check} slack_ns {NUMBER}\s*$", text, re.M)
        if len(matches) != 1:
            raise MeasureError(f"{len(matches)} slack lines for {corner} {check}, expected one")
        found[corner, check] = float(matches[0])
    return found


def setup_problems(text):
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.M | re.S)
    if not match:
        raise MeasureError("no check_setup section in the STA log")
    return [line for line in match.group(1).splitlines() if line.strip()]


def antenna_nets(text):
    matches = re.findall(r"^antenna nets (\d+)\s*$", text, re.M)
    if len(matches) != 1:
        raise MeasureError(f"{len(matches)} antenna lines, expected one")
    return int(matches[0])


# ------------------------------------------------------------------
# DRC reports
# ------------------------------------------------------------------
def route_violations(text):
    return sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))


def klayout_count(text):
    match = re.fullmatch(r"\s*(\d+)\s*", text)
    if not match:
        raise MeasureError(f"KLayout DRC count is not a number: {text[:40]!r}")
    return int(match.group(1))


def main():
    parser = Parser(prog="measure.flow")
    parser.add_argument("sta_log")
    parser.add_argument("route_drc")
    parser.add_argument("klayout_drc_count")
    args = parser.parse_args()

    sta = read(args.sta_log)
    problems = setup_problems(sta)
    if problems:
        raise MeasureError("STA setup check: " + "; ".join(problems[:5]))
    found = slacks(sta)
    for (corner, check), value in found.items():
        print(f"{corner} corner, {'setup' if check == 'max' else 'hold'}: {value:.3f} ns")
    routed = route_violations(read(args.route_drc))
    antennas = antenna_nets(sta)
    drawn = klayout_count(read(args.klayout_drc_count))
    print(f"detailed route {routed}, antenna nets {antennas}, KLayout DRC {drawn}")

    report("slack_ns", min(found.values()))
    report("violations", routed + antennas + drawn)


if __name__ == "__main__":
    run(main)
