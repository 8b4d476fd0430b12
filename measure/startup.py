# ------------------------------------------------------------------
# startup.py   time from supply ramp to settled held samples
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, report, run, run_file, supply
from measure.held import held_samples
from measure.waveform import crossings, read

# ------------------------------------------------------------------
# File contract
# ------------------------------------------------------------------
# startup.dat holds time, v(vin), v(vcm), v(vout), v(ps) and v(valid) of a
# run at gain code 0 with a DC input, starting from a supply ramp. A sample
# is ready when it lies within the tolerance of the final value and within
# the wider accuracy of the ideal output -G times its own input; the stage is
# ready from the first sample after which every sample is ready. The accuracy
# check keeps a stage that settles to a wrong but steady level from passing,
# while the gain error itself is judged by the gain rows.
GAIN          = 1
FULL_SCALE    = 0.2
FINAL_SAMPLES = 4
LATER_SAMPLES = 8


def conversions_after(wave, vdd, after):
    times = crossings(wave.real("time"), wave.real("v(valid)"), vdd / 2, "falling")
    count = int(np.sum(times > after))
    if count == 0:
        raise MeasureError(f"{wave.path}: no falling edge of v(valid) after {after:g} s")
    return held_samples(wave, vdd, after, count)


def ready_index(inputs, outputs, tolerance, accuracy=None):
    accuracy = tolerance if accuracy is None else accuracy
    if len(outputs) < FINAL_SAMPLES:
        raise MeasureError(f"{len(outputs)} held samples, need {FINAL_SAMPLES} for the final value")
    final = np.mean(outputs[-FINAL_SAMPLES:])
    ready = (np.abs(outputs - final) <= tolerance) & (np.abs(outputs + GAIN * inputs) <= accuracy)

    # first sample of the ready tail
    failing = np.flatnonzero(~ready)
    index = failing[-1] + 1 if len(failing) else 0
    if index == len(outputs):
        error = 1e3 * (outputs[-1] + GAIN * inputs[-1])
        raise MeasureError(
            f"never ready: last held sample is {error:.3g} mV from -G x input, "
            f"tolerance {1e3 * tolerance:.3g} mV, accuracy {1e3 * accuracy:.3g} mV")
    later = len(outputs) - index - 1
    if later < LATER_SAMPLES:
        raise MeasureError(
            f"ready only {later} held samples before the end, need {LATER_SAMPLES} to confirm")
    return index


def main(argv=None):
    parser = Parser(prog="measure.startup")
    parser.add_argument("--ramp-end", type=float, default=10e-6, help="end of the supply ramp in s")
    parser.add_argument("--tolerance", type=float, default=0.01,
                        help="distance from the final value, fraction of the 200 mV full scale")
    parser.add_argument("--accuracy", type=float, default=0.05,
                        help="distance from -G x input, fraction of the 200 mV full scale")
    options = parser.parse_args(argv)
    if not (options.tolerance > 0 and options.accuracy > 0):
        raise MeasureError("tolerance and accuracy must be positive")

    wave = read(run_file("startup.dat"))
    held = conversions_after(wave, supply(), options.ramp_end)
    index = ready_index(held.inputs, held.outputs, options.tolerance * FULL_SCALE,
                        options.accuracy * FULL_SCALE)
    report("t_ready_us", 1e6 * (held.times[index] - options.ramp_end))


if __name__ == "__main__":
    run(main)
