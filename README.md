# sapwood-baseband

Transistor-level analog IP on SKY130: a switched-MOSFET programmable-gain baseband stage for one
I or Q path of a low-IF sub-GHz receiver. It samples at 1 MS/s, gives 0, 6, 12 or 18 dB of
inverting gain from pins, and delivers 400 mVpp about VCM from 1.4 to 1.95 V over -40 to 125 C.
Every switch works at the constant virtual-ground voltage VX, so none needs clock boosting.
The circuits are hand-written SPICE, the phase sequencer is SystemVerilog run inside ngspice
through d_cosim, and the measurements are Python. The datasheet is doc/datasheet.rst.

## Block diagram

```
 VIN -Rs-+- Rin -> S1 --[A1, MOCD k units]--> V1 --8 units--> S2
         |        dcsink (sinks Idc at S1, sources Idc into VIN)
         |
 S2 --[hdc: A2 auto-zeroed, M1 8 units, Ch, CAZ]--> V --M2 8 units--> S3
 S3 --[itov: A3, Rf = Rin, dcsink]--> VOUT (2 pF)

 vxdiv -> VX     vcmdiv -> VCM (VDD/2)     IBIAS -> biasmir -> every bias
 CLK, RST_N, G[1:0] -> sequencer.sv (d_cosim) -> phdrv -> switch gates and enables, VALID
```

## Results

The chain carries five corners (tt, ss_cold, ff_hot, ss_hot_lv, ff_hot_lv), and every chain
bench but the loop-gain testbench simulates the drawn half-delay cell as its extraction; the other
blocks are schematics. The loop-gain testbench breaks A2's loop inside the cell, so it takes the
schematic of hdc, and the phase-margin rows are schematic figures. The
worst figure of each row is listed below, from `signoff run signoff/baseband.toml` of commit
9e17c10 in `.ci/run` on a clean clone with an empty HOME. The whole `.ci/run`, both
configurations included, took 50 min 44 s, of which the baseband configuration took 48 min 49 s
with the 210 mismatch runs of the three offset rows. Rows that miss stand on the pending list
with their figures, so `signoff run` ends in SIGNOFF OPEN.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| whole chain does its job at typical | at most 10 % | 3.68 % | tt, 18 dB | met |
| whole chain does its job at every corner | at most 10 % | 4.42 % | ff_hot_lv, 18 dB | met |
| input offset at 18 dB, \|mean\|+3 sigma of 30 samples, each corner | at most 3 mV | 2.53 mV | tt | met |
| each gain step within 0.5 dB | at most 0.5 dB | 0.30 dB | ff_hot_lv, 18 dB | met |
| THD at 400 mVpp out, each gain | at most -45 dB | -50.9 dB | ss_hot_lv, 18 dB | met |
| settling of the stage deck in one half period | at most 0.4 % | 0.881 % | ff_hot (0.769 % tt, 0.785 % ss_hot_lv) | missed |
| supply current at tt | at most 400 uA | 354.5 uA | tt | met |
| power-up to valid output (10 us ramp, RST_N 2 us into it, 1 % band) | at most 20 us | 12.25 us | ff_hot | met |
| phase margin, each instance, each gain (schematic of hdc) | at least 55 deg | 55.98 deg | ss_hot_lv, A2 in auto-zero | met |
| model gain against transistors, each step | at most 0.2 dB | 0.111 dB | ss_hot_lv | met |
| sequencer self-checking bench, failures | 0 | 0 | one run | met |
| reset test, unknown outputs | 0 | 0 | one run | met |
| sequencer flow, worst slack at slow and fast corners | at least 0 ns | 0.354 ns | fast, hold | met |
| sequencer flow, routing, DRC and antenna violations | 0 | 0 | one run | met |
| conversion after a gain change (project row) | at most 0.4 % | 0.151 % | ff_hot_lv | met |
| phase margin at ss, -40 C, 1.95 V (project row, schematic of hdc) | at least 55 deg | 64.3 deg | ss_cold, 1.95 V | met |
| input offset at ss, -40 C, 1.95 V (project row) | at most 3 mV | no value (3.45 mV from 29 samples) | ss_cold, 1.95 V | missed |
| input offset at ff, -40 C, 1.95 V (project row) | at most 3 mV | 3.32 mV | ff_hot, -40 C | missed |

The THD stretch row (-50 dB) is met as well, at -50.9 dB, and every corner but ss_hot_lv reads
-55.7 dB or better. The stage settling row misses at tt, ff_hot and ss_hot_lv. The figure is the
larger of the first window's error after a step against a long sample window and against the
settled periodic output, and at those corners A1's auto-zero stores an error on CAZ1 that
depends on the input level, so V1 ends the first window after a step short of its later value
(design notes 82 to 84). The least phase margin, A2's auto-zero loop at ss_hot_lv, clears its
limit by about 1 degree, and A3 keeps at least 57.7 degrees in each phase state. In the offset
row at ss, -40 C, 1.95 V one sample of 30 gave no value, because its held output moved by up to
28 uV from one conversion to the next, more than the 20 uV a period that the offset
measurement takes as settled; the other 29 give 3.45 mV. Both cold offset rows at 1.95 V miss,
because A3 is not auto-zeroed and its offset reaches VOUT with a gain that rises with the
supply (design note 87). The power-up figure is taken from a supply ramp of 10 us from 0 V with
RST_N released 2 us into the ramp, and a held sample counts as valid once it lies within 1 % of
full scale of the settled output. A faster supply ramp takes longer, so that with a 1 us ramp at
ff_hot and 18 dB the stage misses the 20 us. VALID does not wait for the stage to start, and the
conversions that it marks are not valid until the power-up time has passed.

The held output of the thd run at tt, 0 dB, with a 15.625 kHz tone, from the same signoff run
(extracted hdc):

![held output, tt](doc/img/held_output_tt.png)

## Pins

The pins of the stage with its sequencer are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.4 to 1.95 V |
| VIN | input | signal referred to VCM, no DC current in the pin |
| VOUT | output | VCM +- 200 mV at full scale, 2 pF load |
| VCM | output | VDD/2, buffered |
| IBIAS | input | 10 uA into the pin |
| CLK | input | 8 MHz, both edges used |
| RST_N | input | low holds the auto-zeroed op-amps in auto-zero |
| G[1:0] | input | gain code 0 to 3 (0, 6, 12, 18 dB), taken at 500 ns of a period |
| VALID | output | the ADC samples VOUT on its falling edge; low for the two conversions after a gain change or reset (the first only, for a reset released with G[1:0] = 0); marks conversions that are not yet valid during power-up |

## Use

The chain at typical with a 15.625 kHz tone at 0 dB prints the gain and THD and writes a plot of
the held output to build/demo/held_output_tt.png:

    make demo

The tests (unit tests of the measurements, then `signoff run` on every configuration in
signoff/, then the demo's plot from that run's THD run at tt):

    make test

Both targets install the Python packages that they use. Runs too long for CI are make targets
that write their results, misses included, to doc/records/:

| Target | Record |
|---|---|
| `make crossings` | drain room of every input pair, lowest V, V1 and VOUT, switch overdrive, and settling, function and margins at the crossings of the ranges |
| `make overload` | conversions until the output is back within 0.4 % of full scale after a burst at three times full scale, five corners, gain codes 0 and 3 |
| `make clockstop` | VOUT droop over 10 us with CLK stopped inside VALID |
| `make offset-gain` | output offset at each gain code, 30 mismatch samples |
| `make gain-mismatch` | gain of each code against 2^code, 30 mismatch samples |
| `make vtoi-mismatch` | input offset of the v-to-i converter alone, 30 mismatch samples |
| `make offset-rs` | input offset with Rs = 1 kohm and Rs = 0 |
| `make psrr` | supply rejection of a 10 mV tone on VDD at 10 kHz and 100 kHz, gain codes 0 and 3, tt |
| `make gainfreq` | gain and phase of the transistor stage from 1 kHz to 400 kHz, gain codes 0 and 3, tt |
| `make thd-freq` | THD against tone frequency from 15.6 kHz to 195 kHz, gain code 3, tt and ss_hot_lv, with doc/img/thd_freq.png |
| `make plots` | the datasheet's timing diagram, gain-change, settling, loop-gain and gain-frequency plots |
| `make model-thd` | THD of the model against output amplitude up to its swing limit, each gain |
| `make model-bode` | gain and phase of the model from 1 to 400 kHz, each gain |
| `make model-sndr` | SNDR of the model over 1024 samples with its sampled kT/C noise on |
| `make model-thd MODEL_CORNER=ss_hot_lv` | the model's THD at ss_hot_lv, in model-thd-ss_hot_lv.txt |

The model records take their parameters from one model bench run at MODEL_CORNER (tt unless
set), so each says which corner it stands for. `make model-thd-plot` draws doc/img/model_thd.png
from the model-thd records at tt and ss_hot_lv, and `make gainfreq-plot` draws the model-bode
record at codes 0 and 3 under the gainfreq bench's points in doc/img/gainfreq.png.

## Real-number model

model/baseband.sv is a real-number SystemVerilog model of the stage with its sequencer
(module `baseband_model`, the product sequencer inside), for Icarus 13. It computes the gain
from the resistor strings, the unit counts of the divider and of M1 and M2 (8/k), and the error
at each summing node that the op-amps leave in place. The hdc sample settles towards the input
current over the window, and the output clips at the swing limits. Its one device nonlinearity
is the even-order error that A1 leaves at S1 as the window closes, read from the path run at zero
and full scale (design note 64), so its THD is a second harmonic alone. The sampled kT/C noise of Ch,
CAZ1 and CAZ2 can be switched on (NOISE_ON, SEED). Its parameters come from one generated file,
model_params.svh, which the model bench writes for each corner from short runs of the blocks:
the divider cell alone, Rin, Rf and the swing from DC and AC runs, and M1's unit conductance, 1/A
of A1, A2 and A3, the hold step, S1's bend and the hdc time constant from a run of the signal path
with pulse phases. The
bench then compares the model's gain of each code with a transistor run of the whole chain
(two DC levels a code), and the row model_gain holds the worst difference at 0.2 dB. Design note
62 gives the reasons for the parameter runs. model/nominal_params.svh serves runs without a
corner.

## Sequencer benches and flow

The sequencer has three command benches, each run once because no analog corner bears on it:
`make logic-bench` runs the self-checking Icarus bench around the model at its nominal
parameters and the reset test (rows logic_bench and logic_reset), and `make flow` (flow/run.sh)
takes rtl/sequencer.sv through the stock OpenROAD flow on sky130hd, then times the routed
database at ss_n40C_1v40 and ff_100C_1v95 with a 5 % derate (rows flow_slack and
flow_violations). The flow's own LVS step fails as installed and is not run.

## Drawn cell

The half-delay cell with its op-amp A2 is drawn by layout/hdc.py, a klayout.db script whose size
table at the top holds every device of the two schematics; placement, units and wiring follow
from it. `make layout` writes build/layout/hdc.gds. The input pair and the nMOS mirror are in
common centroid with dummies, the M1 and M2 units interleave in one array with dummy ends, CAZ
and Ch sit side by side in a ring of dummy MIM units, and the switches have end dummies. The
held nodes X, P and N run short and apart from O and the phase lines, which leave the switch
block downwards between VSS straps. The bottom plates of CAZ and Ch are on P and O.
signoff/hdc.toml checks the drawing with the kit's KLayout deck and Magic's full rules, matches
it to the schematic, extracts its capacitance and runs the settling row on the extraction alone at the
five corners (benches/hdc_settling.sp: an ideal V1 at the corner's full-scale level drives the
eight v-to-i output units into the cell, and the i-to-v converter loads it). The chain benches
of signoff/baseband.toml simulate the same extraction. The settling figure is the larger of the
first window's error after a step against a long sample window and against the settled periodic
output (windows 4 to 8 after the step), for steps of both signs.

With the sizes of this landing, `signoff run signoff/hdc.toml` of commit 9e17c10 in `.ci/run`
found no DRC violation and an LVS match, and its planted layout fault was caught. The settling
error of the extracted cell alone is 0.231, 0.223, 0.469, 0.380 and 0.367 % at tt, ss_cold,
ff_hot, ss_hot_lv and ff_hot_lv against 0.4 %, so the row is missed at ff_hot (design notes 66
to 69, 81 and 86).

![hdc layout](doc/img/hdc_layout.png)

The picture is generated by layout/picture.py (`make picture`).

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line
of SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything unmet is on the pending
list, signoff/pending), ngspice 45 with its d_cosim Icarus library, Icarus Verilog 13, the
SKY130 kit under $PDK_ROOT, Python 3 with numpy, pytest and the klayout module, Magic and
Netgen for the drawn cell's checks, OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts
under $FLOW_HOME for the sequencer's flow, and matplotlib for `make demo`.
`make test` installs the Python packages, and .ci/run fails when a tool is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the phase sequencer |
| model | the real-number model and its Icarus testbenches |
| layout | the drawing of hdc with A2 and the script of its picture |
| benches | ngspice testbenches of the sign-off rows |
| measure | measurements run after the benches (Python) |
| signoff | the sign-off configurations, the locked limits and the pending list |
| scripts | plot and datasheet table generators |
| tests | unit tests of the measurements and the planted faults |
| doc | datasheet, design review, design notes, records and plots |
