# ------------------------------------------------------------------
# logic.py   figures of the sequencer's Icarus benches
# ------------------------------------------------------------------
import re
from pathlib import Path

from measure.command import MeasureError, Parser, report, run

FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")
ANY_FIGURE = re.compile(r"\w+\s*=\s*\S")
FINISH = re.compile(r"\$finish called at \d+")


# ------------------------------------------------------------------
# One Icarus log
# ------------------------------------------------------------------
# Every line is either a figure, a finding with its prefix, the bench's
# summary or Icarus's own $finish note; anything else voids the log.
def read_log(path, figure, prefix, summary):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values, findings, summaries, finished = [], [], [], False
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) == figure:
            values.append(int(match.group(2)))
        elif line.startswith(prefix + " "):
            if "=" in line:
                raise MeasureError(f"{path.name}: finding would read as a figure: {line!r}")
            findings.append(line)
        elif line.startswith(summary + ":") and not ANY_FIGURE.search(line):
            summaries.append(line)
        elif FINISH.search(line):
            finished = True
        elif line.strip():
            raise MeasureError(f"{path.name}: unexpected line {line!r}")
    if len(values) != 1:
        raise MeasureError(f"{path.name}: {len(values)} lines '{figure} = N', expected one")
    if not finished:
        raise MeasureError(f"{path.name}: the simulation did not reach $finish")
    if not summaries:
        raise MeasureError(f"{path.name}: no '{summary}:' line")
    return values[0], findings, summaries


def main():
    parser = Parser(prog="measure.logic")
    parser.add_argument("reset_log")
    parser.add_argument("bench_log")
    args = parser.parse_args()

    unknown, unknown_lines, reset_summary = read_log(args.reset_log, "unknown_outputs", "UNKNOWN",
                                                     "reset test")
    failures, failure_lines, bench_summary = read_log(args.bench_log, "failures", "FAIL",
                                                      "logic bench")
    if unknown > 0 and not unknown_lines:
        raise MeasureError("unknown outputs counted but none listed")
    if failures != len(failure_lines):
        raise MeasureError(f"{failures} failures counted, {len(failure_lines)} listed")

    for line in reset_summary + unknown_lines + bench_summary + failure_lines:
        print(line)
    report("unknown_outputs", unknown)
    report("failures", failures)


if __name__ == "__main__":
    run(main)
