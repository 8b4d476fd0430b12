# ------------------------------------------------------------------
# plot_held.py   held output of a THD run, with gain and THD
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.held import held_samples  # noqa: E402
from measure.spectrum import gain_ratio, thd_db  # noqa: E402
from measure.waveform import read  # noqa: E402


def main():
    parser = argparse.ArgumentParser(prog="plot_held.py")
    parser.add_argument("run", type=Path, help="run folder holding thd.dat")
    parser.add_argument("png", type=Path, help="picture to write")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--after", type=float, default=20e-6)
    parser.add_argument("--title", default="held output, schematic, tt")
    options = parser.parse_args()

    wave = read(options.run / "thd.dat")
    held = held_samples(wave, options.vdd, options.after, 128)
    gain = gain_ratio(held.inputs, held.outputs, 2)
    distortion = thd_db(held.outputs, 2)
    print(f"gain_db = {20 * np.log10(abs(gain)):.3f}")
    print(f"thd_db = {distortion:.2f}")

    # waveform and held samples
    time = wave.real("time")
    shown = time >= options.after
    vout = wave.real("v(vout)") - wave.real("v(vcm)")
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=110)
    axis.plot(time[shown] * 1e6, vout[shown] * 1e3, color="0.75", linewidth=0.6, label="VOUT - VCM")
    axis.plot(held.times * 1e6, held.outputs * 1e3, "o", markersize=2.5, label="held at VALID fall")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("mV")
    axis.set_title(f"{options.title}: gain {20 * np.log10(abs(gain)):.2f} dB, THD {distortion:.1f} dB")
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    options.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(options.png)


if __name__ == "__main__":
    main()
