# ------------------------------------------------------------------
# plot_timing.py   timing diagram from the timing bench
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.command import MeasureError  # noqa: E402
from plotting import run, save  # noqa: E402
from measure.waveform import crossings, read  # noqa: E402

PERIOD = 1e-6

# trace, label, from top to bottom
LOGIC = [
    ("v(clk)",         "CLK"),
    ("v(xdut.paz1_g)", "PAZ1 (A2 auto-zero)"),
    ("v(xdut.paz2_g)", "PAZ2"),
    ("v(xdut.ps_g)",   "PS (SW, sample)"),
    ("v(xdut.pazn_g)", "PAZN (SWn)"),
    ("v(xdut.pvaz_g)", "PVAZ (A1 auto-zero)"),
    ("v(xdut.pvazn_g)", "PVAZN (A1 normal)"),
    ("v(valid)",       "VALID"),
]


def main():
    parser = argparse.ArgumentParser(prog="plot_timing.py")
    parser.add_argument("run", type=Path, help="run folder holding timing.dat")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--periods", type=int, default=2)
    parser.add_argument("--title", default="one gain code 0 run at tt, schematic blocks, extracted hdc")
    options = parser.parse_args()

    wave = read(options.run / "timing.dat")
    time = wave.real("time")

    # periods start as A2's auto-zero begins
    starts = crossings(time, wave.real("v(xdut.paz1_g)"), options.vdd / 2, "rising")
    if len(starts) == 0 or starts[0] + options.periods * PERIOD > time[-1]:
        raise MeasureError(f"{options.run}: fewer than {options.periods} whole periods in timing.dat")
    start = starts[0]
    shown = (time >= start - 50e-9) & (time <= start + options.periods * PERIOD + 50e-9)
    axis_time = (time[shown] - start) * 1e9

    figure, (logic, analog) = plt.subplots(
        2, 1, sharex=True, figsize=(8, 5.4), dpi=110, gridspec_kw={"height_ratios": [3, 1]})

    # edges of the first period, at VDD/2
    for name, label in LOGIC[1:]:
        edges = []
        for edge in ("rising", "falling"):
            for moment in crossings(time, wave.real(name), options.vdd / 2, edge):
                if start - 1e-9 <= moment < start + PERIOD - 1e-9:
                    edges.append((round((moment - start) * 1e9, 1) + 0.0, edge))
        print(f"{label}: " + (", ".join(f"{edge} {moment:.1f} ns" for moment, edge in sorted(edges))
                              or "no edge"))

    # gate nets after the phase drivers, scaled to one row each
    for row, (name, label) in enumerate(LOGIC):
        level = len(LOGIC) - 1 - row
        logic.plot(axis_time, level + 0.75 * wave.real(name)[shown] / options.vdd, linewidth=0.9)
        logic.text(-60, level + 0.3, label, ha="right", va="center", fontsize=7)
    logic.set_yticks([])
    logic.set_ylim(-0.3, len(LOGIC))
    logic.set_xlim(axis_time[0], axis_time[-1])
    logic.set_title(f"timing diagram, {options.title}", fontsize=9)
    for edge in range(options.periods + 1):
        for axis in (logic, analog):
            axis.axvline(edge * PERIOD * 1e9, color="0.6", linewidth=0.5, linestyle="--")

    # output about VCM
    vout = (wave.real("v(vout)") - wave.real("v(vcm)"))[shown]
    analog.plot(axis_time, vout * 1e3, color="black", linewidth=0.9)
    for fall in crossings(time, wave.real("v(valid)"), options.vdd / 2, "falling"):
        if start <= fall <= start + options.periods * PERIOD:
            analog.axvline((fall - start) * 1e9, color="tab:red", linewidth=0.6)
    analog.set_ylabel("VOUT - VCM (mV)", fontsize=8)
    analog.set_xlabel("time from the start of a period (ns)")
    analog.grid(alpha=0.3)

    figure.tight_layout()
    figure.subplots_adjust(left=0.2)
    save(figure, options.png)


if __name__ == "__main__":
    run(main, __file__)
