# ------------------------------------------------------------------
# gainfreq.py   gain and phase at one tone from held samples
# ------------------------------------------------------------------
import numpy as np

from measure.command import MeasureError, Parser, gain_code, report, run, run_file, supply, tone_frequency
from measure.held import held_samples
from measure.waveform import read, sample


def offset(held, start):
    before = held.outputs[held.times < start]
    if len(before) < 2:
        raise MeasureError(f"{len(before)} held samples before the tone starts at {start:g} s, need 2")
    return before.mean()


# The tone starts at phase zero at `start`. Each signal is fitted as
# p sin + q cos of the tone's angle at the held samples' times, with its
# level before the tone known, and returned as the phasor p + jq.
def phasor(times, values, level, frequency, start):
    angles = 2 * np.pi * frequency * (times - start)
    basis = np.column_stack([np.sin(angles), np.cos(angles)])
    if np.linalg.cond(basis) > 1e3:
        raise MeasureError(f"held samples cannot separate sine and cosine at {frequency:g} Hz")
    (p, q), *_ = np.linalg.lstsq(basis, values - level, rcond=None)
    residual = values - level - basis @ np.array([p, q])
    return complex(p, q), np.sqrt(np.mean(residual**2))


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

    # offset before the tone, then VIN and the output at each VALID fall
    before = held_samples(wave, vdd, options.start - 4e-6, 4)
    level = offset(before, options.start)
    held = held_samples(wave, vdd, options.after, options.count)
    time = wave.real("time")
    vin = wave.real("v(vin)") - wave.real("v(vcm)")
    source, _ = phasor(held.times, sample(time, vin, held.times), sample(time, vin, [options.start])[0],
                       frequency, options.start)
    if abs(source) == 0:
        raise MeasureError("VIN holds no tone")
    output, residual = phasor(held.times, held.outputs, level, frequency, options.start)
    gain = output / source

    report("gain_db", 20 * np.log10(abs(gain)))
    report("gain_err_db", 20 * np.log10(abs(gain)) - 6.0 * code)
    report("phase_deg", np.degrees(np.angle(gain)) % 360 - 360)
    report("offset_mv", 1e3 * level)
    report("residual_pct", 100 * residual / abs(output))


if __name__ == "__main__":
    run(main)
