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

The figures below come from one run, `signoff run signoff/baseband.toml` of commit 36796b7 by .ci/run
on a clean clone (2026-12-22), and every one is from the schematic: kit device models, junction
areas and estimated wire loads, no extracted layout and no model yet. Its last line was SIGNOFF
OPEN: every row on transistors is met, and the rows of parts not built yet (model, logic bench,
flow) are on the pending list. The datasheet has the same table.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| whole chain does its job at typical (held samples vs ideal gain x input) | at most 10 % | 1.1452 % | tt gcode=0 | met on the schematic |
| whole chain does its job at every corner | at most 10 % | 3.6362 % | ss_cold gcode=1 | met on the schematic |
| input-referred offset after auto-zero, no trim, at 18 dB, \|mean\|+3 sigma | at least -3, at most 3 mV | -1.9349 mV | ss_cold, 3sigma of 30 samples | met on the schematic |
| each gain step within 0.5 dB of nominal 0, 6, 12, 18 dB | at most 0.5 dB | 0.34373 dB | ss_cold gcode=0 | met on the schematic |
| THD at 400 mVpp out, 15.625 kHz, 128 coherent samples, each gain | at most -45 dB | -55.961 dB | ss_cold gcode=1 | met on the schematic |
| THD stretch goal under the same conditions | at most -50 dB | -55.961 dB | ss_cold gcode=1 | met on the schematic (stretch) |
| half-delay cell output settling error at the end of one half period | at most 0.4 % | 0.32214 % | ss_cold | met on the schematic |
| op-amp phase margin, each instance, each phase, real load, each gain | at least 55 deg | 55.248 deg | ss_cold gcode=3 | met on the schematic |
| supply current (VDD pin plus IBIAS), clock running | at most 400 uA | 352.69 uA | tt | met on the schematic |
| power-up: end of supply ramp to valid held output | at most 20 us | 15.254 us | ss_cold | met on the schematic |
| real-number model gain against transistors, each step | at most 0.2 dB | not measured | - | not measured |
| input-referred noise at 18 dB, 10 Hz to 100 kHz, from .noise (omits sampled noise) | at most 60 uV | 120.67 uV | ff_hot gcode=3 | missed on the schematic (stretch) |
| sequencer self-checking bench around the model: failures | at most 0  | not measured | - | not measured |
| Icarus reset test: outputs unknown after reset | at most 0  | not measured | - | not measured |
| worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | not measured | - | not measured |
| routing, DRC and antenna violations after the stock flow | at most 0  | not measured | - | not measured |

The noise figure is an estimate from .noise of the stage frozen in its sample state: it omits
sampled noise and keeps the flicker noise that auto-zero removes in operation. That run took
709 s for `signoff run` and about 13 minutes for the whole of .ci/run on 8 cores.

The held output of the same run at tt, 0 dB, with a 15.625 kHz tone:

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
| G[1:0] | input | gain code 0 to 3 (0, 6, 12, 18 dB), taken at the period start |
| VALID | output | the ADC samples VOUT on its falling edge |

## Use

The chain at typical with a 15.625 kHz tone at 0 dB prints the gain and THD and writes a plot of
the held output to build/demo/held_output_tt.png:

    make demo

The tests (unit tests of the measurements, then `signoff run` on every configuration in
signoff/):

    make test

## Tools

The project needs these tools on the machine: `signoff` (the sign-off command; only a last line
of SIGNOFF PASS means signed off, and SIGNOFF OPEN means that everything unmet is on the pending
list, signoff/pending), ngspice 45 with its d_cosim Icarus library, Icarus Verilog 13, the
SKY130 kit under $PDK_ROOT, Python 3 with numpy and pytest, and matplotlib for `make demo`.
.ci/run installs the Python packages and fails when a tool is missing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block |
| rtl | the phase sequencer |
| benches | ngspice testbenches of the sign-off rows |
| measure | measurements run after the benches (Python) |
| signoff | the sign-off configuration, the locked limits and the pending list |
| scripts | plot and datasheet table generators |
| tests | unit tests of the measurements |
| doc | datasheet, design review, design notes, records and plots |
