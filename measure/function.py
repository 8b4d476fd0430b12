# ------------------------------------------------------------------
# function.py   held samples against the ideal gain
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, gain_code, report, run, run_file, supply
from measure.held import held_samples
from measure.waveform import read


def rms(values):
    return np.sqrt(np.mean(np.square(values)))


def error_percent(inputs, outputs, gain):
    ideal = -gain * inputs
    if rms(ideal) == 0:
        raise MeasureError("input samples are all at VCM, no signal to compare")
    return 100 * rms(outputs - ideal) / rms(ideal)


def main(argv=None):
    parser = Parser(prog="measure.function")
    parser.add_argument("--after", type=float, default=16e-6, help="start time in s")
    parser.add_argument("--count", type=int, default=8, help="held samples to use")
    options = parser.parse_args(argv)

    gain = 2 ** gain_code()
    wave = read(run_file("function.dat"))
    held = held_samples(wave, supply(), options.after, options.count)
    report("err_pct", error_percent(held.inputs, held.outputs, gain))


if __name__ == "__main__":
    run(main)
