# ------------------------------------------------------------------
# recovery.py   held output after a gain change or an overload
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, report, run, run_file, supply
from measure.waveform import crossings, read, sample

# ------------------------------------------------------------------
# File contract
# ------------------------------------------------------------------
# NAME.dat holds time, v(vcm), v(vout), v(ps) and v(valid). The held output
# is read at each falling edge of v(valid). The events given on the command
# line split the record into segments; a segment's settled value is the mean
# of its last SETTLED conversions, so the stage's own gain and offset errors
# cancel. Every segment must hold at least SETTLED + 1 conversions.
#
# A gain change is placed by the read time of each conversion. An overload
# is placed by the sampling instant, the fall of v(ps) before each read, so
# the count starts at the first conversion sampled after the burst.
FULL_SCALE = 0.2
SETTLED    = 2


def conversions(wave, vdd, after):
    time = wave.real("time")
    edges = crossings(time, wave.real("v(valid)"), vdd / 2, "falling")
    edges = edges[edges > after]
    if len(edges) == 0:
        raise MeasureError(f"{wave.path}: no falling edge of v(valid) after {after:g} s")
    return edges, sample(time, wave.real("v(vout)") - wave.real("v(vcm)"), edges)


# the last fall of v(ps) before each read; every read needs one of its own
def sampling_instants(wave, vdd, reads):
    falls = crossings(wave.real("time"), wave.real("v(ps)"), vdd / 2, "falling")
    index = np.searchsorted(falls, reads) - 1
    if np.any(index < 0):
        first = reads[np.flatnonzero(index < 0)[0]]
        raise MeasureError(f"{wave.path}: no fall of v(ps) before the read at {first:g} s")
    if np.any(np.diff(index) == 0):
        second = reads[1:][np.flatnonzero(np.diff(index) == 0)[0]]
        raise MeasureError(f"{wave.path}: the read at {second:g} s has no sample window of its own")
    return falls[index]


def segments(times, events):
    events = np.asarray(events, dtype=float)
    if len(events) == 0 or np.any(np.diff(events) <= 0):
        raise MeasureError("events must be one or more increasing times")
    if events[0] <= times[0]:
        raise MeasureError(f"first event at {events[0]:g} s is not after the first conversion")
    bounds = np.concatenate([[-np.inf], events, [np.inf]])
    parts = [np.flatnonzero((times > low) & (times < high)) for low, high in zip(bounds, bounds[1:])]
    for number, part in enumerate(parts):
        if len(part) <= SETTLED:
            raise MeasureError(f"segment {number} holds {len(part)} conversions, "
                               f"need {SETTLED + 1}")
    return parts


def settled(outputs, part):
    return np.mean(outputs[part[-SETTLED:]])


# conversions of a segment until every later one lies within the tolerance
# of the segment's settled value
def latency(values, final, tolerance):
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


# After a gain change each conversion must be either the old settled value
# or the new one; the figure is its distance to the nearer of the two.
def gain_change(outputs, parts, tolerance):
    worst_error, worst_latency = 0.0, 0
    for before, after in zip(parts, parts[1:]):
        old, new = settled(outputs, before), settled(outputs, after)
        if abs(new - old) <= 2 * tolerance:
            raise MeasureError(f"the settled output moves only {abs(new - old) * 1e3:.3g} mV "
                               "at a gain change")
        values = outputs[after]
        nearer = np.minimum(np.abs(values - old), np.abs(values - new))
        worst_error = max(worst_error, float(np.max(nearer)))
        worst_latency = max(worst_latency, latency(values, new, tolerance))
    return worst_error, worst_latency


# After an overload only the way back counts: conversions from the first one
# sampled after each burst until the output stays within the tolerance of
# its final value. The settled value must come from conversions well after
# that, or the count would be cut short by the end of the record.
def overload(outputs, parts, tolerance):
    worst = 0
    for part in parts[2::2]:
        count = latency(outputs[part], settled(outputs, part), tolerance)
        if count > len(part) - 2 * SETTLED:
            raise MeasureError(f"the output is still {count} conversions out after a burst, "
                               f"{len(part)} conversions follow it")
        worst = max(worst, count)
    return worst


def main(argv=None):
    parser = Parser(prog="measure.recovery")
    parser.add_argument("mode", choices=("gainstep", "overload"))
    parser.add_argument("--events", type=float, nargs="+", required=True,
                        help="gain changes, or burst starts and ends, in s")
    parser.add_argument("--after", type=float, default=6e-6, help="first conversion read, in s")
    parser.add_argument("--tolerance", type=float, default=0.4, help="% of full scale")
    options = parser.parse_args(argv)

    tolerance = options.tolerance / 100 * FULL_SCALE
    wave = read(run_file(f"{options.mode}.dat"))
    vdd = supply()
    reads, outputs = conversions(wave, vdd, options.after)

    if options.mode == "gainstep":
        parts = segments(reads, options.events)
        error, conversions_late = gain_change(outputs, parts, tolerance)
        report("change_err_pct", 100 * error / FULL_SCALE)
        report("latency_conversions", conversions_late)
    else:
        if len(options.events) % 2:
            raise MeasureError("overload events come in pairs of burst start and end")
        parts = segments(sampling_instants(wave, vdd, reads), options.events)
        report("recovery_conversions", overload(outputs, parts, tolerance))


if __name__ == "__main__":
    run(main)
