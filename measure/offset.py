# ------------------------------------------------------------------
# offset.py   input-referred offset from held samples at 18 dB
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, report, run, run_file, supply
from measure.held import held_samples
from measure.waveform import read

NOMINAL_GAIN = 10 ** (18 / 20)


def converged_index(outputs, tolerance):
    steps = np.abs(np.diff(outputs))
    for index in range(len(steps)):
        if np.all(steps[index:] < tolerance):
            return index
    raise MeasureError(f"held output never settles to within {tolerance * 1e6:g} uV a period")


def input_offset(outputs, tolerance, average):
    start = converged_index(outputs, tolerance)
    settled = outputs[start:]
    if len(settled) < average:
        raise MeasureError(f"only {len(settled)} settled held samples, need {average}")
    return -np.mean(settled[-average:]) / NOMINAL_GAIN, start


def main(argv=None):
    parser = Parser(prog="measure.offset")
    parser.add_argument("--after", type=float, default=4e-6, help="start time in s")
    parser.add_argument("--count", type=int, default=16, help="held samples to read")
    parser.add_argument("--tolerance", type=float, default=20e-6, help="settled step in V")
    parser.add_argument("--average", type=int, default=4, help="settled samples averaged")
    parser.add_argument("--output", action="store_true",
                        help="report the output offset at any gain code (outoffset.dat)")
    options = parser.parse_args(argv)

    wave = read(run_file("outoffset.dat" if options.output else "offset.dat"))
    held = held_samples(wave, supply(), options.after, options.count)
    offset, start = input_offset(held.outputs, options.tolerance, options.average)

    # auto-zero converged after the first start periods
    if options.output:
        report("vos_out_mv", -offset * NOMINAL_GAIN * 1e3)
    else:
        report("vos_in_mv", offset * 1e3)
    report("vin_dc_mv", np.mean(held.inputs[start:]) * 1e3)
    report("converged_periods", start + 1)


if __name__ == "__main__":
    run(main)
