# ------------------------------------------------------------------
# vtoi_offset.py   converter offset from its output current
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, report, run, run_file, supply
from measure.waveform import crossings, read

# ------------------------------------------------------------------
# File contract
# ------------------------------------------------------------------
# vtoi_offset.dat holds time, v(vsrc), v(vcm), v(ps) and i(vmeas), the
# converter's output current into S2. The source sits at VCM until the
# step and a few mV above it after. Each sample window is read over its
# last part, before v(ps) falls; the windows before the step give the
# offset current, those at the end the slope, and the offset is the
# source voltage, referred to VCM, that the current says is there.
MIN_STEP = 0.2e-3


def window_means(time, values, ends, width, guard):
    means = []
    for end in ends:
        inside = (time >= end - width) & (time <= end - guard)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"fewer than two points in the window ending at {end:g} s")
        means.append(np.mean(values[inside]))
    return np.array(means)


def level(time, source, current, ends, count, tolerance, name):
    if len(ends) < count:
        raise MeasureError(f"{len(ends)} sample windows {name}, need {count}")
    ends = ends[-count:]
    currents = window_means(time, current, ends, *WINDOW)
    if np.ptp(currents) > tolerance:
        raise MeasureError(
            f"output current {name} not settled: spread {np.ptp(currents) * 1e9:.3g} nA "
            f"over {count} windows, tolerance {tolerance * 1e9:.3g} nA")
    return np.mean(window_means(time, source, ends, *WINDOW)), np.mean(currents)


def offset(time, source, current, ends, step_at, after, count, tolerance):
    before = ends[(ends > after) & (ends < step_at)]
    later = ends[ends > step_at]
    source0, current0 = level(time, source, current, before, count, tolerance, "before the step")
    source1, current1 = level(time, source, current, later, count, tolerance, "after the step")

    step = source1 - source0
    if abs(step) < MIN_STEP:
        raise MeasureError(f"source step is {step * 1e3:.3g} mV, need at least {MIN_STEP * 1e3:g} mV")
    slope = (current1 - current0) / step
    if slope == 0:
        raise MeasureError("output current does not move with the source")
    return current0 / slope - source0, slope, current0


WINDOW = (100e-9, 5e-9)


def main(argv=None):
    parser = Parser(prog="measure.vtoi_offset")
    parser.add_argument("--step-at", type=float, default=22e-6, help="source step time in s")
    parser.add_argument("--after", type=float, default=4e-6, help="start time in s")
    parser.add_argument("--count", type=int, default=4, help="windows averaged at each level")
    parser.add_argument("--tolerance", type=float, default=2e-9,
                        help="largest spread of the window currents at one level, in A")
    options = parser.parse_args(argv)
    if options.count < 1 or not options.tolerance > 0:
        raise MeasureError("count must be at least 1 and tolerance positive")

    wave = read(run_file("vtoi_offset.dat"))
    time = wave.real("time")
    source = wave.real("v(vsrc)") - wave.real("v(vcm)")
    current = wave.real("i(vmeas)")
    ends = crossings(time, wave.real("v(ps)"), supply() / 2, "falling")

    vos, slope, current0 = offset(time, source, current, ends, options.step_at, options.after,
                                  options.count, options.tolerance)
    report("vos_in_mv", vos * 1e3)
    report("gm_us", abs(slope) * 1e6)
    report("iout_na", current0 * 1e9)


if __name__ == "__main__":
    run(main)
