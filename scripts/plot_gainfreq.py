# ------------------------------------------------------------------
# plot_gainfreq.py   gain and phase against frequency, transistors
# ------------------------------------------------------------------
import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

# one line of signoff sim for each run, for example
# gainfreq tt ftone=1000.0 gcode=0.0: gain_db=0.0123, gain_err_db=0.0123, phase_deg=-180.2, ...
LINE = re.compile(r"gainfreq (\w+) ftone=(\S+) gcode=(\S+): (.*)")


def read_points(path):
    points = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.fullmatch(line.strip())
        if not match:
            continue
        corner, frequency, code, figures = match.groups()
        try:
            values = dict(field.split("=") for field in figures.split(", "))
            point = (float(frequency), float(values["gain_err_db"]), float(values["phase_deg"]))
        except (KeyError, ValueError):
            raise SystemExit(f"plot_gainfreq.py: {path}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in point):
            raise SystemExit(f"plot_gainfreq.py: {path}: not a finite number in {line.strip()!r}")
        points.setdefault((corner, int(float(code))), []).append(point)
    if not points:
        raise SystemExit(f"plot_gainfreq.py: {path}: no gainfreq lines")
    return {key: sorted(values) for key, values in points.items()}


def main():
    parser = argparse.ArgumentParser(prog="plot_gainfreq.py")
    parser.add_argument("record", type=Path, help="record of make gainfreq")
    parser.add_argument("png", type=Path, help="picture to write")
    options = parser.parse_args()

    points = read_points(options.record)
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.5, 4.8), dpi=110)
    for (corner, code), values in sorted(points.items()):
        frequency, error, angle = zip(*values)
        label = f"{corner}, code {code} ({6 * code} dB)"
        gain.semilogx(frequency, error, "o-", markersize=3, linewidth=0.9, label=label)
        phase.semilogx(frequency, angle, "o-", markersize=3, linewidth=0.9, label=label)
        for hertz, decibels, degrees in values:
            print(f"{corner} code {code} {hertz:9.0f} Hz: {decibels:+.3f} dB from nominal, {degrees:.1f} deg")
    gain.set_ylabel("gain - 6 dB x code (dB)")
    phase.set_ylabel("phase at VALID fall (deg)")
    phase.set_xlabel("tone frequency (Hz)")
    gain.set_title("held-sample gain against frequency, schematic blocks, extracted hdc", fontsize=9)
    gain.legend(fontsize=7)
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    options.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)


if __name__ == "__main__":
    main()
