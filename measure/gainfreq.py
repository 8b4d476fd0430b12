# ------------------------------------------------------------------
# gainfreq.py   gain and phase at one tone from held samples
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, gain_code, report, run, run_file, supply, tone_frequency
from measure.held import held_samples
from measure.waveform import read

AMPLITUDE = 0.2


def offset(held, start):
    before = held.outputs[held.times < start]
    if len(before) < 2:
        raise MeasureError(f"{len(before)} held samples before the tone starts at {start:g} s, need 2")
    return before.mean()


# The source is amplitude * sin(2 pi f (t - start)). The response at each
# held sample is fitted as p sin + q cos of the source's own angle at that
# sample's time, so the phase includes the delay from input to VALID fall.
def response(times, outputs, level, frequency, start, amplitude):
    angles = 2 * np.pi * frequency * (times - start)
    basis = np.column_stack([np.sin(angles), np.cos(angles)])
    if np.linalg.cond(basis) > 1e3:
        raise MeasureError(f"held samples cannot separate sine and cosine at {frequency:g} Hz")
    (p, q), *_ = np.linalg.lstsq(basis, outputs - level, rcond=None)
    residual = outputs - level - basis @ np.array([p, q])
    return complex(p, q) / amplitude, np.sqrt(np.mean(residual**2)) / amplitude


def main(argv=None):
    parser = Parser(prog="measure.gainfreq")
    parser.add_argument("--start", type=float, default=18e-6, help="tone start in s")
    parser.add_argument("--after", type=float, default=20e-6, help="first fitted sample in s")
    parser.add_argument("--count", type=int, default=24, help="held samples fitted")
    options = parser.parse_args(argv)

    code = gain_code()
    frequency = tone_frequency(5e5)
    wave = read(run_file("gainfreq.dat"))
    vdd = supply()

    # offset before the tone, then the fit
    before = held_samples(wave, vdd, options.start - 4e-6, 4)
    level = offset(before, options.start)
    held = held_samples(wave, vdd, options.after, options.count)
    gain, residual = response(held.times, held.outputs, level, frequency, options.start,
                              AMPLITUDE / 2**code)

    report("gain_db", 20 * np.log10(abs(gain)))
    report("gain_err_db", 20 * np.log10(abs(gain)) - 6.0 * code)
    report("phase_deg", np.degrees(np.angle(gain)) % 360 - 360)
    report("offset_mv", 1e3 * level)
    report("residual_pct", 100 * residual)


if __name__ == "__main__":
    run(main)
