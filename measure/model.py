# ------------------------------------------------------------------
# model.py   model parameters, model gain and transistor gain
# ------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

from measure.command import MeasureError, environment, report, run, run_file, supply

ROOT     = Path(__file__).resolve().parent.parent
CODES    = (0, 1, 2, 3)
LEVELS   = (0.05, 0.025, 0.0125, 0.00625)
WINDOW   = 312.5

# order and format of model_params.svh
PARAMETERS = ("VCM", "VX", "RIN", "RF", "G_DIV", "G_HDC", "INV_A1_CODE0", "INV_A1_CODE3", "CURVE_A1_CODE0", "CURVE_A1_CODE3",
              "INV_A2", "INV_A3", "HOLD_GAIN",
              "TAU_HDC", "TAU_OUT", "VOS_A1", "VOS_A2", "VOS_OUT", "VOUT_MAX", "VOUT_MIN",
              "CH", "CAZ1", "CAZ2", "TEMP", "NOISE_ON", "SEED")

# Set, not measured: the capacitors as the cells state them, the held
# offsets of A1 and A2 after auto-zero (without mismatch the stage's
# output offset is a fraction of a millivolt, datasheet section 5), and
# a round i-to-v time constant, which the gain does not see because VOUT
# is read 375 ns after the window.
FIXED = {"CH": 1.0e-12, "CAZ1": 2.9e-12, "CAZ2": 2.1e-12, "VOS_A1": 0.0, "VOS_A2": 0.0,
         "TAU_OUT": 30.0}


# ------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------
def values(text, names, prefix):
    """The lines 'PREFIX_NAME = number' of a log, every name present and finite."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?m)^\s*{prefix}_{name}\s*=\s*(\S+)\s*$", text)
        if not hits:
            raise MeasureError(f"{prefix}_{name} is missing from the log")
        try:
            value = float(hits[-1])
        except ValueError:
            raise MeasureError(f"{prefix}_{name} is not a number: {hits[-1]!r}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{prefix}_{name} is not finite: {hits[-1]!r}")
        found[name] = value
    return found


SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                         r"no such vector|unable to open|undefined parameter|measure.*failed")


def spice_failures(text):
    return [line.strip() for line in text.splitlines() if SPICE_ERROR.search(line)]


# ------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------
def settling_tau(before, first, final, window=WINDOW):
    """Time constant in ns from the first window after a step and the settled value."""
    span = before - final
    if abs(span) < 1e-6:
        raise MeasureError(f"the step moved the held node by only {span:g} V")
    error = abs((first - final) / span)
    if not 0 < error < 1:
        raise MeasureError(f"the first window left {error:g} of the step, not between 0 and 1")
    return window / math.log(1 / error)


def ratio(numerator, denominator, name):
    if abs(denominator) < 1e-9:
        raise MeasureError(f"{name}: the step moved its reference by only {denominator:g} V")
    return numerator / denominator


def in_place(place, name, phase, code):
    """A node's move between the two input levels, against VX."""
    return ((place[f"{name}_{phase}b{code}"] - place[f"vx_{phase}b{code}"])
            - (place[f"{name}_{phase}a{code}"] - place[f"vx_{phase}a{code}"]))


def curvature(place, code):
    """S1's error against VX per V^2 of V1 (about VX), from the even part of full scale."""
    def about_vx(name, level):
        return place[f"{name}_s{level}{code}"] - place[f"vx_s{level}{code}"]

    spread = (about_vx("v1", "p") ** 2 + about_vx("v1", "m") ** 2) / 2 - about_vx("v1", "z") ** 2
    if spread < 1e-4:
        raise MeasureError(f"V1 moved by only {math.sqrt(max(spread, 0)):g} V at full scale, code {code}")
    return ((about_vx("s1", "p") + about_vx("s1", "m")) / 2 - about_vx("s1", "z")) / spread


def hdc_unit(place):
    """One M1 unit's conductance from its current at the two quarter-scale levels of code 0."""
    drop = (place["s2_sa0"] - place["o_sa0"]) - (place["s2_sb0"] - place["o_sb0"])
    return ratio(place["ihdc_sa0"] - place["ihdc_sb0"], drop, "M1") / 8


def parameters(dc, place, temp):
    """Model parameters from the DC runs of the blocks and the run of the path in place."""
    if not dc["g_code0"] > dc["g_code3"] > 0:
        raise MeasureError(f"divider conductance {dc['g_code0']:g} S at code 0 and {dc['g_code3']:g} S at code 3")

    # Rin from the ratio of its drop to the divider's at two codes, so the
    # DC sink's conductance at S1 drops out
    found = {"VCM": dc["vcm"], "VX": dc["vx"], "RF": dc["rf"], "G_DIV": dc["g_code3"], "G_HDC": hdc_unit(place),
             "RIN": (dc["rin_g0"] - dc["rin_g3"]) / (dc["g_code0"] - dc["g_code3"])}

    # Op-amps as they act in place, at the window's end and the VALID fall,
    # as 1/A: where S1 hardly moves (ss_hot_lv) its move can take either
    # sign, and 1/A then stays near zero where A would not.
    for code in (0, 3):
        found[f"INV_A1_CODE{code}"] = -ratio(in_place(place, "s1", "s", code), in_place(place, "v1", "s", code), f"A1 at code {code}")
    found["INV_A2"] = -sum(ratio(in_place(place, "s2", "s", code), in_place(place, "o", "s", code), "A2") for code in (0, 3)) / 2
    found["INV_A3"] = -sum(ratio(in_place(place, "s3", "r", code), in_place(place, "out", "r", code), "A3") for code in (0, 3)) / 2
    found["HOLD_GAIN"] = sum(ratio(in_place(place, "o", "r", code), in_place(place, "o", "s", code), "hold") for code in (0, 3)) / 2
    for code in (0, 3):
        found[f"CURVE_A1_CODE{code}"] = curvature(place, code)
    found["TAU_HDC"] = settling_tau(place["o_before"], place["o_first"], place["o_sb0"])

    found |= {"VOS_OUT": dc["vout0"] - dc["vcm"], "VOUT_MAX": dc["vout_max"], "VOUT_MIN": dc["vout_min"],
              "TEMP": temp, "NOISE_ON": 0, "SEED": 1}
    for name in ("RIN", "RF", "G_DIV", "G_HDC", "HOLD_GAIN"):
        if not found[name] > 0:
            raise MeasureError(f"{name} = {found[name]:g} must be positive")
    for name in ("INV_A1_CODE0", "INV_A1_CODE3", "INV_A2", "INV_A3"):
        if not abs(found[name]) < 0.05:
            raise MeasureError(f"{name} = {found[name]:g}: the op-amp gains less than 20 in place")
    for name in ("CURVE_A1_CODE0", "CURVE_A1_CODE3"):
        if not abs(found[name]) < 1.0:
            raise MeasureError(f"{name} = {found[name]:g} /V: S1 bends by more than V1 does")
    return FIXED | found


def params_svh(params):
    lines = ["// model_params.svh, generated by measure.model from the block runs at one corner"]
    for index, name in enumerate(PARAMETERS):
        value = params[name]
        text = str(int(value)) if name in ("NOISE_ON", "SEED") else f"{value:.9g}"
        if "." not in text and "e" not in text and name not in ("NOISE_ON", "SEED"):
            text += ".0"
        lines.append(f".{name}({text})" + ("," if index < len(PARAMETERS) - 1 else ""))
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------
# Gains
# ------------------------------------------------------------------
def gain(out_plus, out_minus, in_plus, in_minus):
    if in_plus == in_minus:
        raise MeasureError("the two input levels are equal")
    return (out_plus - out_minus) / (in_plus - in_minus)


def gain_error_db(model, transistor):
    """Worst absolute difference in dB between the model's and the transistors' gain of each code."""
    if sorted(model) != sorted(transistor) or not model:
        raise MeasureError(f"codes differ: model {sorted(model)}, transistors {sorted(transistor)}")
    worst = 0.0
    for code in model:
        if model[code] == 0 or transistor[code] == 0 or (model[code] > 0) != (transistor[code] > 0):
            raise MeasureError(f"code {code}: model gain {model[code]:g} and transistor gain {transistor[code]:g} differ in sign")
        worst = max(worst, abs(20 * math.log10(model[code] / transistor[code])))
    return worst


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------
def preamble(title, parents):
    lines = [f"* {title}", f'.include "{environment("SIGNOFF_HEADER")}"',
             f'.include "{environment("SIGNOFF_NETLIST")}"']
    lines += [f'.include "{ROOT / "cells" / name}.sp"' for name in parents]
    lines += ["", "* supply, bias and references",
              "vdd    vdd    0      {vdd}",
              "iibias vdd    ibias  10u",
              "ribias vdd    ibias  10meg",
              "xvx    vdd 0 vx vxdiv",
              "xbias  vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 biasmir",
              "xvcm   vdd 0 ib4 vcm vcmdiv", ""]
    return "\n".join(lines) + "\n"


DC_DECK = """
* divider at gain codes 3 and 0 with both ends at VX
xmocd3 vdd 0 ma3 mb3 0 0 0 mocd
vma3   ma3    vx     0
vmb3   mb3    vx     0
xmocd0 vdd 0 ma0 mb0 vdd vdd vdd mocd
vma0   ma0    vx     0
vmb0   mb0    vx     0

* v-to-i with A1 in auto-zero at gain codes 3 and 0, so V1 rests at VX
* and the divider carries the Rin current; outputs at VX
iibias2 vdd   ibias2 10u
ribias2 vdd   ibias2 10meg
xbias2 vdd 0 ibias2 ia ib ic id ie if biasmir
xvtoi3 vdd 0 vx vcm in3 s23 ib1 ib5 0 0 0 vdd 0 vtoi
vin3   in3    vcm    0
vs23   s23    vx     0
xvtoi0 vdd 0 vx vcm in0 s20 ia ie vdd vdd vdd vdd 0 vtoi
vin0   in0    vcm    0
vs20   s20    vx     0

* i-to-v with a current into S3
xitov  vdd 0 vx vcm s3 vout ib3 ib6 itov
iin    0      s3     0
cload  vout   0      2p

.control
set num_threads=1
op
let model_vx = v(vx)
let model_vcm = v(vcm)
let model_vout0 = v(vout)
echo "model_vx = $&model_vx"
echo "model_vcm = $&model_vcm"
echo "model_vout0 = $&model_vout0"

* Small-signal ratios at 1 Hz, one source at a time: a DC difference is
* only as exact as reltol.
alter @vmb3[acmag] = 1
ac lin 1 1 1
let model_g_code3 = real(-i(vmb3))
echo "model_g_code3 = $&model_g_code3"
alter @vmb3[acmag] = 0

alter @vmb0[acmag] = 1
ac lin 1 1 1
let model_g_code0 = real(-i(vmb0))
echo "model_g_code0 = $&model_g_code0"
alter @vmb0[acmag] = 0

alter @vin3[acmag] = 1
ac lin 1 1 1
let model_rin_g3 = real((v(in3) - v(xvtoi3.xcore.s1)) / (v(xvtoi3.xcore.s1) - v(xvtoi3.v1)))
echo "model_rin_g3 = $&model_rin_g3"
alter @vin3[acmag] = 0

alter @vin0[acmag] = 1
ac lin 1 1 1
let model_rin_g0 = real((v(in0) - v(xvtoi0.xcore.s1)) / (v(xvtoi0.xcore.s1) - v(xvtoi0.v1)))
echo "model_rin_g0 = $&model_rin_g0"
alter @vin0[acmag] = 0

alter @iin[acmag] = 1
ac lin 1 1 1
let model_rf = real(v(s3) - v(vout))
let model_a3_dc = real(-v(vout) / (v(s3) - v(vx)))
echo "model_rf = $&model_rf"
echo "model_a3_dc = $&model_a3_dc"
alter @iin[acmag] = 0

* output swing with 40 uA either way into S3
dc iin -40u 40u 80u
let model_vout_max = v(vout)[0]
let model_vout_min = v(vout)[1]
echo "model_vout_max = $&model_vout_max"
echo "model_vout_min = $&model_vout_min"
.endc
.end
"""

DC_NAMES = ("vx", "vcm", "vout0", "g_code3", "g_code0", "rin_g3", "rin_g0", "rf", "a3_dc",
            "vout_max", "vout_min")


PLACE_DECK = """
* Phases of a 1 us period as the sequencer makes them, each through its
* own driver as in the stage. Both op-amps start in auto-zero, so that
* the operating point has no floating node: A1's first auto-zero ends at
* 100 ns.
vpaz   paza   0      pulse({vdd} 0 125n 2n 2n 871n 1u)
vpazn  pazna  0      pulse(0 {vdd} 187.5n 2n 2n 748n 1u)
vps    psa    0      pulse(0 {vdd} 187.5n 2n 2n 310.5n 1u)
vpvaz  pvazb  0      pulse(0 {vdd} 562.5n 2n 2n 123n 1u)
vpvaz0 pvaza  pvazb  pwl(0 {vdd} 100n {vdd} 102n 0)
vpvazn pvaznb 0      pulse({vdd} 0 500n 2n 2n 248n 1u)
vpvzn0 pvazna pvaznb pwl(0 {-vdd} 100n {-vdd} 102n 0)
rpaz   paza   paz    50
rpazn  pazna  pazn   50
rps    psa    ps     50
rpvaz  pvaza  pvaz   50
rpvazn pvazna pvazn  50
xd1    vdd 0 paz   paz_g   phdrv
xd2    vdd 0 paz   paz2_g  phdrv
xd3    vdd 0 pazn  pazn_g  phdrv
xd4    vdd 0 ps    ps_g    phdrv
xd5    vdd 0 pvaz  pvaz_g  phdrv
xd6    vdd 0 pvazn pvazn_g phdrv
xd7    vdd 0 paz   pbz_g   phdrv
xd8    vdd 0 paz   pbz2_g  phdrv
xd9    vdd 0 pazn  pbzn_g  phdrv
xd10   vdd 0 ps    pbs_g   phdrv
xd11   vdd 0 pvaz  pbvaz_g phdrv
xd12   vdd 0 pvazn pbvazn_g phdrv

* the signal path at gain code 0 and, on a second bias mirror, at
* gain code 3; each input steps 625 ns into the fifth period, then
* goes to zero, +full scale and -full scale (400 mVpp out) for three
* periods each
iibias2 vdd   ibias2 10u
ribias2 vdd   ibias2 10meg
xbias2 vdd 0 ibias2 ia ib ic id ie if biasmir

xvtoi0 vdd 0 vx vcm in0 s20 ib1 ib5 vdd vdd vdd pvaz_g pvazn_g vtoi
* M1's current is read through vhin0: A2's auto-zero opens the units'
* switches, so the units are measured in the sample window
vhin0  s20    s20h   0
xhdc0  vdd 0 vx s20h s30 ib2 paz_g paz2_g pazn_g ps_g hdc
xitov0 vdd 0 vx vcm s30 out0 ib3 ib6 itov
cout0  out0   0      2p
vin0   in0    vcm    pwl(0 50m 4.625u 50m 4.627u -50m 8.625u -50m 8.627u 0 11.625u 0 11.627u 200m
+                            14.625u 200m 14.627u -200m)

xvtoi3 vdd 0 vx vcm in3 s23 ia ie 0 0 0 pbvaz_g pbvazn_g vtoi
xhdc3  vdd 0 vx s23 s33 ib pbz_g pbz2_g pbzn_g pbs_g hdc
xitov3 vdd 0 vx vcm s33 out3 ic if itov
cout3  out3   0      2p
vin3   in3    vcm    pwl(0 6.25m 4.625u 6.25m 4.627u -6.25m 8.625u -6.25m 8.627u 0 11.625u 0 11.627u 25m
+                            14.625u 25m 14.627u -25m)

.control
set num_threads=1
save v(vx) v(xvtoi0.xcore.s1) v(xvtoi0.v1) v(s20) v(xhdc0.o) v(s30) v(out0) vhin0#branch
+ v(xvtoi3.xcore.s1) v(xvtoi3.v1) v(s23) v(xhdc3.o) v(s33) v(out3)
tran 2n 17.9u
{measures}
.endc
.end
"""

PLACE_NODES = {"s1": "xvtoi{code}.xcore.s1", "v1": "xvtoi{code}.v1", "s2": "s2{code}", "o": "xhdc{code}.o",
               "s3": "s3{code}", "out": "out{code}", "vx": "vx"}
PLACE_TIMES = {"a": 3.499e-6, "b": 7.499e-6, "z": 11.499e-6, "p": 14.499e-6, "m": 17.499e-6}


def place_deck():
    measures = []
    for code in (0, 3):
        for level, time in PLACE_TIMES.items():
            for name in ("s1", "v1", "s2", "o", "vx"):
                node = PLACE_NODES[name].format(code=code)
                measures.append(f"meas tran model_{name}_s{level}{code} find v({node}) at={time:.6g}")
            for name in ("o", "s3", "out", "vx"):
                node = PLACE_NODES[name].format(code=code)
                measures.append(f"meas tran model_{name}_r{level}{code} find v({node}) at={time + 0.376e-6:.6g}")
    for level in ("a", "b"):
        measures.append(f"meas tran model_ihdc_s{level}0 find i(vhin0) at={PLACE_TIMES[level]:.6g}")
    measures += ["meas tran model_o_before find v(xhdc0.o) at=4.499u",
                 "meas tran model_o_first find v(xhdc0.o) at=5.499u"]
    return PLACE_DECK.replace("{measures}", "\n".join(measures))


PLACE_NAMES = tuple(f"{name}_{phase}{level}{code}" for code in (0, 3) for level in PLACE_TIMES
                    for phase, names in (("s", ("s1", "v1", "s2", "o", "vx")), ("r", ("o", "s3", "out", "vx")))
                    for name in names) + ("ihdc_sa0", "ihdc_sb0", "o_before", "o_first")


CHAIN_DECK = """
* clock 8 MHz through 50 ohm, 2 ns edges; reset released at 2 us
vclk   clks   0      pulse(0 {{vdd}} 0 2n 2n 60.5n 125n)
rclk   clks   clk    50
vrst   rsts   0      pwl(0 0 2u 0 2.002u {{vdd}})
rrst   rsts   rst    50

* sequencer through d_cosim, bridged at VDD/2
aadc   [clk rst g1 g0] [clk_d rst_d g1_d g0_d] bridge_in
aseq   [clk_d rst_d g1_d g0_d] [paz1_d paz2_d pazn_d ps_d pvaz_d pvazn_d en3_d en2_d en1_d valid_d] sequencer
adac   [paz1_d paz2_d pazn_d ps_d pvaz_d pvazn_d en3_d en2_d en1_d valid_d] [paz1 paz2 pazn ps pvaz pvazn en3 en2 en1 valid] bridge_out
.model bridge_in  adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=1n t_fall=1n)
.model sequencer  d_cosim(simulation="ivlng" sim_args=["./sequencer.vvp"])

* the stage, VOUT loaded by the ADC's 2 pF and VCM by 2 pF
xdut   vdd 0 vin vout vcm ibias paz1 paz2 pazn ps pvaz pvazn en1 en2 en3 baseband
cload  vout   0      2p
cvcm   vcm    0      2p

* Codes 0 to 3 for 8 us each, +level for 4 us then -level; pins and
* input change 625 ns into a period, each level read at the VALID fall
* 3.25 us later, the first conversion that VALID marks after a change
.param edge = 2n
vg1    g1     0      pwl(0 0  22u 0  {{22u+edge}} {{vdd}})
vg0    g0     0      pwl(0 0  14u 0  {{14u+edge}} {{vdd}}  22u {{vdd}}  {{22u+edge}} 0  30u 0  {{30u+edge}} {{vdd}})
vsig   vsrc   vcm    pwl(0 {l0}     10u {l0}     {{10u+edge}} {m0}
+                            14u {m0}    {{14u+edge}} {l1}    18u {l1}    {{18u+edge}} {m1}
+                            22u {m1}    {{22u+edge}} {l2}    26u {l2}    {{26u+edge}} {m2}
+                            30u {m2}    {{30u+edge}} {l3}    34u {l3}    {{34u+edge}} {m3})
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vout) v(valid)
tran 2n 37.3u
{measures}
.endc
.end
"""


def chain_deck():
    measures = []
    for code in CODES:
        plus = 9.25e-6 + code * 8e-6
        minus = plus + 4e-6
        measures += [f"meas tran chain_out_plus_{code} find v(vout) at={plus:.6g}",
                     f"meas tran chain_out_minus_{code} find v(vout) at={minus:.6g}",
                     f"meas tran chain_in_plus_{code} find v(vin) at={plus - 0.05e-6:.6g}",
                     f"meas tran chain_in_minus_{code} find v(vin) at={minus - 0.05e-6:.6g}",
                     f"meas tran chain_valid_{code} find v(valid) at={plus - 0.1e-6:.6g}"]
    levels = {f"l{code}": level for code, level in enumerate(LEVELS)} | {f"m{code}": -level for code, level in enumerate(LEVELS)}
    return CHAIN_DECK.format(measures="\n".join(measures), **levels)


CHAIN_NAMES = tuple(f"{kind}_{code}" for code in CODES for kind in ("out_plus", "out_minus", "in_plus", "in_minus", "valid"))


def chain_gains(found, vdd):
    gains = {}
    for code in CODES:
        if found[f"valid_{code}"] < vdd / 2:
            raise MeasureError(f"VALID is low 100 ns before the read of code {code}: the reads miss the valid window")
        gains[code] = gain(found[f"out_plus_{code}"], found[f"out_minus_{code}"], found[f"in_plus_{code}"], found[f"in_minus_{code}"])
    return gains


# ------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------
def start_spice(name, text):
    folder = run_file("")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


def finish_spice(name, process):
    folder = run_file("")
    deck, log = folder / f"{name}.sp", folder / f"{name}.log"
    output, _ = process.communicate()
    log.write_text(output)
    if process.returncode != 0:
        raise MeasureError(f"ngspice ended with {process.returncode} on {deck}; see {log}")
    if failures := spice_failures(output):
        raise MeasureError(f"ngspice on {deck}: {failures[0]}; see {log}")
    return output


def spice(name, text):
    return finish_spice(name, start_spice(name, text))


def model_gains(folder):
    build = folder / "model.vvp"
    sources = [ROOT / "model" / "tb_gaindc.sv", ROOT / "model" / "baseband.sv", ROOT / "rtl" / "sequencer.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(build), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")
    done = subprocess.run(["vvp", "-n", str(build)], cwd=folder, capture_output=True, text=True)
    (folder / "model_run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error", done.stdout):
        raise MeasureError(f"the model run failed; see {folder / 'model_run.log'}")
    found = values(done.stdout, [str(code) for code in CODES], "model_gain")
    return {code: found[str(code)] for code in CODES}


def main():
    vdd = supply()
    temp = float(environment("SIGNOFF_TEMP"))
    folder = run_file("")
    link = folder / "sequencer.vvp"
    target = ROOT / "build" / "rtl" / "sequencer.vvp"
    if not target.is_file():
        raise MeasureError(f"{target} is missing (make rtl)")
    link.unlink(missing_ok=True)
    link.symlink_to(target)

    # The chain run needs no parameter, so it runs beside the block runs
    # as a second single-threaded ngspice.
    chain_text = preamble("model bench: chain gain of each code from two DC levels", ("vtoi", "hdc", "itov", "vcmdiv", "baseband"))
    chain_run = start_spice("model_chain", chain_text.replace("xvx    vdd 0 vx vxdiv\n", "").replace(
        "xbias  vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 biasmir\n", "").replace("xvcm   vdd 0 ib4 vcm vcmdiv\n", "") + chain_deck())
    try:
        # parameters
        dc = values(spice("model_dc", preamble("model parameters: DC runs of the blocks", ("vtoi", "hdc", "itov", "vcmdiv")) + DC_DECK),
                    DC_NAMES, "model")
        place = values(spice("model_place", preamble("model parameters: the path in place at codes 0 and 3", ("vtoi", "hdc", "itov", "vcmdiv"))
                             + place_deck()), PLACE_NAMES, "model")
        params = parameters(dc, place, temp)
        (folder / "model_params.svh").write_text(params_svh(params))
        model = model_gains(folder)
    except BaseException:
        chain_run.kill()
        chain_run.communicate()
        raise

    # transistors
    chain = chain_gains(values(finish_spice("model_chain", chain_run), CHAIN_NAMES, "chain"), vdd)

    # figures
    for name in PARAMETERS:
        report(f"param_{name.lower()}", float(params[name]))
    report("param_a3_dc", dc["a3_dc"])
    for code in CODES:
        report(f"model_gain_{code}", model[code])
        report(f"chain_gain_{code}", chain[code])
        report(f"err_db_{code}", 20 * math.log10(model[code] / chain[code]) if model[code] * chain[code] > 0 else float("nan"))
    report("gain_err_db", gain_error_db(model, chain))


if __name__ == "__main__":
    run(main)
