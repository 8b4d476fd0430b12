# ------------------------------------------------------------------
# thd.py   distortion and gain step from 128 samples
# ------------------------------------------------------------------
import os

import numpy as np

from measure.command import MeasureError, Parser, gain_code, report, run, run_file, supply, tone_frequency
from measure.held import held_samples
from measure.spectrum import gain_ratio, largest_bin, thd_db
from measure.waveform import read

SAMPLES     = 128
RATE        = 1e6        # samples a second
TONE        = 15.625e3   # Hz, the row's tone, 2 cycles in 128 samples
STEP_DB     = 6.0


def tone_bin():
    tone = tone_frequency(RATE / 2) if os.environ.get("SIGNOFF_FTONE", "").strip() else TONE
    cycles = tone * SAMPLES / RATE
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"a {tone:g} Hz tone makes {cycles:.4f} cycles in {SAMPLES} samples "
                           "(not coherent)")
    return round(cycles)


def main(argv=None):
    parser = Parser(prog="measure.thd")
    parser.add_argument("--after", type=float, default=20e-6, help="start time in s")
    options = parser.parse_args(argv)

    code = gain_code()
    fundamental = tone_bin()
    wave = read(run_file("thd.dat"))
    held = held_samples(wave, supply(), options.after, SAMPLES)

    # coherence
    found = largest_bin(held.outputs)
    if found != fundamental:
        raise MeasureError(f"output tone is in bin {found}, not bin {fundamental} (not coherent)")

    # sign of the gain
    ratio = gain_ratio(held.inputs, held.outputs, fundamental)
    phase = np.degrees(np.angle(ratio))
    if abs(phase) < 90:
        raise MeasureError(f"output is in phase with the input ({phase:.1f} deg), the stage must invert")

    # nominal steps are exactly 6 dB, not 20 log10(2)
    gain_db = 20 * np.log10(abs(ratio))
    report("thd_db", thd_db(held.outputs, fundamental))
    report("gain_err_db", abs(gain_db - STEP_DB * code))


if __name__ == "__main__":
    run(main)
