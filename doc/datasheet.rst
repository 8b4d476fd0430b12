================================================================
Switched-MOSFET programmable-gain baseband stage, SKY130
================================================================

1. Description
==============

The stage is one I or Q path of a low-IF sub-GHz receiver. It samples its input at 1 MS/s and
gives 0, 6, 12 or 18 dB of inverting gain, selected at pins, with 400 mVpp of output about VCM
from supplies of 1.4 to 1.95 V over -40 to 125 C. Every switch operates at the constant
virtual-ground voltage VX, so no switch needs a boosted clock (switched-MOSFET technique, after
Marques, *Switched-MOSFET technique for programmable filters operating at low-voltage supply*,
doctoral thesis, Federal University of Santa Catarina, 2002, chapters 2 to 5).

The signal passes a v-to-i converter (Rin, op-amp A1, MOSFET-only current divider), an
auto-zeroed half-delay cell (A2, Ch, CAZ and SM units M1 and M2) and an i-to-v converter (A3 and
Rf). The gain is G = -(Rf/Rin)(8/k) with Rf = Rin = 50 kohm and k = 8, 4, 2, 1 divider units
for gain codes 0 to 3. The input's DC current, (VCM-VX)/Rin, is supplied into VIN and removed at
the summing node by copies of one replica current, so the driver carries no DC. The phase
sequencer is synthesisable SystemVerilog.

2. Pins
=======

The pins of the stage with its sequencer are listed below.

=========  =========  ============================================================
Pin        Direction  Function
=========  =========  ============================================================
VDD        supply     1.4 to 1.95 V
VSS        supply     ground
VIN        input      signal referred to VCM; no DC current flows in the pin
VOUT       output     VCM +- 200 mV at full scale; load 2 pF
VCM        output     VDD/2, buffered; reference for the mixer and the ADC
IBIAS      input      10 uA sunk into the pin, the only bias of the stage
CLK        input      8 MHz, both edges used
RST_N      input      low: both auto-zeroed op-amps held in auto-zero, VALID low
G[1:0]     input      gain code, 0 to 3 for 0, 6, 12, 18 dB; taken at the period start
VALID      output     high while VOUT holds a valid sample
=========  =========  ============================================================

The analog top cell ``baseband`` takes the sequencer's phase and enable outputs (PAZ1, PAZ2,
PAZN, PS, PVAZ, PVAZN, EN1 to EN3) and drives every switch gate through its own two-inverter
driver.

3. Operation
============

One conversion takes 1 us, eight CLK cycles, on a 62.5 ns grid. The windows of one period are
given below; every transition is break-before-make.

==============  ===================  ==================================================
Window (ns)     Closed               Action
==============  ===================  ==================================================
0 - 125         SW1, SW2             A2 auto-zero
187.5 - 500     SW, SWn              hdc samples the v-to-i output current
500 - 937.5     SWn                  hdc holds; VOUT settles on the held current
562.5 - 687.5   A1 auto-zero pair    A1 auto-zero (its normal path is open 500 - 750)
750 - 875       (VALID high)         VOUT valid
==============  ===================  ==================================================

The ADC may sample VOUT on the falling edge of VALID, which is where every testbench samples
it. VOUT is destroyed by the auto-zero that starts 125 ns later. A held sample corresponds to
the input at the end of the sample window of the same period (500 ns), inverted and scaled by G.
A change of G[1:0] is taken at the next period start. With CLK stopped every output freezes,
and VALID has meaning only while the clock runs.

VCM sources about 14 uA into the stage's own replica resistors and may carry up to 2 pF of
external capacitance. Its buffer's phase margin is shown at no external load and at 2 pF, and the
whole-stage transient and noise testbenches load VCM with 2 pF.

4. Characteristics
==================

The figures below are from schematic simulations (kit device models, junction areas and
estimated wire loads) of the run named in the table; no layout has been extracted yet. The
sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.4 V, -40 C) and ff_hot (ff, 1.95 V,
125 C). Where a figure misses its limit this is stated.

.. include:: characteristics.rst

The noise figure is an estimate from a .noise analysis of the stage frozen in its sample state.
It omits sampled and aliased noise, and it keeps the flicker noise of A1 and A2 that their
auto-zero removes in operation, so it is not a measurement of the sampled stage.
