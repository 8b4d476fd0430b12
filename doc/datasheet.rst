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
G[1:0]     input      gain code, 0 to 3 for 0, 6, 12, 18 dB; taken at 500 ns of a period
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
With CLK stopped every output freezes, and VALID has meaning only while the clock runs.

G[1:0] is taken at 500 ns, as the sample window closes, and the divider's enables change there,
so A1's auto-zero that follows serves the new code and the next sample uses it. A1's normal path
then closes at 750 ns with the new current while VOUT still shows the sample taken with the old
code. The first sample with the new code still carries part of the change (1.6 % of full scale
at ss_hot_lv, schematic with extracted hdc, design note 59), so VALID stays low for both
conversions. Every conversion that VALID marks
therefore belongs wholly to one code and has settled on it, and the first marked one with a new
code comes two periods after the code is taken.

VCM sources about 14 uA into the stage's own replica resistors and may carry up to 2 pF of
external capacitance. Its buffer's phase margin is shown at no external load and at 2 pF, and the
whole-stage transient and noise testbenches load VCM with 2 pF.

4. Characteristics
==================

The figures below come from the run named in the table. The half-delay cell with A2 is simulated
as its extracted layout (C-only extraction by Magic); every other block is a schematic with kit
device models, junction areas and estimated wire loads. The sign-off corners are tt (1.8 V,
27 C), ss_cold (ss, 1.4 V, -40 C, R and C high), ff_hot (ff, 1.95 V, 125 C, R and C low),
ss_hot_lv (ss, 1.4 V, 125 C, R and C low) and ff_hot_lv (ff, 1.4 V, 125 C, R and C high).
Where a figure misses its limit this is stated. The status column is the sign-off tool's own
wording, which says "on the schematic" for every chain row because the other blocks are not
drawn; in those runs hdc is its extraction.

.. include:: characteristics.rst

The rows missed in that run are THD at ss_hot_lv and 18 dB (-41.7 dB, with -47.8 to -52.8 dB at
the other gains there) and settling at ff_hot (0.684 %) and tt (0.464 %). They stand on the
pending list with their design notes.

The noise row, when run, is an estimate from a .noise analysis of the stage frozen in its sample
state. It omits sampled and aliased noise, and it keeps the flicker noise of A1 and A2 that their
auto-zero removes in operation, so it is not a measurement of the sampled stage.

5. Offsets and matching
=======================

The output offset by gain code is given below, as the mean and sigma of 30 mismatch samples
(``make offset-gain``, commit 85d8560, hdc extracted, every other block a schematic). The spread
hardly changes with the gain, so it comes after the divider, chiefly from A3, which is not
auto-zeroed. Referred to the input it is 17.1 mV / 8 = 2.1 mV at 18 dB.

=========  =================  =================  ====================
Gain code  tt mean, sigma     ss_cold mean,      \|mean\| + 3 sigma,
                              sigma              worst corner
=========  =================  =================  ====================
0 (0 dB)   +0.63, 4.83 mV     +1.24, 4.80 mV     15.6 mV
1 (6 dB)   +0.73, 4.78 mV     +1.17, 4.74 mV     15.4 mV
2 (12 dB)  +0.91, 4.81 mV     +1.05, 4.77 mV     15.3 mV
3 (18 dB)  +1.10, 5.32 mV     +0.77, 5.33 mV     17.1 mV
=========  =================  =================  ====================

Without mismatch the output offset was -0.12 to -0.27 mV at tt and about +1 mV at ff_hot_lv, set
there by A3's own offset (design notes 45 and 46, commit 4bde8f9). With the cells of this
landing it reads +0.16 mV at tt and 18 dB (outoffset bench, signoff sim of commit 3c5a96a, hdc
extracted).

The v-to-i converter's own input offset, \|mean\| + 3 sigma of 30 samples, is 1.40 mV at tt and
1.60 mV at ss_cold (``make vtoi-mismatch``, commit 5f943d0, hdc extracted). Each gain's error against
2^code, \|mean\| + 3 sigma of 30 samples with a DC input, is 0.23 to 0.29 dB at tt and 0.10 to
0.17 dB at ss_hot_lv (``make gain-mismatch``, commit 5f943d0, hdc extracted).

6. Modes
========

The figures of this section are recorded by the make targets named at commit 5f943d0, with the
half-delay cell extracted and every other block a schematic. They are not sign-off rows.

The recovery and hold figures are listed below.

==================================  ==========================================  ===============
Mode                                Figure                                      Record
==================================  ==========================================  ===============
Overload, 18 dB, 3 x full scale     2 (tt), 3 (ss_cold), 9 (ss_hot_lv)          make overload
for 4 us                            conversions to within 0.4 % of full scale
Clock stopped 800 ns into a period  VOUT droop over 10 us: 20.9 mV (ff_hot),    make clockstop
                                    13.3 mV (ff_hot_lv); VALID stays high
Gain change                         VALID low for two conversions; see row      signoff run
                                    gain_change
==================================  ==========================================  ===============

After a burst the DC sink loops and A1's auto-zero recover over a few periods, so a receiver's
gain control should discard that many conversions after an overload. With the clock stopped the
held value rests on Ch alone and droops with the junction leakage of its switches, so VALID has
meaning only while the clock runs.

7. Layout
=========

The half-delay cell with A2 is drawn by a klayout.db script. The input pair and its mirror are
in common centroid with dummies, the M1 and M2 units interleave in one array with dummy ends, and
CAZ and Ch sit side by side in a ring of dummy MIM units. The held nodes X, P and N are kept
apart from O and the phase lines.

.. image:: img/hdc_layout.png
   :width: 600
