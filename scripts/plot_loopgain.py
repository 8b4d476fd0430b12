# ------------------------------------------------------------------
# plot_loopgain.py   loop gain of A2 and the VCM buffer
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.command import MeasureError  # noqa: E402
from plotting import run, save  # noqa: E402
from measure.margin import loop_gain, phase_margin  # noqa: E402
from measure.waveform import read  # noqa: E402

# probe, label and line style
A2  = [("a2_sample", "sample", "-"), ("a2_hold", "hold", "--"), ("a2_az", "auto-zero", ":")]
VCM = [("vcm_min", "VCM pin 1 fF", "-"), ("vcm_max", "VCM pin 2 pF", "--")]


def unity(frequency, gain):
    magnitude = np.abs(gain)
    index = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    return frequency[index]


def draw(axes, runs, probes):
    magnitude, phase = axes
    for corner, folder in runs:
        for probe, label, style in probes:
            frequency, gain = loop_gain(read(folder / f"{probe}.dat"))
            margin = phase_margin(frequency, gain)
            print(f"{corner} {probe}: |T| = 1 at {unity(frequency, gain) / 1e6:.2f} MHz, "
                  f"phase margin {margin:.1f} deg")
            name = f"{corner} {label}, PM {margin:.0f} deg"
            colour = "tab:blue" if corner == runs[0][0] else "tab:red"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=colour,
                               linewidth=1, label=name)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=colour,
                           linewidth=1)
    magnitude.axhline(0, color="0.5", linewidth=0.5)
    phase.axhline(-180, color="0.5", linewidth=0.5)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=6.5, loc="lower left")
    for axis in axes:
        axis.grid(alpha=0.3, which="both")


def main():
    parser = argparse.ArgumentParser(prog="plot_loopgain.py")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("runs", nargs=2, metavar="CORNER=FOLDER",
                        help="loopgain run folders, typical first")
    options = parser.parse_args()

    runs = []
    for text in options.runs:
        corner, _, folder = text.partition("=")
        if not folder:
            raise MeasureError(f"run {text!r} must read CORNER=FOLDER")
        runs.append((corner, Path(folder)))

    figure, axes = plt.subplots(2, 2, sharex=True, figsize=(9, 5.6), dpi=110)
    draw(axes[:, 0], runs, A2)
    draw(axes[:, 1], runs, VCM)
    axes[0, 0].set_title("A2 in hdc, each phase state", fontsize=9)
    axes[0, 1].set_title("VCM buffer, both ends of the pin's load", fontsize=9)
    figure.suptitle("loop gain T from Tian probes, schematic, gain code 0", fontsize=9)
    figure.tight_layout()
    save(figure, options.png)


if __name__ == "__main__":
    run(main, __file__)
