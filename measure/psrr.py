# ------------------------------------------------------------------
# psrr.py   supply rejection from held samples
# ------------------------------------------------------------------
import numpy as np

from measure.command import (MeasureError, Parser, gain_code, report, run, run_file, supply,
                             tone_frequency)
from measure.held import held_samples
from measure.spectrum import largest_bin, phasors
from measure.waveform import crossings, read, sample

SAMPLE_RATE = 1e6


def whole_periods(available, frequency):
    per_period = SAMPLE_RATE / frequency
    if abs(per_period - round(per_period)) > 1e-6:
        raise MeasureError(f"{frequency:g} Hz is not a whole number of samples per period at 1 MS/s")
    periods = available // round(per_period)
    if periods < 1:
        raise MeasureError(f"{available} held samples hold no whole period of {frequency:g} Hz")
    return periods, periods * round(per_period)


def rejection(supply_samples, output_samples, periods):
    found = largest_bin(supply_samples)
    if found != periods:
        raise MeasureError(f"supply tone is in bin {found}, not bin {periods} (not coherent)")
    tone = abs(phasors(supply_samples)[periods])
    leak = abs(phasors(output_samples)[periods])
    if leak == 0:
        raise MeasureError("output holds none of the supply tone")
    return 20 * np.log10(tone / leak), 2 * leak


def main(argv=None):
    parser = Parser(prog="measure.psrr")
    parser.add_argument("--after", type=float, default=20e-6, help="start time in s")
    options = parser.parse_args(argv)

    code = gain_code()
    frequency = tone_frequency(SAMPLE_RATE / 2)
    vdd = supply()
    wave = read(run_file("psrr.dat"))

    # whole tone periods of held samples
    time = wave.real("time")
    conversions = crossings(time, wave.real("v(valid)"), vdd / 2, "falling")
    periods, count = whole_periods(int(np.sum(conversions > options.after)), frequency)
    held = held_samples(wave, vdd, options.after, count)
    rail = sample(time, wave.real("v(vdd)"), held.times)
    vout = held.outputs + sample(time, wave.real("v(vcm)"), held.times)

    # VOUT against VCM, then against VSS
    psrr_db, output_tone = rejection(rail, held.outputs, periods)
    psrr_vss_db, _ = rejection(rail, vout, periods)
    report("psrr_db", psrr_db)
    report("psrr_in_db", psrr_db + 20 * np.log10(2**code))
    report("psrr_vss_db", psrr_vss_db)
    report("out_tone_uv", 1e6 * output_tone)
    report("periods", periods)


if __name__ == "__main__":
    run(main)
