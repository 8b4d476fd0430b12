==============
Design notes
==============

Each entry is a failure met while the stage was designed, with its cause and the fix that was
kept. Figures are from schematic simulations at the corner named.

1. Op-amp phase margin below zero
=================================

The first op-amp used a 40/10 um lvt pair in strong inversion for its offset area. Its phase at
the unity-gain frequency was -160 to -190 degrees at every corner. The pair's own transit
frequency was about 5 MHz, below the 20 MHz GBW, so the input devices stopped acting as
transconductors inside the loop's band. The pair is now 200/2 um (the same 400 um2) in weak
inversion, where fT is about 45 MHz, with a 1.35 pF Miller capacitor and a 3 kohm nulling
resistor. Unity-gain margin with 2 pF is 66 to 70 degrees (tt, ss_cold, ff_hot).

2. Op-amp systematic offset of 1.3 mV
=====================================

A3 sat 1.3 mV below VX in the whole chain at tt, which put -7.6 mV of offset on VOUT. The
mirror load had W/L 2 while the second-stage device had W/L 28 for 3.5 times the current, so
their current densities differed by four. The mirror is now W/L 8, matched in density to the
second stage, and the chain's function error at tt fell from 8.5 % to 1.4 %.

3. The VCM buffer has no input stage that fits 1.4 V
====================================================

VCM is 0.7 V at 1.4 V. Neither an nMOS pair (VGS about 0.8 V at ss, -40 C) nor an lvt pMOS
pair (VSG about 0.8 V there) can take that common mode with a working tail. The buffer now
compares VCM/2 with VDD/4, both near VX, using the stage's own op-amp design with a resistive
feedback divider. VCM is within 4 mV of VDD/2 at the three corners (schematic, own deck).
This replaces the flipped voltage follower of the plan.

4. Lead capacitors on the v-to-i output device slowed hdc sampling
==================================================================

With a 0.46 pF lead capacitor on each of the eight output units, the hdc sampling node S2 carried
3.7 pF. During auto-zero S2 floats about 30 mV from VX, and the sample loop had to discharge it
through M1, which took longer than the 312.5 ns window at -FS. The unsettled error differed
between the two signs and gave HD2 of -48 dB at tt, gain code 0. The output units now carry no
lead capacitors (the divider units keep theirs, switched with their enables). THD at tt, gain
code 0 is -60 dB.

5. Charge of A1's auto-zero switch read as 3.9 mV of offset
===========================================================

The charge that A1's feedback switch leaves on its input node when it opens is stored as offset,
and referred to the input it read -3.9 mV at 18 dB. A shorted half-width dummy switch on that node
turns on when the normal-path switch closes and takes the charge back; the input offset is then
about 0.03 mV at tt.

6. Lead capacitors across disabled divider units
================================================

A capacitor across a disabled MOCD unit still conducts at high frequency, so the divider ratio
drifted from 8/k toward 1 above the feedback pole. Each lead capacitor now sits behind its own
switch, driven by the unit's enable.

7. Hold capacitor of 1 pF did not settle at ss_cold
===================================================

At -FS at ss, 1.4 V, -40 C, V rises 94 mV above VX and the unit conductance at that end falls to
about a third. With Ch = 1 pF the cell settled to 0.55 % only. Ch is 0.75 pF.

8. Auto-zero loop margin of A2
==============================

With a wide switch to VX, CAZ loaded A2 directly in auto-zero and the margin was 51 degrees at
ss_cold. SW2 is now a weak 0.42/0.5 um device, whose resistance with CAZ makes a zero near
crossover; the margin is 61 degrees there.

9. Declared DC paths of 1 Tohm
==============================

Held nodes in loop-gain decks given 1 Tohm still railed A1 and A2, because gmin on the junctions
of those nodes is itself 1 Tohm. The decks use 1 Gohm with its noise turned off.

10. Divider lead capacitors made a slow doublet
===============================================

With 0.46 pF across each divider unit, the divider's R and C made a pole-zero pair near 2.6 MHz in
A1's loop. Each period A1's normal path reopens at 750 ns after its auto-zero, and the slow tail
of that pair left V1 a few mV short at the end of the next sample window. The hdc settling bench
read 1.15 % at tt and 3.9 % at ss_cold. The lead capacitors are now 0.13 pF a unit; settling
reads 0.30 % at tt and 0.35 % at ss_cold, and A1's smallest margin is 55.6 degrees (ff_hot,
gain code 0, auto-zero).

11. DC sink start-up of 20 us
=============================

The DC sink's loop amplifier had a 2 uA tail, which slewed the 50 pF of sink gates so slowly
that the stage became ready 20.25 us after the supply ramp at ff_hot. The tail is now 5 uA, and
the start-up bench reads 9.3 to 12.3 us over the three corners.

12. Systematic offset of the DC sink amplifier
==============================================

The first run after the tail change read 31 % function error at ff_hot, gain code 3, and a mean
input offset near -2.5 mV. The amplifier's mirror load had been sized to the sinks' current
density at 1 uA a side, and at 2.5 uA a side its diode no longer sat at the loop's gate voltage,
so the loop held the replica node away from VX by a few mV, which lands on the input one to one.
The mirror devices are now W/L 1/3.2 for 2.5 uA; the function error at ff_hot, gain code 3 is
0.5 % and the offset without mismatch is 0.2 to 0.37 mV over the corners.
