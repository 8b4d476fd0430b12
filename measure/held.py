# ------------------------------------------------------------------
# held.py   held output samples and their inputs
# ------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from measure.command import MeasureError
from measure.waveform import crossings, sample


@dataclass
class HeldSamples:
    times: np.ndarray
    inputs: np.ndarray
    outputs: np.ndarray


def held_samples(wave, vdd, after, count):
    time = wave.real("time")
    vin = wave.real("v(vin)")
    vcm = wave.real("v(vcm)")
    vout = wave.real("v(vout)")
    sample_ends = crossings(time, wave.real("v(ps)"), vdd / 2, "falling")
    conversions = crossings(time, wave.real("v(valid)"), vdd / 2, "falling")

    # first count conversions after the start
    if count < 1:
        raise MeasureError(f"sample count must be at least 1, got {count}")
    chosen = np.flatnonzero(conversions > after)[:count]
    if len(chosen) < count:
        raise MeasureError(
            f"{wave.path}: {len(chosen)} falling edges of v(valid) after {after:g} s, need {count}")

    # each held sample takes its input at the latest PS fall before it
    ends = []
    for index in chosen:
        earlier = sample_ends[sample_ends < conversions[index]]
        previous = conversions[index - 1] if index > 0 else -np.inf
        if len(earlier) == 0 or earlier[-1] <= previous:
            raise MeasureError(
                f"{wave.path}: no falling edge of v(ps) in the period before "
                f"the v(valid) fall at {conversions[index]:g} s")
        ends.append(earlier[-1])

    times = conversions[chosen]
    inputs = sample(time, vin - vcm, ends)
    outputs = sample(time, vout - vcm, times)
    return HeldSamples(times, inputs, outputs)
