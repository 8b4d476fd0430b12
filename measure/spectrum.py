# ------------------------------------------------------------------
# spectrum.py   coherent FFT of held samples
# ------------------------------------------------------------------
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


def thd_db(samples, fundamental):
    amplitude = amplitudes(samples)
    harmonics = amplitude[2 * fundamental::fundamental]
    return 10 * np.log10(np.sum(harmonics**2) / amplitude[fundamental] ** 2)


def gain_ratio(inputs, outputs, fundamental):
    source = phasors(inputs)[fundamental]
    if abs(source) == 0:
        raise MeasureError(f"input has no component in bin {fundamental}")
    return phasors(outputs)[fundamental] / source
