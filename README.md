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

RESULTS_TABLE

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
