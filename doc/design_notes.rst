==============
Design notes
==============

Each entry is a failure met while the stage was designed, with its cause and the fix that was
kept. Every figure is from the schematic (kit device models, junction areas, estimated wire
loads): from ``signoff sim`` of the bench named at the corner named, from the op-amp's own
open-loop and 30-seed mismatch decks where the op-amp alone is meant, or from the whole
``signoff run`` where that is said.

1. Op-amp phase margin below zero
=================================

The first op-amp used a 40/10 um lvt pair in strong inversion for its offset area. Its phase at
the unity-gain frequency was -160 to -190 degrees at every corner. The pair's own transit
frequency was about 5 MHz, below the 20 MHz GBW, so the input devices stopped acting as
transconductors inside the loop's band. The pair is now 200/2 um (the same 400 um2) in weak
inversion, where fT is about 45 MHz, with a 1.35 pF Miller capacitor and a 3 kohm nulling
resistor. Unity-gain margin with 2 pF was 66 to 70 degrees (tt, ss_cold, ff_hot); note 13
gives the present sizes.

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
read 1.15 % at tt and 3.9 % at ss_cold. The divider's lead capacitors are now 0.13 pF a unit; settling
read 0.30 % at tt and 0.35 % at ss_cold after the change, and A1's loop kept at least 55.6
degrees.

11. DC sink start-up of 20 us
=============================

The DC sink's loop amplifier had a 2 uA tail, which slewed the 50 pF of sink gates so slowly
that the stage became ready 20.25 us after the supply ramp at ff_hot. The tail was raised to 5 uA, and
the start-up bench read 9.3 to 12.3 us over the three corners. Notes 12 and 15 give the cost and
the tail that was kept.

12. Systematic offset of the DC sink amplifier
==============================================

The first run after the tail change read 31 % function error at ff_hot, gain code 3, and a mean
input offset near -2.5 mV. The amplifier's mirror load had been sized to the sinks' current
density at 1 uA a side, and at 2.5 uA a side its diode no longer sat at the loop's gate voltage,
so the loop held the replica node away from VX by a few mV, which lands on the input one to one.
The mirror devices were resized to the sinks' density at the new current, which brought the
function error at ff_hot, gain code 3 back to 0.5 % and the offset without mismatch to 0.2 to
0.37 mV. The same rule holds for the 3 uA tail of note 15 (W/L 1/5.3 at 1.5 uA a side).

13. Op-amp mismatch set the input offset
========================================

The offset row read 3.29 to 3.44 mV (tt, 30 samples) against 3 mV. A3's offset reaches the input
multiplied by (1 + Rf g(S3))/7.94, about 0.5, and a 30-sample run of the op-amp alone gave a sigma
of 1.95 mV, set mostly by the 8 um2 nMOS mirror (a 32/4 um mirror gave 0.62 mV, a four times
larger pair only 1.39 mV). The mirror is now 16/2 um (0.71 mV sigma). Its larger gate lowered
the second pole, so the tail was raised from 20 to 25 uA, the second stage from 35 to 44 uA and
Cc from 1.35 to 1.57 pF: unity-gain margin with 2 pF is 75, 78 and 70 degrees and GBW 20, 22
and 18 MHz (tt, ss_cold, ff_hot). The offset row reads 1.93 mV at worst (ss_cold, 30 samples)
and the supply current 357 uA at tt.

14. Settling reference drifted at 125 C
=======================================

With the sample switch held closed for 2 us and every auto-zero stopped, V in the reference run
fell 0.5 mV at ff_hot, because A1's auto-zero capacitor leaks at 125 C and the v-to-i output
moved with it. That drift, not the cell, made most of the 0.66 % at ff_hot. The reference run
now stops only A2's auto-zero and keeps A1's running as in operation; the row reads 0.31 %,
0.32 % and 0.23 % (tt, ss_cold, ff_hot). hdc's SW1 is also 0.3 um long now, which cuts its
subthreshold leakage at 125 C.

15. DC sink and VCM buffer loop margins
=======================================

Probing the DC sink loops between their amplifier and the sink gates gave 53 degrees at tt with
the 5 uA tail of note 11: in weak inversion the tail sets both the slew and the crossing against
the same 50 pF of gates. The tail is 3 uA, which gives 55.2 degrees at ss_cold and 64 degrees at
tt, with start-up in 11 to 15 us. The VCM buffer had 74 degrees unloaded but 44 degrees with
10 pF on VCM at tt; its external load is specified up to 2 pF, where the margin is 59 degrees
at ff_hot, and the whole-stage benches carry that load.
