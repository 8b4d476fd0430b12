# ------------------------------------------------------------------
# sample_stats.py   mean and 3 sigma of mismatch sample runs
# ------------------------------------------------------------------
import argparse
import re
import statistics
import sys
from collections import defaultdict
from pathlib import Path

SAMPLE = re.compile(r"^(?P<point>.+)_sample_(?P<index>\d+)$")
FIGURE = re.compile(r"^(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            # a figure printed again in one run (one print per step) keeps each print
            name, count = match["name"], 1
            while name in figures:
                count += 1
                name = f"{match['name']}.{count}"
            figures[name] = float(match["value"])
    return figures


def collect(folders):
    points = defaultdict(lambda: defaultdict(list))
    problems = []
    for folder in folders:
        for sample in sorted(Path(folder).iterdir()):
            match = SAMPLE.match(sample.name)
            if not sample.is_dir() or not match:
                continue
            # benches with a post-processing step print there, others in the run
            log = next((sample / name for name in ("post.log", "run.log")
                        if (sample / name).is_file()), None)
            if log is None:
                problems.append(f"{sample}: no post.log or run.log")
                continue
            try:
                figures = read_figures(log)
            except ValueError as error:
                problems.append(f"{sample}: {error}")
                continue
            if not figures:
                problems.append(f"{sample}: no figures")
            for name, value in figures.items():
                points[match["point"]][name].append(value)
    return points, problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folders", nargs="+", help="bench folders holding *_sample_N runs")
    args = parser.parse_args()

    points, problems = collect(args.folders)

    print(f"{'point':28s} {'figure':20s} {'n':>3s} {'mean':>10s} {'sigma':>10s} {'|mean|+3s':>10s}")
    for point in sorted(points):
        for name, values in sorted(points[point].items()):
            mean = statistics.fmean(values)
            sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
            print(f"{point:28s} {name:20s} {len(values):3d} {mean:10.4g} {sigma:10.4g} "
                  f"{abs(mean) + 3 * sigma:10.4g}")

    for problem in problems:
        print(f"unread sample: {problem}")
    if problems or not points:
        sys.exit(1)


if __name__ == "__main__":
    main()
