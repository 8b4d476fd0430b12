# ------------------------------------------------------------------
# spectrum.py   coherent FFT of held samples
# ------------------------------------------------------------------
import math

import numpy as np

from measure.command import MeasureError


def phasors(samples):
    samples = np.asarray(samples, dtype=float)
    return np.fft.rfft(samples - samples.mean()) / len(samples)


def amplitudes(samples):
    amplitude = 2 * np.abs(phasors(samples))
    if len(samples) % 2 == 0:
        amplitude[-1] /= 2
    return amplitude


def largest_bin(samples):
    return 1 + int(np.argmax(amplitudes(samples)[1:]))


def harmonic_bins(fundamental, count):
    # Harmonic h of a coherent tone in bin m lands in bin h m modulo the
    # sample count, folded about Nyquist. The folded bins are exactly the
    # multiples of gcd(m, count), so every one of them but DC and the
    # fundamental is read once, whichever harmonic aliased into it.
    step = math.gcd(fundamental, count)
    return [index for index in range(step, count // 2 + 1, step) if index != fundamental]


def thd_db(samples, fundamental):
    amplitude = amplitudes(samples)
    harmonics = amplitude[harmonic_bins(fundamental, len(samples))]
    return 10 * np.log10(np.sum(harmonics**2) / amplitude[fundamental] ** 2)


def gain_ratio(inputs, outputs, fundamental):
    source = phasors(inputs)[fundamental]
    if abs(source) == 0:
        raise MeasureError(f"input has no component in bin {fundamental}")
    return phasors(outputs)[fundamental] / source
