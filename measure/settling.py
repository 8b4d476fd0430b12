# ------------------------------------------------------------------
# settling.py   half-delay cell settling in one window
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, report, run, run_file, supply
from measure.waveform import crossings, read, sample

# ------------------------------------------------------------------
# File contract
# ------------------------------------------------------------------
# settling.dat holds time, v(v) and v(ps) of a run with two input steps, one
# rising and one falling, each placed in a hold phase (v(ps) low) at the
# times given by --steps, and at least eight sample windows after each step
# before the next one. settling_ref.dat holds the same columns of a run in
# which v(ps) stays high for two windows of 2 us or more, the first settling
# on the level after the first step and the second on the level after the
# second step. V at the end of each long window is that step's reference.
# A long window may come out 1 % short of 2 us at the threshold crossings.
# Steps under 1 mV are refused, because their error would be mostly noise.
REFERENCE_WINDOW = 1.98e-6
SMALLEST_STEP    = 1e-3

# The settled periodic output is the mean of V at the end of windows 4 to 8
# after a step (the first window after the step is window 1). The auto-zero
# between windows keeps part of the last held value, which the long window
# of the reference run cannot show, because its auto-zero idles too.
PERIODIC_FIRST = 4
PERIODIC_LAST  = 8


def windows(wave, vdd):
    time = wave.real("time")
    ps = wave.real("v(ps)")
    opens = crossings(time, ps, vdd / 2, "rising")
    if ps[0] > vdd / 2:
        opens = np.concatenate([[time[0]], opens])
    closes = crossings(time, ps, vdd / 2, "falling")
    pairs = []
    for start in opens:
        later = closes[closes > start]
        if len(later):
            pairs.append((start, later[0]))
    return pairs


def references(wave, vdd):
    long = [(start, end) for start, end in windows(wave, vdd) if end - start >= REFERENCE_WINDOW]
    if len(long) != 2:
        raise MeasureError(f"{wave.path}: {len(long)} windows of v(ps) of 2 us or more, need 2")
    ends = [end for start, end in long]
    return sample(wave.real("time"), wave.real("v(v)"), ends)


def step_response(wave, vdd, step, until=np.inf):
    """V before the first window after the step, at its end, and the settled periodic output."""
    following = []
    for start, end in windows(wave, vdd):
        if start <= step <= end:
            raise MeasureError(f"{wave.path}: step at {step:g} s falls inside a sample window")
        if start > step and end < until:
            following.append((start, end))
    if len(following) < PERIODIC_LAST:
        raise MeasureError(f"{wave.path}: {len(following)} complete sample windows after the step "
                           f"at {step:g} s, need {PERIODIC_LAST}")

    time, held = wave.real("time"), wave.real("v(v)")
    before, final = sample(time, held, following[0])
    ends = [end for start, end in following[PERIODIC_FIRST - 1:PERIODIC_LAST]]
    periodic = np.mean(sample(time, held, ends))
    return before, final, periodic


def settle_percent(before, final, reference):
    step = reference - before
    if abs(step) < SMALLEST_STEP:
        raise MeasureError(f"step of {1e3 * step:.3g} mV is too small to judge settling")
    return 100 * abs(final - reference) / abs(step), np.sign(step)


def main(argv=None):
    parser = Parser(prog="measure.settling")
    parser.add_argument("--steps", type=float, nargs=2, default=[10e-6, 20e-6],
                        metavar="TIME", help="times of the two input steps in s")
    options = parser.parse_args(argv)

    vdd = supply()
    wave = read(run_file("settling.dat"))
    targets = references(read(run_file("settling_ref.dat")), vdd)

    # each step against the long window and against the periodic output
    long_errors, periodic_errors = {}, {}
    limits = [*sorted(options.steps)[1:], np.inf]
    for step, until, reference in zip(sorted(options.steps), limits, targets):
        before, final, periodic = step_response(wave, vdd, step, until)
        percent, sign = settle_percent(before, final, reference)
        long_errors[sign] = percent
        periodic_errors[sign] = 100 * abs(final - periodic) / abs(reference - before)
    if set(long_errors) != {1, -1}:
        raise MeasureError("both steps move V the same way, need one rising and one falling")

    worst = {sign: max(long_errors[sign], periodic_errors[sign]) for sign in (1, -1)}
    report("settle_pct", max(worst.values()))
    report("settle_pos_pct", worst[1])
    report("settle_neg_pct", worst[-1])
    report("settle_long_pct", max(long_errors.values()))
    report("settle_periodic_pct", max(periodic_errors.values()))


if __name__ == "__main__":
    run(main)
