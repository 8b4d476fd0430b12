# ------------------------------------------------------------------
# margin.py   phase margin from AC loop gain
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, report, run, run_file
from measure.waveform import read


# The loop gain is the one complex vector in the file, any name.
def loop_gain(wave):
    names = wave.complex_names()
    if len(names) != 1:
        raise MeasureError(f"{wave.path}: need exactly one complex vector, found {len(names)}")
    frequency = wave.real("frequency")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{wave.path}: frequency must be positive and increasing")
    return frequency, wave.column(names[0])


def phase_margin(frequency, gain):
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, no unity crossing")
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # negative feedback has T positive at low frequency
    if abs(phase[0]) >= 90:
        raise MeasureError(f"T has phase {phase[0]:.1f} deg at the lowest frequency, expected near 0")

    # every downward unity crossing, interpolated in log frequency
    falls = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(falls) == 0:
        raise MeasureError(f"|T| never falls below 1 up to {frequency[-1]:.3g} Hz")
    margins = []
    for index in falls:
        span = slice(index, index + 2)
        log_frequency = np.log10(frequency[span])
        log_magnitude = np.log10(magnitude[span])
        crossing = np.interp(0, log_magnitude[::-1], log_frequency[::-1])
        lag = -np.interp(crossing, log_frequency, phase[span])
        margin = 180 - abs(lag)
        margins.append(180 - (180 - margin) % 360)
    return min(margins)


def main(argv=None):
    parser = Parser(prog="measure.margin")
    parser.add_argument("names", nargs="+", metavar="NAME", help="loop gain file NAME.dat")
    options = parser.parse_args(argv)

    margins = []
    for name in options.names:
        path = run_file(f"{name}.dat")
        frequency, gain = loop_gain(read(path))
        try:
            margins.append(phase_margin(frequency, gain))
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None

    for margin in margins:
        report("pm_deg", margin)


if __name__ == "__main__":
    run(main)
