# ------------------------------------------------------------------
# plot_gainstep.py   output through the gain changes of gainstep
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
from measure.waveform import crossings, read, sample  # noqa: E402

# gain pins of the gainstep bench: time of each change and the new code
CHANGES = [(0.0, 0), (12.7e-6, 3), (20.36e-6, 1), (27.86e-6, 2), (34.89e-6, 0)]
INPUT   = 0.025


def main():
    parser = argparse.ArgumentParser(prog="plot_gainstep.py")
    parser.add_argument("run", type=Path, help="run folder holding gainstep.dat")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--after", type=float, default=8e-6)
    options = parser.parse_args()

    wave = read(options.run / "gainstep.dat")
    time = wave.real("time")
    vout = wave.real("v(vout)") - wave.real("v(vcm)")
    shown = time >= options.after
    falls = crossings(time, wave.real("v(valid)"), options.vdd / 2, "falling")
    falls = falls[falls >= options.after]
    if len(falls) == 0:
        raise MeasureError(f"{options.run}: no falling edge of v(valid) after {options.after:g} s")

    figure, axis = plt.subplots(figsize=(7.5, 3.4), dpi=110)
    axis.plot(time[shown] * 1e6, vout[shown] * 1e3, color="0.7", linewidth=0.6, label="VOUT - VCM")
    axis.plot(falls * 1e6, sample(time, vout, falls) * 1e3, "o", markersize=3,
              label="held at VALID fall")

    # each code's ideal level, from its change to the next
    ends = [change for change, _ in CHANGES[1:]] + [time[-1]]
    for (change, code), end in zip(CHANGES, ends):
        begin = max(change, options.after)
        level = -INPUT * 2**code * 1e3
        axis.hlines(level, begin * 1e6, end * 1e6, color="tab:red", linewidth=0.7, linestyle="--",
                    label="-2^code x 25 mV" if change == 0 else None)
        axis.text(begin * 1e6 + 0.2, level + 6, f"code {code}", fontsize=7, color="tab:red")
        if change > 0:
            axis.axvline(change * 1e6, color="0.5", linewidth=0.5)

    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title("gain changes with +25 mV in, tt, schematic blocks, extracted hdc", fontsize=9)
    axis.legend(loc="lower right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, options.png)


if __name__ == "__main__":
    run(main, __file__)
