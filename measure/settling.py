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
# times given by --steps. settling_ref.dat holds the same columns of a run in
# which v(ps) stays high for two windows of 2 us or more, the first settling
# on the level after the first step and the second on the level after the
# second step. V at the end of each long window is that step's reference.
# A long window may come out 1 % short of 2 us at the threshold crossings.
# Steps under 1 mV are refused, because their error would be mostly noise.
REFERENCE_WINDOW = 1.98e-6
SMALLEST_STEP    = 1e-3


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


def step_response(wave, vdd, step):
    for start, end in windows(wave, vdd):
        if start <= step <= end:
            raise MeasureError(f"{wave.path}: step at {step:g} s falls inside a sample window")
        if start > step:
            before, final = sample(wave.real("time"), wave.real("v(v)"), [start, end])
            return before, final
    raise MeasureError(f"{wave.path}: no complete sample window after the step at {step:g} s")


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

    errors = {}
    for step, reference in zip(options.steps, targets):
        before, final = step_response(wave, vdd, step)
        percent, sign = settle_percent(before, final, reference)
        errors[sign] = percent
    if set(errors) != {1, -1}:
        raise MeasureError("both steps move V the same way, need one rising and one falling")

    report("settle_pct", max(errors.values()))
    report("settle_pos_pct", errors[1])
    report("settle_neg_pct", errors[-1])


if __name__ == "__main__":
    run(main)
