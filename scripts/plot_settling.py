# ------------------------------------------------------------------
# plot_settling.py   hdc held node after steps of both signs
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
from measure.settling import references, settle_percent, step_response, windows  # noqa: E402
from measure.waveform import read, sample  # noqa: E402

STEPS = [10e-6, 20e-6]
BAND  = 0.4e-2


def first_window(wave, vdd, step):
    for start, end in windows(wave, vdd):
        if start > step:
            return start, end
    raise MeasureError(f"{wave.path}: no sample window after the step at {step:g} s")


def main():
    parser = argparse.ArgumentParser(prog="plot_settling.py")
    parser.add_argument("run", type=Path, help="run folder holding settling.dat and settling_ref.dat")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    options = parser.parse_args()

    wave = read(options.run / "settling.dat")
    reference_wave = read(options.run / "settling_ref.dat")
    targets = references(reference_wave, options.vdd)
    time = wave.real("time")
    held = wave.real("v(v)")

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), dpi=110)
    for axis, step, until, target, name in zip(axes, STEPS, STEPS[1:] + [float("inf")], targets,
                                              ["rising", "falling"]):
        start, end = first_window(wave, options.vdd, step)
        before, final, periodic = step_response(wave, options.vdd, step, until)
        percent, _ = settle_percent(before, final, target)
        memory = 100 * abs(final - periodic) / abs(target - before)
        band = BAND * abs(target - before)
        print(f"{name} step: V from {1e3 * before:.2f} to {1e3 * final:.2f} mV at the window's end, "
              f"long window {1e3 * target:.2f} mV ({percent:.3f} %), "
              f"periodic output {1e3 * periodic:.2f} mV ({memory:.3f} %)")

        # the window and 100 ns either side, in mV from the reference
        shown = (time >= start - 100e-9) & (time <= end + 100e-9)
        window_time = (time[shown] - start) * 1e9
        axis.plot(window_time, (held[shown] - target) * 1e3, color="black", linewidth=0.9, label="V")
        axis.axhspan(-band * 1e3, band * 1e3, color="tab:green", alpha=0.25, label="0.4 % of the step")
        axis.axhline((periodic - target) * 1e3, color="tab:blue", linewidth=0.7, linestyle="--",
                     label="periodic output")
        axis.axvline(0, color="0.5", linewidth=0.5)
        axis.axvline((end - start) * 1e9, color="tab:red", linewidth=0.7, label="PS falls")
        axis.set_ylim(-12 * band * 1e3, 12 * band * 1e3)
        axis.set_title(f"{name} step, {max(percent, memory):.3f} % at the window's end", fontsize=9)
        axis.set_xlabel("time from PS rise (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V - long-window reference (mV)")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle("hdc held node in the first sample window after a full-scale step, tt, extracted hdc",
                    fontsize=9)
    figure.tight_layout()
    save(figure, options.png)


if __name__ == "__main__":
    run(main, __file__)
