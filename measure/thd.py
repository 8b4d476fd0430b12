# ------------------------------------------------------------------
# thd.py   distortion and gain step from 128 samples
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, gain_code, report, run, run_file, supply
from measure.held import held_samples
from measure.spectrum import gain_ratio, largest_bin, thd_db
from measure.waveform import read

SAMPLES     = 128
FUNDAMENTAL = 2
STEP_DB     = 6.0


def main(argv=None):
    parser = Parser(prog="measure.thd")
    parser.add_argument("--after", type=float, default=20e-6, help="start time in s")
    options = parser.parse_args(argv)

    code = gain_code()
    wave = read(run_file("thd.dat"))
    held = held_samples(wave, supply(), options.after, SAMPLES)

    # coherence
    found = largest_bin(held.outputs)
    if found != FUNDAMENTAL:
        raise MeasureError(f"output tone is in bin {found}, not bin {FUNDAMENTAL} (not coherent)")

    # sign of the gain
    ratio = gain_ratio(held.inputs, held.outputs, FUNDAMENTAL)
    phase = np.degrees(np.angle(ratio))
    if abs(phase) < 90:
        raise MeasureError(f"output is in phase with the input ({phase:.1f} deg), the stage must invert")

    # nominal steps are exactly 6 dB, not 20 log10(2)
    gain_db = 20 * np.log10(abs(ratio))
    report("thd_db", thd_db(held.outputs, FUNDAMENTAL))
    report("gain_err_db", abs(gain_db - STEP_DB * code))


if __name__ == "__main__":
    run(main)
