# ------------------------------------------------------------------
# model_records.py   THD, frequency response and SNDR of the model
# ------------------------------------------------------------------
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parent.parent
RATE     = 1e6
CODES    = (0, 1, 2, 3)
SAMPLE   = re.compile(r"^sample (\d+) (\S+) (\S+)$")
PARAM    = re.compile(r"^\.(\w+)\(([^)]*)\),?$")


class RecordError(Exception):
    pass


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------
def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if match := PARAM.match(line.strip()):
            params[match[1]] = float(match[2])
    for name in ("VCM", "VOUT_MAX", "VOUT_MIN", "NOISE_ON"):
        if name not in params:
            raise RecordError(f"{path} has no {name}")
    return params


def build(params_text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model_params.svh").write_text(params_text)
    binary = folder / "tone.vvp"
    sources = [ROOT / "model" / "tb_tone.sv", ROOT / "model" / "baseband.sv", ROOT / "rtl" / "sequencer.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(binary), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RecordError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    return binary


def tone(binary, code, amplitude, frequency, samples):
    arguments = [f"+code={code}", f"+amp={amplitude:.9g}", f"+freq={frequency:.9g}", f"+samples={samples}"]
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    rows = [SAMPLE.match(line) for line in done.stdout.splitlines()]
    rows = [(float(row[2]), float(row[3])) for row in rows if row]
    if done.returncode != 0 or len(rows) != samples:
        raise RecordError(f"the model run gave {len(rows)} of {samples} samples (exit {done.returncode})")
    inputs, outputs = np.array(rows).T
    return inputs, outputs


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------
def thd_db(outputs, fundamental, harmonics=5):
    spectrum = np.abs(np.fft.rfft(outputs)) ** 2
    count = len(outputs)
    power = 0.0
    for order in range(2, harmonics + 1):
        folded = (order * fundamental) % count
        power += spectrum[min(folded, count - folded)]
    return 10 * math.log10(max(power, 1e-30) / spectrum[fundamental])


def sndr_db(outputs, fundamental):
    spectrum = np.abs(np.fft.rfft(outputs - np.mean(outputs))) ** 2
    rest = spectrum[1:].sum() - spectrum[fundamental]
    return 10 * math.log10(spectrum[fundamental] / rest)


def sine_fit(samples, frequency):
    phase = 2 * math.pi * frequency / RATE * np.arange(len(samples))
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (a, b, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(a, -b)


# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------
def thd_record(binary, params):
    swing = 2 * min(params["VOUT_MAX"] - params["VCM"], params["VCM"] - params["VOUT_MIN"])
    lines = [f"Output swing limit {swing * 1e3:.0f} mVpp about VCM: A3's output limits in the i-to-v run",
             "(VOUT_MAX and VOUT_MIN). The current limits of the SM units are not in the model.",
             "15.625 kHz, 128 coherent samples after 24; THD of harmonics 2 to 5. The model's one device",
             "nonlinearity is the even-order error that A1 leaves at S1 as the sample window closes",
             f"(CURVE_A1_CODE0 = {params.get('CURVE_A1_CODE0', 0.0):.3g} /V, "
             f"CURVE_A1_CODE3 = {params.get('CURVE_A1_CODE3', 0.0):.3g} /V), so below the swing limit",
             "THD is its second harmonic alone. The transistor chain's THD at 400 mVpp is in the",
             "characteristics table of the datasheet, and design note 64 compares the two.",
             "", f"{'code':>4}  {'out mVpp':>8}  {'THD dB':>8}"]
    levels = [0.05, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.4, 2.8, 3.2]
    for code in CODES:
        for level in levels:
            inputs, outputs = tone(binary, code, level / 2 / 2 ** code, 15625.0, 128)
            lines.append(f"{code:>4}  {level * 1e3:>8.0f}  {thd_db(outputs, 2):>8.1f}")
            if level > swing:
                break
    return lines


def bode_record(binary, params):
    lines = ["Input at each gain code for 200 mVpp out; gain of the held samples against 2^code, phase",
             "of the held samples against the input as the sample window closes (inverting: 180 deg).",
             "", f"{'code':>4}  {'f kHz':>6}  {'gain dB':>8}  {'err dB':>7}  {'phase deg':>9}"]
    for code in CODES:
        for frequency in (1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3, 300e3, 400e3):
            count = max(128, int(round(4 * RATE / frequency)))
            inputs, outputs = tone(binary, code, 0.1 / 2 ** code, frequency, count)
            ratio = sine_fit(outputs, frequency) / sine_fit(inputs, frequency)
            gain = 20 * math.log10(abs(ratio))
            lines.append(f"{code:>4}  {frequency / 1e3:>6.0f}  {gain:>8.3f}  {gain - 20 * math.log10(2 ** code):>7.3f}"
                         f"  {math.degrees(np.angle(ratio)) % 360:>9.2f}")
    return lines


def sndr_record(binary, params):
    lines = ["kT/C noise of Ch, CAZ1 and CAZ2 on (NOISE_ON = 1, SEED = 1); 400 mVpp out at 15.625 kHz,",
             "1024 coherent samples after 24; SNDR over every other bin but DC.",
             "", f"{'code':>4}  {'SNDR dB':>8}"]
    for code in CODES:
        inputs, outputs = tone(binary, code, 0.2 / 2 ** code, 15625.0, 1024)
        lines.append(f"{code:>4}  {sndr_db(outputs, 16):>8.1f}")
    return lines


RECORDS = {"model-thd": thd_record, "model-bode": bode_record, "model-sndr": sndr_record}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_records.py")
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("params", type=Path, help="model_params.svh of a model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)

    try:
        params = read_params(options.params)
        text = options.params.read_text()
        if options.record == "model-sndr":
            text = re.sub(r"(?m)^\.NOISE_ON\([^)]*\)", ".NOISE_ON(1)", text)
        binary = build(text, ROOT / "build" / "records" / options.record)
        body = RECORDS[options.record](binary, params)
    except RecordError as error:
        print(f"model_records.py: {error}", file=sys.stderr)
        return 1

    header = [f"# Generated by 'make {options.record}' at commit {options.commit}: the real-number model in Icarus,",
              f"# parameters from the model bench at {options.corner} ({options.params})", ""]
    options.out.write_text("\n".join(header + body) + "\n")
    print(options.out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
