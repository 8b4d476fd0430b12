==============
Design notes
==============

Each entry is a failure met while the stage was designed, with its cause and the fix that was
kept. Every figure is from the schematic (kit device models, junction areas, estimated wire
loads): from ``signoff sim`` of the bench named at the corner named, from the op-amp's own
open-loop and 30-seed mismatch decks where the op-amp alone is meant, or from the whole
``signoff run`` where that is said. Notes 16 to 21 and 30 to 35 are on the drawn cell, and their
figures come from its DRC decks, its LVS match or its Magic extraction, as each says. Notes 43 to
46 mark each figure as schematic or extracted, and their copies of a deck are exploratory runs
that were not kept.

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

4. Feedforward capacitors on the v-to-i output device slowed hdc sampling
=========================================================================

With a 0.46 pF feedforward capacitor on each of the eight output units, the hdc sampling node S2 carried
3.7 pF. During auto-zero S2 floats about 30 mV from VX, and the sample loop had to discharge it
through M1, which took longer than the 312.5 ns window at -FS. The unsettled error differed
between the two signs and gave HD2 of -48 dB at tt, gain code 0. The output units now carry no
feedforward capacitors (the divider units keep theirs, switched with their enables). THD at tt, gain
code 0 is -60 dB.

5. Charge of A1's auto-zero switch read as 3.9 mV of offset
===========================================================

The charge that A1's feedback switch leaves on its input node when it opens is stored as offset,
and referred to the input it read -3.9 mV at 18 dB. A shorted half-width dummy switch on that node
turns on when the normal-path switch closes and takes the charge back; the input offset is then
about 0.03 mV at tt.

6. Feedforward capacitors across disabled divider units
=======================================================

A capacitor across a disabled MOCD unit still conducts at high frequency, so the divider ratio
drifted from 8/k toward 1 above the feedback pole. Each feedforward capacitor now sits behind its own
switch, driven by the unit's enable.

7. Hold capacitor of 1 pF did not settle at ss_cold
===================================================

At -FS at ss, 1.4 V, -40 C, V rises 94 mV above VX and the unit conductance at that end falls to
about a third. With Ch = 1 pF the cell settled to 0.55 % only. Ch is 0.75 pF.

8. Auto-zero loop margin of A2
==============================

With a wide switch to VX, CAZ loaded A2 directly in auto-zero and the margin was 51 degrees at
ss_cold. SW2 is now a weak 0.42/0.5 um device, whose resistance with CAZ makes a zero near
crossover; the margin is 61 degrees there. Note 24 gives the present switch sizes.

9. Declared DC paths of 1 Tohm
==============================

Held nodes in loop-gain decks given 1 Tohm still railed A1 and A2, because gmin on the junctions
of those nodes is itself 1 Tohm. The decks use 1 Gohm with its noise turned off.

10. Divider feedforward capacitors made a slow doublet
======================================================

With 0.46 pF across each divider unit, the divider's R and C made a pole-zero pair near 2.6 MHz in
A1's loop. Each period A1's normal path reopens at 750 ns after its auto-zero, and the slow tail
of that pair left V1 a few mV short at the end of the next sample window. The hdc settling bench
read 1.15 % at tt and 3.9 % at ss_cold. The divider's feedforward capacitors are now 0.13 pF a unit; settling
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

16. Dummy gates of the wide rows left floating
==============================================

The first LVS match of the drawn cell found 13 nfet_01v8 and 13 pfet_01v8_lvt groups in the
layout against 9 and 5 in the schematic. Every end dummy of the rows with 4 to 12.5 um fingers
had a gate net of its own, so it was no shorted dummy and stood as an extra device. The li strip
that ties a dummy's gate head to its outer source or drain began 0.035 um above the end of that
column's li, which stops 0.08 um past the last contact and so below the top of a wide finger.
The strip now starts at the middle of the column. The switch rows, whose contacts reach near
the top of the diffusion, were tied already.

17. Met3 spacing at a shared track
==================================

The first DRC run gave one m3.2 in the KLayout deck and ten met3.2 in Magic's full rules, all at
one channel track: a strap from the switch block and a drop from the capacitor array, both on
the same net, ended 0.06 um apart. Where two met3 ends meet one track less than 1.2 um apart,
the gap between them is now filled with met3 over the track. Straps and drops of different nets
cannot meet: the capacitor row is moved right in 0.5 um steps until no drop comes within 1 um of
another net's strap.

18. MIM top plates counted as wiring
====================================

The first extraction held 1077 fF of wiring, 99 fF of it between X and P, 71 fF between cz and
O and 34 fF between O and N, each across one of the cell's own capacitors. Magic counts met4
over a bottom plate as met4-to-met3 wiring even where the capacitor layer lies between them,
about 0.087 fF/um2: Magic's extraction of a lone 20 um unit read 34.7 fF with a whole met4 sheet
and 6.1 fF with one 2 um strip. That adds about 4.5 % to each of CAZ, Cc and Ch in every
simulation of the extracted cell. The top plates are now met4 fingers 1 um wide at 4 um pitch
with a spine, which gave 65, 47 and 23 fF, and the settling error at ss_hot_lv went from 4.92 %
to 4.69 % (extracted, settling bench of the hdc configuration).

19. Settling of the extracted cell at 1.4 V and 125 C
=====================================================

With the present sizes the extracted cell misses the settling row at the two hot corners at
1.4 V. The whole ``signoff run`` of the hdc configuration reads 0.296, 0.257, 0.332, 4.72 and
1.82 % at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv (extracted; limit 0.4 %). The same bench
on the schematic without wire loads reads 0.393, 0.349, 0.141, 4.64 and 1.73 %, so the misses
are the sizes', and the drawing costs 0.08 and 0.09 points there. The transistor blocks hang
from the routing channel, which shortened the held nodes' straps and took the wiring from 1004
to 937 fF; Cc beside the transistors then brought it to 952 fF and the area from 24153 to
22737 um2. The order of the channel tracks moved ss_hot_lv by 0.3 points: with O between X and
P it reads 4.72 %, and two orders that put O away from X (4 to 6 fF between them instead of
11.6 fF) read 4.88 and 4.98 %. New sizes go into the size table of the drawing script, which
redraws every device, unit and capacitor from it.

20. Off-grid shapes after a size change
=======================================

Trials of the size table with other sizes (larger and smaller op-amp devices, odd finger counts,
10 and 12 units of M1 and M2, CAZ in 4 units, Cc in 2) each passed DRC and LVS but one, which
gave x.1b OFFGRID on every layer: 5288 licon and 4664 mcon vertices among them. Its xp7 of
50 um in 6 fingers made the block's height a fraction of a grid step, and the offset that hangs
each block from the channel carried it to every shape of the block. The offsets are now rounded
to the 5 nm grid like every shape, and the same trial passes.

21. Chain function error with the extracted cell
================================================

With the extracted cell in the chain, the function bench reads 3.15 to 3.71 % at tt and 2.22 to
2.88 % at ss_cold over the four gain codes, where the schematic without wire loads reads 0.80
to 1.35 % at tt; the row allows 10 %. At tt, gain code 0, the held output's gain fell from
-0.981 to -0.968 and its offset moved from -1.7 to -4.1 mV. Runs of the same deck with parts of
the extracted wiring taken out read 2.91 % without the wiring of X, 1.68 % without that of N and
0.86 % without any, while merging the fingers back into single devices changed nothing, so the
wiring on the held nodes, not the drawing of the devices, makes the difference. Of X's 95 fF
outside CAZ, 32 fF is to the pair's own d1 and tail; of N's 50 fF, 22 fF is to O over Ch's
fingers and 19 fF to VSS, most of it Ch's bottom plate.

22. hdc settling hot at 1.4 V
=============================

The settling bench read 4.58 % at ss_hot_lv and 1.76 % at ff_hot_lv, both from the first cell,
which had been sized at ss_cold. At ss_hot_lv (Rin low) full scale is about 4.4 uA, 0.84 of the
saturation current of eight 1/16 um units there, so a rising step took O 207 mV above VX, where
the units' conductance was 12 uS. The slow root of the sample loop, near
Ch/g1 + (gs + g1)/(wu g1), grew to about 100 ns. The units are now 1.1/16 um (three quarters of
saturation there) and Ch is 0.53 pF. The rising step at ss_hot_lv settles to 0.04 % and the cell's
own time constant there is under 50 ns. A smaller Ch was tried: at 0.41 pF the pole at S2 (about
1.2 pF) comes ahead of the Ch zero and A2's sample margin fell to 57 degrees at ss_hot_lv.

23. Op-amp margin hot at 1.4 V
==============================

The loop-gain bench at ss_hot_lv read 47.7 degrees for A2 in auto-zero, 52.4 for A3 and 55.5 for
A1 in auto-zero, while ss_cold, tt and ff_hot had more than 55. The second stage's gm falls hot, so
the 3.9 kohm nulling resistor, close to 1/gm6, gave almost no zero. The resistor is now about
9 kohm (0.35/8 um), and SW1 is 0.6/0.15 um, whose lower resistance with A2's 1 pF input moves a
pole out of the auto-zero loop. The lowest op-amp margin over the five corners, the four gain codes
and ss_cold at 1.95 V is now 62.0 degrees (A2 in auto-zero, ss_hot_lv). The cost is a zero under
the GBW when cold: alone in unity gain with 2 pF the op-amp has 48 degrees at ss_cold, which no
instance in this stage sees, because each has feedback division or heavier load.

24. Auto-zero memory through SW2
================================

When SW1 closes, the held value jumps X and, through CAZ, P. The 0.42/0.5 um SW2 did not bring P
back to VX within the 125 ns of auto-zero, and what stayed on CAZ followed the previous sample:
1.5 mV at P per 100 mV held at ss_hot_lv and 0.13 mV at tt, read from a copy of the settling deck
that saves P. It acts as a gain error that depends on the last sample. SW2 is now 0.6/0.4 um,
which leaves 1.05 mV at ss_hot_lv; a 0.95/0.3 um SW2 left 0.46 mV but cost 3 to 7 dB of THD at
gain code 3. Note 8's reason for the weak SW2 (a zero in the auto-zero loop)
no longer holds, because SW1 and the nulling resistor now keep that loop at 62 degrees or more.

25. Units on a model bin edge
=============================

A unit written w=1 and the same unit written with a parameter equal to 1 picked neighbouring bins
of the kit's nfet_01v8 (W = 1 um is an edge between bins). The current differed by 0.6 %, and the
settling figure at ss_hot_lv moved from 4.58 % to 4.28 %, because the rising step there sat at the
knee of the units' saturation. The hdc units are now 1.1 um wide, inside one bin, so the drawn and
extracted widths select the same model as the schematic. SW2 (0.95 um) is also kept off the edge.

26. Hold pedestal and the smaller Ch
====================================

With Ch at 0.41 pF, the input offset at tt without mismatch (offset bench) rose from 0.31 to
0.45 mV, because SW's charge on Ch is the hold pedestal and grows as 1/Ch. A 1 um SW1 added
another 0.04 mV. Ch is 0.53 pF, SW is the minimum 0.42/0.15 um and SW1 0.6/0.15 um; the offset
reads 0.36 mV.

27. Settling row limited outside the cell
=========================================

With the sizes of notes 22 to 26 the settling bench reads 0.37 % (tt), 0.11 % (ss_cold),
0.28 % (ff_hot), 2.45 % (ss_hot_lv) and 0.78 % (ff_hot_lv). The rising step settles within
0.33 % at every corner; the falling step sets the figure at the two hot low-supply corners. There
V1 rises about 230 mV above VX at -FS, where the divider and output units of the v-to-i converter
are nearly saturated, and V1 is still about 4 mV short at the end of the sample window at ss_hot_lv.
At tt the figure is set by drift of the chain after the step, not by the cell: between the end of
the first window and the reference 2 us later V1 moves 0.2 mV and VX 0.04 mV, against a swing of
V near 60 mV. The following were tried on the schematic and not kept:

* stronger hdc units (0.75/9, 1.2/12 um): ss_hot_lv improves, tt rises to 0.6 to 0.65 %,
  because the swing of V shrinks while the chain's drift stays;
* VX at about 0.42 of the pinch-off voltage (upper divider device twice the lower): ss_hot_lv
  0.43 to 0.55 %, tt 0.51 to 0.53 %, op-amp gain 53 dB at ff_hot_lv, and 65 mV less drain room
  for the DC sink amplifier;
* a VX divider with twice the current: VX drift falls, tt reads 0.46 %;
* divider and output units of the v-to-i converter at 1.2/10 um, tried in a copy only: the falling
  step at ss_hot_lv reads 0.29 %, the rising one 4.2 %, because the larger conductance at S2 slows
  the hdc sample loop.

The row stays missed at ss_hot_lv and ff_hot_lv on the schematic.

28. A gain change spoiled one conversion
========================================

With the enables updated at the period start, inside A2's auto-zero, the first conversion with a
new code was off by 1.6 to 1.8 % of full scale. The gain-change bench (DC input, codes changed in
a sample window, before a period edge and on both sides of the enable edge) gave at tt:

* enables at 750 ns, as A1's normal path closes: 2.29 %, because VOUT moved inside VALID;
* enables at 875 ns, as VALID falls: 2.22 %, because the A1 auto-zero that served the first new
  conversion had run with the old code;
* enables at 625 ns, inside A1's auto-zero, with VALID held low over the old code's last
  conversion: 1.17 %, because the divider's gate charge landed on A1's input in auto-zero;
* enables at 500 ns, as the sample ends, with the same VALID rule: 0.53 %.

The last is kept. In that run every conversion after a change was the old or the new settled
output within 0.05 % of full scale, except after the change from 0 to 18 dB, where the first
conversion was 1.07 mV (0.53 %) and the second 0.3 mV short. There seven
divider units turn off at once, their gate charge pulls S1 down by a few hundred millivolts while
A1's normal path is open, and V1 needs two periods to recover. These figures are from the
schematic before the hdc and DC sink changes of notes 22 to 27; the row stays on the pending list.

29. Switch overdrive at slow and cold
=====================================

The headroom bench read VGS - VTH of the switches at the end of a sample window at ss_cold with
the kit's own threshold (@m[vth], schematic): 0.12 V for SW and 0.13 V for SWn and A1's normal
path switch, against the 0.3 V that the specification sets. The kit's 0.15 um nfet_01v8 reads
VTH 0.92 V at ss, -40 C with its source at VX = 0.36 V, where the plan had assumed about 0.7 V.
Its threshold falls with length (0.79 V at 0.5 um) and an lvt device at 0.5 um reads 0.68 V, which
keeps 0.36 V of overdrive. Two attempts were simulated:

* A1's four switches as lvt at L = 0.5 um: input offset 0.13 mV at tt (from 0.31 mV), but the
  settling figure at tt rose from 0.35 to 0.67 %, because the larger switch charge moved V1 after
  each step;
* hdc's four switches as lvt at L = 0.35 to 0.4 um as well: settling at tt 0.80 %, input offset
  0.49 mV at tt.

Neither was kept, and the shortfall stands on the pending list. The chain still works at ss_cold
with these switches (function error 3.5 % at gain code 3, settling 0.19 % extracted), because each
switch carries only a capacitor's charging current.

30. Coupling of O and of the phase lines onto the held nodes
============================================================

On the drawing of note 21 the function bench now reads 0.76 and 1.10 % at tt, gain codes 0 and
3, and 3.89 to 2.96 % at ss_cold over the four codes (extracted). Those readings are low by
chance. The eight held samples take inputs between 50 and 74 mV, so the held output's offset of
-2.5 mV made up for a gain 3.4 % short. A straight line through the held samples of tt, gain
code 0, gives a gain of -0.966 and an offset of -2.5 mV (extracted) against -0.980 and -0.4 mV
(schematic), and the output offset bench reads -2.76 mV against -0.64 mV. Runs of the extracted
deck with single couplings taken out show where both come from. Without the 11.6 fF between X
and O the gain is -0.976, because that capacitor feeds O back to X past Ch and CAZ, so N is no
longer held still as O moves. Without the couplings of the phase lines to X, N and P (0.37, 0.88
and 0.78 fF) the output offset is -0.05 mV, and those of X, N and P alone move it by 1.07, 1.18
and 0.47 mV. The edge of a phase line puts charge on a held node, as a switch's own overlap
does. The 32 fF from X to d1 and tail moves the gain by 0.02 points and the offset by 0.05 mV.
Most of it lies inside the input pair, between the gate fingers and the contacts of their
12.5 um drains and sources, and stays with the devices as drawn.

31. Held nodes routed apart from O and the phase lines
======================================================

The drawing now keeps X, P and N short and away from the nets that move. The switch block takes
its phase lines out to the left and down to port labels below the block, and its other nets to
the right and up. Its rows are stacked SW1, SW2, SWn and SW from the channel down, so that no
bus of a moving net passes under a strap of X, P or N. The drains and sources of the input pair
leave below the rows, so that X's bar and bus above them meet no column of d1, d2 or tail. X is
the outer strap of the op-amp block, with VX beside it, and takes the lowest channel track,
which VX covers over its 13 um. CAZ's top plate (X) leaves through a lane beside A2's X strap,
Ch's bottom plate straight above the switch block's strap of O, and CAZ's bottom plate as near
the switch block as the plate reaches. Ch's plates are exchanged, so that the bottom plate, over
the substrate, is on O, which A2 drives, and N has the shielded top plate. X to O fell from 11.6
to 0.80 fF and the phase lines to X from 0.37 to 0.07 fF, to N from 0.88 to 0.24 fF and to P
from 0.78 to 0.28 fF (extracted). At tt, gain code 0, the fitted gain of the function bench
became -0.976 and the output offset bench read -1.38 mV (extracted).

32. Met3 of the bottom plates shorted to VSS
============================================

The first match of that drawing found O and P joined to VSS. The VSS sheet under the capacitor
ring had been drawn from the row's lower edge instead of the ring's, 3.5 um lower, which put the
level of the drops on the VSS track, where the met2 straps from the bottom plates touched it. The
sheet starts at the ring again.

33. Dummy heads beside the switch gates
=======================================

Of the 0.24 fF left between N and the phase lines, most came from the switch rows themselves. A
VSS strap now runs between the phase straps and the devices, and another between the straps of N
and IN. That took N to PS from 0.133 to 0.089 fF, P to PAZN from 0.188 to 0.133 fF, X to PAZ1
from 0.067 to 0.032 fF and N to IN from 3.8 to 1.3 fF. The dummy gates' heads, poly and li tied
to N or P, sat in the same band as the phase gate's contact bar, 0.22 um from it. The switch
rows now have their dummy heads in the band on the other side of the row, which took N to PS to
0.031 fF, N to PAZN from 0.094 to 0.036 fF and P to PAZN to 0.071 fF (extracted). With the strip
of note 34 the output offset bench reads -0.57 mV at tt, gain code 0 (extracted), against
-0.64 mV on the schematic.

34. Strip between CAZ and Ch too near the plates
================================================

A VSS strip between CAZ and Ch, under X's lane, first gave 33 errors of capm.11 in Magic's rules (a MIM
plate at least 1.34 um from unrelated met3) and four x.1b OFFGRID vertices on met3 in the
KLayout deck. The strip was 0.9 um from each plate in the 2.5 um gap of the ring, and the holes
of the VSS sheet had corners off the 5 nm grid. CAZ and Ch are now 4.2 um apart, each hole is
1.6 um larger than its plates, and the holes' corners are rounded to the grid. X to O fell from
0.78 to 0.64 fF (extracted).

35. Settling without the coupling from O to X
=============================================

The first full ``signoff run`` of the hdc configuration on the new drawing read 0.645, 0.467,
0.610, 4.87 and 1.68 % settling error at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv
(extracted). The same bench on the drawing of note 21 now reads 0.818, 0.484, 0.778, 4.57 and
1.62 % (extracted), and on the schematic 0.700, 0.486, 0.624, 4.51 and 1.54 %, so the row is
missed at every corner on the present sizes. The 11.6 fF from O to X had sped the settling at
ss_hot_lv, and the new extraction with it put back reads 4.36 % there and 0.59 % at tt. Taking
out the 22 fF between N and O that Ch's top-plate fingers add read 4.46 % at ss_hot_lv. CAZ and
Ch now have one met4 finger each through the middle of their row instead of a finger every 4 um,
which took X to P from 65 to 14 fF, N to O from 22 to 5 fF and the wiring from 942 to 871 fF.
The whole ``signoff run`` then reads 0.646, 0.450, 0.625, 4.62 and 1.70 % (extracted), with DRC
and LVS clean and the planted fault caught by LVS.

The function bench reads 1.68, 1.88, 1.87 and 1.06 % at tt over the four gain codes and 4.72,
4.68, 4.37 and 3.66 % at ss_cold (extracted), against 1.40, 1.57, 1.60 and 0.94 % and 4.44,
4.40, 4.11 and 3.48 % on the schematic. Its fitted gain at tt, gain code 0, is -0.977 and its
offset -0.4 mV (extracted), and the output offset bench reads -0.64 mV at tt, gain code 0
(extracted). Before the finger change, runs of the extraction with couplings taken out put
0.07 points of the gain left at tt on X to O, 0.4 of its 0.64 fF in the switch block at SW1,
0.09 points on P's bottom plate to the substrate (34 fF) and 0.06 points on X to P.

36. Chain gain low at ff, 125 C, 1.4 V
======================================

With the DC sink of the folded amplifier the function error at ff_hot_lv fell from 47 to 172 %
to 7.95 to 10.01 % (extracted hdc, whole run), and 7.9 % with the hdc schematic at gain code 0.
A straight-line fit through the held samples gives a gain of 0.925 at gain code 0 and 0.909 at
gain code 3 there, against 0.978 at tt, with offsets under 0.6 mV. The same corner at 27 C reads
2.4 % and ff_hot at 1.95 V 0.9 %, so the loss needs both the heat and the low supply. The
crossings record gives the op-amp input pairs 0.18 to 0.20 V of drain at that corner, against
0.39 V at ss_cold; whether their loss of gain is the whole cause had not been shown. Notes 50 to
53 trace the loss to A2's auto-zero memory and to the op-amp's first-stage gain, and mend both.

37. DC sink amplifier without drain room at 125 C and 1.4 V
===========================================================

The sink loop's pMOS pair drove an nMOS mirror whose diode sat at the sinks' gate voltage. At ff,
125 C, 1.4 V the tail is only 0.88 V (VX 0.43 V plus the pair's VSG), so the pair kept 0.06 to
0.15 V of drain, both pair devices fell into triode, the loop lost its gain and the replica node
sat 11.6 mV below VX in the cell's own operating point (13.4 mV in the chain). That error lands
one to one on the input: the offset bench read -13.1 mV and the function bench 47 to 172 %
there. The pair now folds into nMOS sinks (1.7 uA each, a 10/60 stack) at 0.29 to 0.43 V,
through cascodes on VC, into a 0.2 uA pMOS mirror, so the output node is free to sit at the
sinks' gate voltage. Over the five corners and slow, cold, 1.95 V every amplifier device keeps
65 mV or more over VDSAT (the top device of each fold stack is the least), the pair keeps 0.45
to 1.18 V of drain, and the replica node is within 0.15 mV of VX. Offset bench, no mismatch:
-0.21 mV at ff_hot_lv, 0.11 mV at tt (0.31 mV before).

38. DC sink loop margin at slow, cold, 1.95 V
=============================================

The loop crossed at 190 kHz there with 53 degrees: the sinks' own long channels and the pair's
gate capacitance on the replica node each cost about 14 degrees at the crossing. The SNK and
SRC copies now take the gate through 12 kohm, so two thirds of the gate charge leave the loop
above about 400 kHz, which makes a zero near the crossing; no DC flows in the resistor, so the
copies stay exact. The loop-gain bench reads 61.7 degrees at ss_cold with vdd = 1.95 and 63.9,
69.3, 66.0, 72.8 and 73.4 degrees at ss_cold, tt, ff_hot_lv, ss_hot_lv and ff_hot (worst of the
two sinks and the four gain codes). Those runs also had the 50 kohm VX resistor of note 41, which
was not kept; the landed sink's margins are those of the whole run in the datasheet.

39. Folded DC sink amplifier slewed at its fold current
=======================================================

With the folded amplifier the start-up bench first read 26.3 us at ss_cold and never became
ready at ff_hot_lv. Two causes: the 1 uA fold bias took about 10 us to charge the fold sinks'
26 pF of gates, and once xpx carries more than its fold sink, fx floods and the tail turns back
into xpa, so AMP rises at only twice the 0.2 uA fold current. The fold sinks were made smaller
(10/60) on a 2 uA bias, and a start-up kick sources 4 uA into AMP while fx sits above fa or the
sink gates are below about a third of Idc; in operation both detectors are off and the switch is a
standard-threshold device, so nothing reaches AMP. A first detector of fx against fa alone, with
a 2/1 device, never held the kick on at ff_hot_lv, where fx rises only 0.57 V above fa. Start-up
now reads 13.3, 10.3, 11.3, 13.3 and 8.3 us (tt, ss_cold, ff_hot, ss_hot_lv, ff_hot_lv).

40. Copy error set by the sink cascodes
=======================================

A 100-sample mismatch run of the cell alone at tt put the SNK copy 0.32 % from the replica at 3
sigma. With every device but the cascodes matched, the error stayed 0.32 %: the stacks sit near
the edge of saturation, so a cascode's threshold moves the stack's drain and its current. The
cascodes are now 40/4 (same W/L, four times the area); SNK reads 0.19 % at tt and 0.25 % at
ss_cold. The SRC copy still reads 0.7 to 1.0 % at 3 sigma, set by its 80/20 pMOS mirror, which
reaches the input only through the source resistance (about 0.07 mV at 1 kohm).

41. VX loaded by the sink pairs
===============================

With the folded sink in place the function bench still read 10.6 % at ff_hot_lv, 18 dB. The same
run with the sinks replaced by an ideal replica and copies (an exploratory deck) read 9.3 %, and 10.0 %
once 4 pF were hung on VX for each sink: the pairs' gate capacitance on VX (about 4 pF each by
estimate, as large as VX's own decoupling) makes the error, not the sinks' currents. With 50 kohm in the VX input of each
pair, as the replica input sees through its resistor, function read 9.1 % at
ff_hot_lv and 5.5 % at ss_hot_lv (18 dB). The change moves the margins of the other loops that
share VX: A3 at ss_hot_lv 52.5 to 51.0 degrees and A2 sampling at ff_hot 63.3 to 59.0, while
A2 in auto-zero at ss_hot_lv rises from 47.7 to 50.0. The resistor was not taken into the landed
cell, because it came after the whole run of the stage had started; it stays a candidate fix of
note 36.

42. Converter offset bench
==========================

The v-to-i converter is measured in a copy of the stage, with a current meter between its output
and S2, and its offset is the source voltage that its output current stands for (slope from a
2 mV step of the source). In the first 30-sample run at tt two samples had not settled before a
step at 16 us: A1 starts railed from the operating point and takes up to 13 periods to recover.
The step is now at 22 us.

43. Hold pedestal of SW at the output
=====================================

Without mismatch the output offset bench read -2.33, -2.33, -2.35 and -2.49 mV at tt over the
four gain codes (extracted) and -1.94 mV at gain code 0 on the schematic, so most of the offset
arose after the gain divider. A copy of the schematic deck at tt, gain code 0, that saves the held
nodes showed where. At the end of the sample window O was 0.32 mV above VX. At the fall of VALID
it was 0.77 mV above VX, while S3 sat 0.10 mV above it. Between the two instants the charge held
by N and P with Ch and CAZ fell by about 0.29 fC, which is the part of SW's channel and overlap
charge that lands on N as SW opens. That charge moves O by about 0.5 mV over Ch, and M2 turns
the step into an output current that Rf reads as about -1.6 mV.

Two further copies showed the scale. With Ch doubled to 1.06 pF the offset read -1.13 mV, so
about 1.6 mV of it goes as 1/Ch. With a shorted 0.42/0.15 um dummy on N, driven by an ideal
inverse of PS for this test only, it read +1.85 mV, and with SW widened to 0.84 um beside that
dummy -0.08 mV.

44. Dummy switch with an inverter in the cell
=============================================

No phase of the sequencer is low when SW opens and high through VALID, so the inverse of PS,
PSB, is made in hdc by a small inverter (0.84/0.35 um lvt pMOS, 0.42/0.15 um nMOS) fed from PS.
Its delay turns the dummy on only after SW is off, and every bench that drives PS drives the
dummy too, without a new port. The drawing places the inverter at the foot of the switch block,
its pMOS in an n-well of its own, and the dummy row between SW and SWn. DRC and LVS were clean
at the first run.

With SW at 0.84 um and the dummy at 0.42 um the output offset at gain code 0 read -0.09, +0.25
and +1.20 mV at tt, ss_cold and ff_hot_lv on the schematic, against -1.94, -0.69 and +0.40 mV
before. The extracted cell read +0.55 mV at tt (+0.43 mV at gain code 3), +0.68 mV at ss_cold and
+1.30 mV at ff_hot_lv. Beside the device's own overlap, the drawn dummy's gate couples 0.09 fF
to N, so the cancellation overshoots. Copies of the extracted deck with SW's width alone changed
read -0.16 mV (1.0 um) and -1.10 mV (1.2 um) at tt, and +0.25 and +1.00 mV at ss_cold and
ff_hot_lv with 1.0 um.

45. SW at 0.98 um
=================

SW is now 0.98 um wide, which keeps it inside the model bin below 1 um. The output offset bench
without mismatch reads as the table below gives (extracted).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
   * - tt
     - -0.12 mV
     - -0.12 mV
     - -0.14 mV
     - -0.27 mV
   * - ss_cold
     - +0.28 mV
     - +0.15 mV
     - -0.09 mV
     - -0.60 mV
   * - ff_hot_lv
     - +1.02 mV
     - +1.00 mV
     - +0.96 mV
     - +0.93 mV

Before the change the same bench read -2.33, -0.95 and +0.12 mV at gain code 0 (tt, ss_cold,
ff_hot_lv, extracted). A straight line through the four codes puts the output term at -0.08,
+0.41 and +1.03 mV and an input term at -0.02, -0.13 and -0.01 mV. At ff_hot_lv the output
term is A3's (note 46), which SW's pedestal of about -0.9 mV had hidden before.

The wider SW also speeds the sample loop where its overdrive is least. The stage's settling
bench reads 0.359 % at tt and 0.545 % at ss_hot_lv (extracted), against 0.332 % and 2.65 %
before. At ss_hot_lv the falling step went from 2.65 to 0.46 %. At tt the rising step went from
0.33 to 0.36 %. In a copy with the dummy's gate held at VSS the rising step read 0.32 % (the
falling one 0.39 %), and in one with SW back at 0.42 um beside the dummy 0.36 %, so the dummy's
own edges cost about 0.04 points there. The
whole ``signoff run`` of the hdc configuration, clean in DRC and LVS, reads 0.359, 0.039, 0.274,
0.545 and 0.997 % at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv (extracted), against 0.33,
0.14, 0.34, 2.65 and 1.09 % before, so the row is still missed at the two hot corners at 1.4 V.

The function bench reads 2.21 and 2.23 % at tt, gain codes 0 and 3, against 1.21 and 1.17 %
before (extracted hdc). A straight line through its held samples gives the same gain as before
(-0.979 against -0.978 at gain code 0, -7.852 against -7.843 at gain code 3) and an offset of
+0.07 and +0.25 mV in place of -2.12 and -1.94 mV. The bench's inputs lie between 50 and 74 mV
at gain code 0, so the old offset had hidden most of the gain shortfall, as in note 30.

Without mismatch the offset bench reads 0.03 mV at tt, against 0.31 mV before. With 30 mismatch
samples at tt the offset row reads 2.60 mV (mean 0.03 mV, sigma 0.86 mV), against 2.65 mV in the
last whole run. Two runs of five samples with different seeds read 2.87 and 3.23 mV, and 2.14
and 2.79 mV before the change. The draws move with every device added to the netlist, so five
samples of the two designs are not the same draws, and only the 30-sample figure is compared.

46. Output term of A3 at 125 C and 1.4 V
========================================

At ff_hot_lv the output term comes from A3 rather than from hdc. On the schematic with the
dummy of note 44, S3 sat 0.43 mV above VX at the fall of VALID (0.18 mV at ss_cold, 0.10 mV at tt) while O
was 0.10 mV above it. An offset at S3 reaches the output multiplied by about 1 + Rf g(M2), about
three there. A copy with a source that lowered A3's VX input by 0.43 mV read -0.16 mV in place
of +1.20 mV.
The offset is the op-amp's own and not its load's. In a copy where the i-to-v DC sink's spare
SRC copy sourced Idc into VOUT, so that A3 carried no DC, the output read +2.46 mV at ff_hot_lv
and +0.56 mV at tt, with S3 0.82 mV above VX at ff_hot_lv. That copy was not kept. A1 and A2
lose the same offset to their auto-zero, and A2 holds X 1.0 mV above VX at that corner
(schematic). A copy with the op-amp's second-stage device xn6 at 56/2 um, the mirror's length,
moved A3's offset at S3 from +0.43 to -0.66 mV at ff_hot_lv and from +0.10 to -0.23 mV at tt,
and A2's auto-zeroed offset from 1.03 to -0.24 mV at ff_hot_lv, so most of the op-amp's own
offset comes from the second stage's shorter length, and the 7 uA that A3 sources through Rf
adds about -0.4 mV there. That copy was not kept either, because its margins were not run, and
the term is not cut.

47. THD at 18 dB, hot at 1.4 V
==============================

The thd bench read -39.2 dB at ss_hot_lv, gain code 3 (extracted), with the second, third and
fourth harmonics at -41.2, -45.1 and -48.5 dB. The hdc schematic read -38.3 dB there, so the
drawing is not the cause, and the other codes read -48.0 to -48.9 dB. A copy of the deck that
saves the inner nodes (schematic) showed the error at S1. At the end of the hdc sample window S1
lay between 0.80 mV below and 0.52 mV above VX, and the second harmonic of that error is -40 dB
against the 24.5 mV input. At gain code 0 the same error is -66 dB against the input, and S2, N,
O and S3 behaved alike at both codes.

A1's normal path is open from 500 to 750 ns. In its auto-zero V1 sits at VX, so the single
divider unit of code 3 carries almost no current and S1 follows the input through Rin. At -FS,
S1 was 18 mV below VX when the path closed, and V1 had to climb from 448 to about 640 mV. The
loop that does this has a DC feedback of one unit against Rin, with the unit near saturation at
that end, and X1 received only half of S1's error through CAZ1 (0.99 pF), which works against
A1's own input capacitance. V1 rose at about 0.8 V/us, and S1 was still 0.8 mV below VX when the
window closed and 0.3 mV above it at +FS.

48. Larger auto-zero capacitor of A1
====================================

The candidates were screened with a five-level DC staircase at the input (four periods a level,
schematic, ss_hot_lv, 18 dB), whose held outputs give a static estimate of the distortion. The
baseline read -37.5 dB, with S1 0.76 mV below VX at -FS. The estimates of the candidates are
listed below.

* The feedforward capacitor of the always-on divider unit removed: -42.5 dB, S1 0.51 mV low. Its
  0.13 pF adds Cl/g to the slow time constant of A1's loop, g being the unit's conductance
  seen from V1.
* A1's bias doubled by a second leg in biasmir: -43.7 dB, S1 0.32 mV low. It would cost about
  75 uA of supply current at tt, past the specification's limit.
* CAZ1 at 2.9 pF, so that X1 gets three quarters of S1's error: -43.2 dB, S1 0.11 mV low.
* CAZ1 at 2.9 pF with the feedforward capacitor removed: -47.2 dB, S1 within 0.1 mV.

On the thd bench (extracted) CAZ1 at 2.9 pF read -46.6 dB at ss_hot_lv, 18 dB, with the
harmonics at -51.6, -51.8 and -51.0 dB, and -64.5 dB at tt, 18 dB. Removing the feedforward capacitor
as well read -47.3 dB, but A1's normal-path margin at 18 dB fell from 75.6 to 57.0 degrees at
ss_cold and from 75.9 to 59.8 degrees at tt, so the capacitor stays. With CAZ1 at 2.9 pF the
lowest margin of the loop-gain bench over the five corners and codes 0 and 3 was 63.2 degrees
(A1's normal path, ss_hot_lv, 0 dB), and 63.9 degrees at ss_cold, 1.95 V (a DC sink).

The figures at ss_hot_lv, 18 dB in this note come from copies of the decks run outside
``signoff sim``, without its start-up file. The final netlist read -46.8 dB that way and
-46.3 dB in ``signoff sim``, so figures of the two kinds differ by about 0.5 dB.

49. VX kicked by A1's auto-zero
===============================

The larger CAZ1 cost the other codes at ss_hot_lv, which read -46.2, -46.5 and -47.4 dB at
codes 0 to 2 (extracted), and -50.2 against -53.0 dB at code 0 on the schematic (copies). When
A1's auto-zero starts, X1 is pulled towards V1 and drives P1 through CAZ1, and xsb passes that
charge into VX. At code 0 VX jumped by +6.8 and -3.8 mV at -FS and +FS with 0.99 pF, and by
+11.4 and -5.4 mV with 2.9 pF. A second, smaller kick follows when the normal path closes at
750 ns. What was left of both at the end of VALID was 0.37 mV of fundamental on VX, against
0.16 mV before (schematic, code 0), and VX is the reference of A3 and of the held node O.

The VX decoupling is now 8.2 pF instead of 4 pF, which gave 1.0 to 1.1 dB back at codes 0 to 2.
A VX divider with twice the current as well, tried in copies, read 0.9 dB worse at code 0 and
0.7 dB better at 18 dB than the capacitor alone, and was not kept. Only capacitors changed. The
headroom bench (hdc schematic, 18 dB, both signs of full scale) at ss_cold, ss_hot_lv and
ff_hot_lv reads the switch overdrives of the crossings record within 1 mV, and every op-amp pair
keeps 0.15 V or more of drain room. With both changes the benches read as shown in the table
below (extracted, ``signoff sim``).

=========  ============  =========  =============================================
bench      corner        gain code  figure
=========  ============  =========  =============================================
thd        ss_hot_lv     0 to 3     -47.3, -47.7, -48.3 and -46.3 dB
thd        tt            3          -67.4 dB
thd        ss_cold       0 and 3    -61.2 and -68.1 dB
thd        ff_hot        3          -66.1 dB
thd        ff_hot_lv     3          -56.0 dB (gain step 0.79 dB, as before)
function   ss_hot_lv     3          2.18 %
settling   ss_hot_lv     0          2.83 % (2.65 % before the changes)
startup    ss_hot_lv                13.3 us
offset     tt            3          0.30 mV without mismatch (0.31 mV before)
loopgain   five corners  0 and 3    63.1 degrees or more, 64.3 at ss_cold, 1.95 V
=========  ============  =========  =============================================

The settling row stays missed at ss_hot_lv. The extracted cell still reads about 4 dB below the
schematic at code 0 (-48.6 against -53.0 dB before these changes, copies), and the staircase
shows a memory of about 1 mV at the output that lasts more than four periods after a full-scale
level. Neither has been traced.

50. Auto-zero memory at ff, 125 C, 1.4 V
========================================

The loss of note 36 was traced on the schematic at ff_hot_lv, gain code 0, in a copy of the
function deck with zero-volt probes in Rin, the divider, the v-to-i output device, M1, M2 and Rf,
and with P, X, N, S1 and S2 saved. The fitted chain gain was 0.931 (function 7.9 %), and two
copies lost most of it: the v-to-i output device against the divider (0.972) and M2 against the
v-to-i output (0.968). Both straddle S2, which sat 11 mV per volt of input from VX at the end of
the sample window, 2.4 % of the swing of V and O. Most of that was already on P when A2's
auto-zero ended: -9.5 mV per volt of input at 120 ns, against -0.2 mV at tt. When SW1 closes on
the held value, X and, through CAZ, P are kicked, and P returns through SW2 with a time constant
of about 50 ns at ff_hot_lv against 18 ns at tt. What is left at 125 ns stays on CAZ and follows
the last held sample, as in note 24, and at this corner it is about twice what note 24 found at
ss_hot_lv. Three SW2 sizes were simulated on the schematic with the op-amp of the time, at gain
code 0:

* 1.2/0.4 um: P -2.7 mV per volt at the end of the auto-zero, function 4.74 %;
* an lvt device of 0.6/0.4 um: -5.3 mV per volt, 5.87 %;
* 2.4/0.4 um: under 0.1 mV per volt, 3.89 %.

With SW2 at 2.4/0.4 um and the extracted cell, the function bench read 3.43 and 5.40 % at gain
codes 0 and 3 at ff_hot_lv, and the THD bench at gain code 3 there read a gain error of 0.37 dB
and a THD of -51.7 dB. Note 52 gives the size that was kept.

51. Op-amp gain at ff, 125 C, 1.4 V
===================================

After note 50, gain code 3 still read 6.04 % at ff_hot_lv (schematic). Rin carried 3.3 % less
current than the input asked for, because S1 followed the input by 30 mV per volt. V1 swings
eight times the input at 18 dB, and A1 in place had an effective gain of about 210 there (X1
against V1 at the end of the sample window). The op-amp alone had 62.0 dB of DC gain at
ff_hot_lv against 74.7 dB at tt, and 41.3 against 54.2 dB with 12 kohm of load, about what the
16 units of A1 or A2 present. The first stage made the difference. The pair's drain sat 0.19 V
from its tail, 0.08 V above VDSAT, so the pair's gds was 8.0 uS against 1.8 uS at tt and the
stage's gain 20 against 73. That drain is the mirror's VGS, so the mirror and the second stage
are now lvt nMOS. At the old 16/2 and 28/1 um the pair kept 0.30 V, the loaded gain rose to
48.5 dB and the function bench read 1.99 % at gain code 3 (schematic), but the op-amp's offset
sigma rose from 1.05 to 1.45 mV (60 seeds of the op-amp alone as a follower at tt), because the
kit's lvt nMOS matches 1.6 times worse for the same area. The mirror is now 22.6/2.83 um, the
same W/L at twice the area, which gives 1.11 mV and a loaded gain of 49.4, 53.8, 54.4, 51.3 and
52.8 dB at ff_hot_lv, tt, ss_cold, ss_hot_lv and ff_hot. With SW2 at 2.4/0.4 um and the
extracted cell the function bench read 0.94 and 2.14 % at gain codes 0 and 3 at ff_hot_lv.

Two other changes were tried and not kept. A wider auto-zero switch on P1 (xsb 2/0.15 um)
changed nothing (4.46 against 4.74 % with SW2 at 1.2/0.4 um), so the error at S1 comes from A1's
gain and not from its auto-zero. A larger CAZ1 (31 by 31 um) took gain code 3 from 6.04 to 5.12 %
with the standard mirror and from 1.99 to 1.21 % with the lvt one, but CAZ1 sits in both of A1's
loops and the lvt mirror alone meets the row.

52. A2 auto-zero margin with a wider SW2
========================================

With SW2 at 2.4/0.4 um and the lvt op-amp, the loop-gain bench read 48.2 degrees for A2 in
auto-zero at ss_hot_lv, and 51.3 degrees with the standard op-amp (schematic), where the last
whole run's lowest margin at ss_hot_lv was 64.4 degrees. A strong SW2 holds CAZ's bottom plate
at VX inside A2's crossover, so CAZ loads X through SW1 and adds a pole near
1/(R_SW1 (C_X + CAZ)). A wider SW1 restores the margin, but its charge on X is the residual
offset. With SW1 at 1.2/0.15 um the output offset rose by 0.16 mV (tt, extracted, no mismatch)
and the offset row read 3.03 mV at tt over its 30 samples (extracted), so SW1 stays 0.6/0.15 um.
The sizes below were simulated with the lvt op-amp on the schematic; the function figure is
from ff_hot_lv, gain code 3, and the margin is A2's in auto-zero at ss_hot_lv.

.. list-table::
   :header-rows: 1

   * - SW1 (um)
     - SW2 (um)
     - Function
     - A2 auto-zero margin
   * - 0.6/0.15
     - 1.2/0.4
     - 3.44 %
     - 58.4 deg
   * - 0.6/0.15
     - 1.6/0.4
     - 2.86 %
     - 53.6 deg
   * - 0.6/0.15
     - 2.4/0.4
     - 2.77 %
     - 48.2 deg
   * - 0.9/0.15
     - 1.6/0.4
     - 3.22 %
     - 61.9 deg
   * - 0.9/0.15
     - 2.4/0.4
     - 3.19 %
     - 56.5 deg
   * - 1.2/0.15
     - 2.4/0.4
     - 3.06 %
     - 61.6 deg

With SW2 at 1.2/0.4 um and SW1 at 0.6/0.15 um the offset row read 2.91 mV at tt over its 30
samples (sigma 0.917 mV, extracted), against 2.65 mV (sigma 0.83 mV) in the last whole run. By
estimate the lvt mirror adds only about 0.02 mV to that sigma through A3. The kit's lvt nMOS
model draws two numbers where the standard one draws one, so the two netlists get different
draws, and that is the likelier cause of the rest. Note 53 gives the size that was kept.

53. Offset sample that did not settle at ss_cold
================================================

With SW2 at 1.2/0.4 um the offset row at ss_cold had no value for sample 10 of 30 (extracted):
its held output wandered by 5 to 27 uV from period to period after the first five, and one
period jumped by 150 uV, so it never met the measurement's 20 uV a period. Rerun alone, the
sample gave the same waveform, and VX, VCM, both sink gates and both start-up detectors stayed
within 1 uV of their final values, while X1, V1 and O moved with the output. The same sample
with SW2 at 0.6/0.4 or 0.9/0.4 um settled, in 6 and 4 periods, to an input offset of 1.07 and
1.12 mV. These two runs, like the next figures, edit SW2's width in the extraction of the
1.2 um drawing. With the lvt op-amp the function bench at ff_hot_lv, gain code 3, reads 6.49,
4.29 and 3.02 % with SW2 at 0.6, 0.9 and 1.2 um. SW2 is now 0.9/0.4 um. The cause
of the wander at 1.2 um was not found.

With SW2 at 0.9/0.4 um, SW1 at 0.6/0.15 um and the lvt op-amp, the rows below were run with the
extracted cell; the other rows and corners were not run on this state.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
   * - function, gain codes 0 to 3
     - ff_hot_lv
     - 3.00, 3.10, 3.41, 4.30 %
   * - function, gain codes 0 to 3
     - tt
     - 0.31, 0.28, 0.27, 0.26 %
   * - gain step, gain codes 0 to 3
     - ff_hot_lv
     - 0.30, 0.28, 0.29, 0.34 dB
   * - gain step, gain codes 0 to 3
     - tt
     - 0.20, 0.18, 0.16, 0.12 dB
   * - THD, gain codes 0 to 3
     - ff_hot_lv
     - -57.2, -59.9, -60.1, -53.8 dB
   * - THD, gain codes 0 to 3
     - tt
     - -62.2, -64.1, -65.0, -68.0 dB
   * - settling
     - ff_hot_lv, ss_hot_lv
     - 0.62, 2.77 %
   * - offset, 30 samples
     - ss_cold
     - 2.88 mV
   * - phase margin, lowest
     - ss_cold (1.95 V), ss_hot_lv
     - 65.9 (63.9), 62.6 deg

54. THD at 18 dB after the three changes were combined
======================================================

The changes of notes 44 and 45 (SW's dummy), 48 and 49 (CAZ1 and the VX decoupling) and 51 to 53
(the lvt op-amp load and SW2 at 0.9/0.4 um) were each made on the design before the others. At
ss_hot_lv, gain code 3, the thd bench read -46.3 dB with the changes of notes 48 and 49 alone,
and -39.3 dB once all three were merged (extracted hdc, ``signoff sim``). Runs of the merged
cells with one change backed out read as listed below, all at ss_hot_lv, gain code 3, extracted.

==============================================  ========
Cells                                           THD
==============================================  ========
all three changes                               -39.3 dB
SW2 back at 0.6/0.4 um                          -42.2 dB
op-amp load back to standard nMOS               -40.1 dB
SW back at 0.42/0.15 um, no dummy               -42.3 dB
notes 44, 45, 48 and 49, SW2 at 0.6/0.4 um      -42.9 dB
notes 48 and 49 alone                           -46.3 dB
==============================================  ========

No single change accounts for the loss, and each of the three costs 1 to 3 dB on top of the
others, so the error that note 47 found at S1 sits close to the limit and moves with any load on
S2 and with A1's loop. SW2 at 0.6/0.4 um would also take the gain step at ff_hot_lv, gain code 3,
to 0.53 dB, past its 0.5 dB limit. The cells stay as merged and the THD row stays open.

55. Margins and gain change after the merge
===========================================

The whole run of commit 4bde8f9, with the three changes of note 54 together, read 55.3 degrees as
the lowest op-amp margin (ss_hot_lv, gain code 2), against 62.6 and 63.1 degrees with the gain
changes or the THD changes alone and 64.4 degrees before either. The gain-change row read 4.68 %
at ss_hot_lv and 1.25 % at ff_hot_lv, against 1.57 and 2.46 % before. The settling row moved from
0.33 to 0.484 % at tt and from 2.65 to 0.448 % at ss_hot_lv (extracted). None of these shifts has
been traced to one of the changes; the row is met but with little margin, and the other two stay
on the pending list.

56. Mismatch records lost their first corner
============================================

The first run of ``make offset-gain`` gave both corners the same run folder, and signoff empties
its folder at each start, so the samples of tt were gone before their mean could be read, while
the printed summary gives only the range and sigma. Each corner now has a folder of its own, and
scripts/sample_stats.py prints the mean, sigma and \|mean\| + 3 sigma of every figure. The gaindc
bench prints its figures in its run log and once for each gain code, so the script reads run.log
where there is no post.log and keeps each repeated print as a figure of its own.

57. Held value carried through A2's auto-zero
=============================================

In the gain-change deck at ss_hot_lv (signoff sim, cells of commit 4bde8f9, which read 4.68 % of
full scale) the first marked conversion after a change from 0 to 18 dB was 9.4 mV short of the
settled output. A copy of that
run that saves the inner nodes traced most of it to hdc.
At the end of every sample with the code held at 18 dB, N sat 2.0 mV above VX and CAZ held
-1.7 mV, while in the first sample with the new code N sat at -0.1 mV and CAZ held +0.3 mV.
A2's auto-zero starts with O at the held value (about 190 mV above VX there). X follows O through
SW1, overshot to 57 mV and kicked P through CAZ to 35 mV, and 125 ns later X was still 1.4 mV from
its final value. What stays on CAZ is about 1 % of the last held value, and O at the end of the
first sample with the new code was 15.5 mV short of its later value, while N differed by 2.1 mV,
because the SM units are strongly nonlinear at 1.4 V. Each sample therefore carried part of the
one before.

Copies of the extraction with one device edited gave the figures below for the gain-change deck
at ss_hot_lv (worst first conversion, % of full scale).

=============================================  ========
hdc as edited                                  Figure
=============================================  ========
as drawn (SW1 0.6/0.15 um, SW2 0.9/0.4 um)     4.68 %
SW2 at 1.8/0.4 um or 0.9/0.15 um               about 10 %
SW1 at 1.2/0.15 um                             2.04 %
SW1 at 2.4/0.15 um, dummy 1.2/0.15 um on X     1.52 %
=============================================  ========

A longer auto-zero of A1 (562.5 to 750 ns, normal path at 812.5 ns) left the first conversion
within 0.4 mV of the drawn cell's, so A1's window was not the cause. SW1's charge on X as it opens
is the residual offset (note 52), so a shorted dummy on X, driven by an inverter of PAZ1 in the
cell, takes it back. The output offset at tt and 18 dB without mismatch (outoffset deck, edited
extraction) read 0.40 mV before and 1.61, -0.09 and 3.33 mV with dummies of 1.2, 0.8 and 1.6 um,
so the dummy is 0.84/0.15 um. With the 1.2 um dummy the THD at ss_hot_lv and 18 dB read -42.3 dB
against -39.3 dB, and the loop-gain deck at ss_hot_lv, gain code 2 (schematic) read 57.2 degrees
for A2 in sample and 79.3 for A2 in auto-zero, against 55.3 and 62.3. SW1 is now 2.4/0.15 um
with the 0.84/0.15 um dummy, drawn.

58. Settling at ff_hot with the dummy on X
==========================================

With the cell of note 57 drawn, signoff run of signoff/hdc.toml read the settling row at 0.473,
0.016, 0.690, 0.373 and 0.157 % at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv (extracted),
against 0.484, 0.030, 0.352, 0.448 and 0.083 % before. Copies of the ff_hot run read 0.341 %
with the dummy taken out of the extraction, and 0.342 % with SW1 also back at 0.6 um, so the
dummy alone moved ff_hot. The bench's reference run holds A2's auto-zero idle for 2.3 us after
each step, and X then drifts with the junction leakage of its diffusion. The dummy's drawn
diffusion, as extracted, leaks 84 pA at ff, 125 C with 0.68 V on it (operating point of the
device alone), and the reference crept by 0.5 mV over the long window against 0.2 mV without
the dummy. In normal periods X is restored every 1 us, and the windows after the first stayed
within 0.04 mV of each other in all three netlists. In each of them the first window after the
rising step read 0.5 mV above the later windows (0.6 % of the 84 mV step of V). That memory of
the chain is left as found; the row stays open. With the clock stopped 800 ns into a period, VOUT drooped by
20.9 mV at ff_hot and 13.3 mV at ff_hot_lv over 10 us (``make clockstop`` at commit 5f943d0),
against 14.3 and 8.9 mV with the cell of commit 4bde8f9, which is the same leakage acting for
longer.

59. First conversion with a new code
====================================

With the cell of note 57 the gain-change bench (signoff sim, commit f618f33 cells with VALID low
for one conversion) read 1.62 % at ss_hot_lv and 0.29 % at tt. At ss_hot_lv the first
conversion after the change from 0 to 18 dB was 3.2 mV short of the settled output and the second
0.7 mV short; after the change from 18 to 6 dB they were 1.0 and 0.2 mV off. What is left comes
from the v-to-i converter. In the copy of note 57, V1 at the end of the first sample with the new
code was 2.4 mV (1.8 %) short of its later value and S1 sat 0.3 mV off, because CAZ1 held 0.15 mV
less than after the auto-zeros that followed. That auto-zero runs 60 ns after seven divider units
turn off and pull S1 down by 68 mV, and the longer A1 window of note 57 did not change it. The
sequencer now keeps VALID low over the first conversion with the new code as well, so the first
marked conversion after a change is the second one with the new code, two periods after the code
is taken. The whole run's figures for the row are in the pending list or the characteristics.

60. SW2 after the wider SW1
===========================

The whole run of commit f618f33 read the gain-change row at 0.527 % (ff_hot_lv) and 0.371 %
(ss_hot_lv), the settling row at 0.690 % (ff_hot) and THD at -41.8 dB (ss_hot_lv, 18 dB). In the
settling deck at ss_hot_lv the first window after the rising step still read 2.7 mV above the
windows that followed it, so part of the held value still stayed on CAZ. Three copies of that run
were made to find where:

* enables taken at 750 ns instead of 500 ns, with VALID low over the conversion in which the code
  changes and the next one: gain change 0.621 % at ff_hot_lv and 0.454 % at ss_hot_lv, so the
  code stays taken at 500 ns;
* S1 held at a copy of VX through an ideal switch during A1's auto-zero, so that A1 carries no
  input current there (diagnosis only): the first window still read 2.7 mV high, so A1 was not
  the cause;
* SW2 widened or shortened in the extraction: the first window read 1.46 mV high with
  1.8/0.4 um and 1.14 mV with 0.9/0.15 um.

With SW1 at 2.4 um, SW2 is the slower path. P is kicked through CAZ when SW1 closes and must
return to VX through SW2 within the 125 ns window. The 0.9/0.15 um device has 2.7 times the
conductance per unit of gate area and a third of the channel charge of the 0.9/0.4 um one. Copies
of the whole run's decks with that SW2 read, against the drawn 0.9/0.4 um cell:

==========================================================  ===============  ===============
Figure                                                      SW2 0.9/0.4 um   SW2 0.9/0.15 um
==========================================================  ===============  ===============
gain change, ss_hot_lv                                      0.371 %          0.272 %
gain change, ff_hot_lv                                      0.527 %          0.196 %
THD, ss_hot_lv, 18 dB                                       -41.8 dB         -42.2 dB
output offset, tt, 18 dB, no mismatch                       0.245 mV         0.171 mV
settling, tt and ff_hot                                     0.473, 0.690 %   0.464, 0.677 %
lowest margin, ss_hot_lv, 12 dB (A2 in sample, schematic)   56.7 deg         56.9 deg
A2 in auto-zero at ss_hot_lv, 12 dB (schematic)             79.3 deg         74.7 deg
==========================================================  ===============  ===============

SW2 is now 0.9/0.15 um, drawn. Its overdrive at ss_cold is that of the other 0.15 um switches,
which the switch-overdrive item on the pending list covers. Drawn and extracted, signoff run of
signoff/hdc.toml read the settling row at 0.464, 0.035, 0.684, 0.394 and 0.188 % at tt, ss_cold,
ff_hot, ss_hot_lv and ff_hot_lv. In that run at tt, V rose by 0.30 mV over the last 200 ns of the
first window after the step, then read 0.31 mV lower at the end of every later window, and the
reference run, without A2's auto-zero, went on rising to 0.24 mV above the first window. The
tail inside the window and what CAZ still carries both remain, and the row stays open.

61. Datasheet runs
==================

The supply-rejection bench puts its 10 mV tone in series with the supply source, which chain.inc
held as a fixed source. The stage with its sequencer now sits in stage.inc, and chain.inc adds
the fixed supply to it, so the other chain benches simulate the same netlist as before.

The first ``make psrr`` ran gain code 0 at 10 kHz alone and stopped, because make splits the
arguments of ``$(call record,...)`` at every comma and ``--at gcode=0,3`` lost its second code.
The records pass such lists through variables (ENDS, RIPPLE_TONES, TONES), as SIGNS and CODES
already did.

The first ``make settling-plot`` wrote no picture. ``signoff sim`` exits non-zero when the tt
settling row is missed (0.464 %), and the record's shell stops at the first failing command. The
plot records now write the exit status and go on, while a run that leaves no waveform still stops
the plot script.

The gain-frequency fit first took the source's amplitude as its input and read 0 dB at 1 kHz as
-0.39 dB, of which the 1 kohm source resistance against the 50 kohm Rin takes 0.17 dB. The fit
now takes the tone of VIN at the same held-sample times, which reads -0.21 dB.

62. Parameters of the real-number model
=======================================

The model bench (``signoff sim signoff/baseband.toml model``) first read the op-amp's gain from
DC sweeps of an inverter about VX. The differences it needed were 0.1 to 0.4 mV, finer than
reltol resolves on 0.58 V, and it read gains of 28 and 1.3 at tt. Every small-signal ratio of
the bench now comes from an AC run at 1 Hz with one source on at a time.

Rin, read as the ratio of its drop to that of one divider unit with the unit's conductance taken
from the divider cell alone, came out 2.3 % above Rf at ss_hot_lv (46.2 against 45.1 kohm). The
DC sink's copy at S1 adds its output conductance to the unit at gain code 3. The ratio is now
read at codes 0 and 3, and the difference of the two over the difference of the divider's
conductances leaves the sink out.

The chain's gain error (-0.18 to -0.22 dB at tt in the gaindc bench) does not come from the
op-amps' DC gain. AC runs at 1 Hz read 1290 for A2 (the op-amp alone, its gain at two loads
taken to the 16 units of M1 and M2) and 1350 for A3 (in the i-to-v converter).
A copy of the bench's chain deck that saves the inner nodes (tt, gain code 0, schematic with the
extracted hdc) traced it to S2 and S3. At the end of the sample window S2 moved 0.21 mV against
27.9 mV of O, which is an A2 of 132, and at the VALID fall S3 moved 0.16 mV against VX for
96 mV of VOUT, an A3 of 598. What A2's auto-zero leaves of the last held value stays on CAZ and
follows that value (notes 24 and 57), so it acts as a loss of loop gain. The model therefore
takes 1/A of each op-amp as it acts in place, from a run of the signal path (v-to-i, hdc and
i-to-v driven by pulse phases through the stage's own drivers) at gain codes 0 and 3. A1 is read
at both codes, and the model runs 1/A1 linearly in the unit count between them, since A1's load
is k + 8 units. At ss_hot_lv S1 moved by under 10 uV, and its sign varied, so the bench carries
1/A rather than A.

Two fixtures of that run failed first. A resistor from S2 to VX in place of the v-to-i
converter's output conductance carried the held current into VX through the hold, and VX moved
11 mV. With both op-amps out of auto-zero at the operating point, X and X1 floated and VX was
still settling 3.5 us into the run. The hdc now takes a current source alone, and the run starts
with both op-amps in auto-zero.

With these parameter runs the model's gain of every code stands 0.01 to 0.10 dB above the
chain's (schematic with the extracted hdc), and the worst code read 0.060, 0.036, 0.095, 0.058
and 0.037 dB at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv (signoff sim of the model bench,
commit 0292d10; tt again at commit c3980ab). Each run took 2.0 to 2.7 minutes on one core, two
thirds of it in the chain's 44 us transient.

63. VALID after reset
=====================

The logic bench around the model asserted reset in each half cycle with a new gain code and
compared every conversion that VALID marked with the last one of the same code. After a reset
with code 0 that followed code 3, the first marked conversion was 0.85 to 0.88 mV from the
settled output, outside the bench's 0.8 mV (the 0.4 % settling limit of the 200 mV full scale).
Reset cleared the blanking counter, so VALID marked the first conversion after release, whose
sample started from a held value of the old code and settled over one window only (model at the
tt parameters of the model bench, time constant 62.6 ns, 0.68 % of a 126 mV step). Reset now
loads the counter with two, as a code change does, so the first two conversions after release
are blanked. The bench then read no failures, and the planted enable_edge fault still gave 150.

64. Distortion of the real-number model
=======================================

The model had no device nonlinearity, and its THD below A3's output limits was the arithmetic
floor (about -185 dB). Its one nonlinear term is now the even-order error that A1 leaves at S1 as
the sample window closes. After each auto-zero V1 starts from VX and climbs through the divider
units, whose current bends with V1 towards pinch-off (thesis section 2.3, eq. 2-3), and note 47
found the loop least settled at -FS with gain code 3, where one unit carries the Rin current. The
path run of the model bench now holds the input at zero, +FS and -FS (400 mVpp out) for three
periods each after its two small levels, and the bench writes CURVE_A1 for codes 0 and 3, S1's
even part over that of V1 squared. The model runs it linearly in the unit count, as it does 1/A1.
An even term leaves the gain between two levels of opposite sign unchanged, and the model bench
read the same worst gain error as before at tt, ss_hot_lv and ff_hot_lv (0.060, 0.058 and
0.037 dB, ``signoff sim`` of the model bench at commit f16a56a).

The table below gives S1 against VX at the window's end in the path run, with the curvature read
from the small levels (FS/4) and from full scale.

=========  ====  ======================  ==============  =============  =============
corner     code  S1 at 0, +FS, -FS (uV)  V1 at +FS, -FS  curve, FS/4    curve, FS
=========  ====  ======================  ==============  =============  =============
tt         0     20, 69, -31             -61, 69 mV      6.0e-3 /V      -0.2e-3 /V
tt         3     8, 47, -40              -61, 69 mV      4.3e-3 /V      -1.0e-3 /V
ss_hot_lv  0     76, 98, 128             -134, 245 mV    2.8e-3 /V      0.9e-3 /V
ss_hot_lv  3     70, -1, -199            -134, 228 mV    -5.7e-3 /V     -4.9e-3 /V
ff_hot_lv  0     -15, 442, -451          -89, 118 mV     0.6e-3 /V      1.0e-3 /V
ff_hot_lv  3     -42, 407, -653          -87, 113 mV     -8.3e-3 /V     -8.0e-3 /V
=========  ====  ======================  ==============  =============  =============

At gain code 3 of the two low-voltage corners the two sizes agree within 15 %, so the bend is a
static property of A1's loop. At tt S1's even part is a few microvolts, and the two sizes differ
in sign, so the tt curvature is at the resolution of the run and only bounds the term.

The other candidates were not taken. The held node O bends as V1 does (+61 and -54 mV at tt),
but M2 returns the same bend (thesis section 2.2), so the model keeps O linear. The hdc's time
constant was not measured for both signs of step, and the SM units' current limit was not read;
the model's swing limit is still A3's.

The path run's output at the VALID fall was first read as a static HD2 estimate of the path, and
gave -37 dB at tt. Each level still held about 4 % of the level before it after three periods
(the zero level read 2.1 mV above VCM after a +48 mV output), which is the memory that A2's
auto-zero keeps of the held value (note 57) and not distortion. The bench does not report it.

The model's THD at 400 mVpp, 15.625 kHz, is compared below with the transistor chain's (thd bench
of the signoff run in the characteristics table, schematic with the extracted hdc).

=========  =======================  ============================================
corner     model, codes 0 and 3     transistors
=========  =======================  ============================================
tt         -101.3 and -78.2 dB      -54.3 dB or better at every code
ss_hot_lv  -76.8 and -50.0 dB       -47.8 to -52.8 dB at codes 0 to 2, -41.7 dB
                                    at code 3
=========  =======================  ============================================

The model follows the chain's code dependence, with code 3 at ss_hot_lv the worst by far, and it is
optimistic everywhere. At ss_hot_lv it reads -65.5 and -56.6 dB at codes 1 and 2, so it lies 4 to 9
dB below the chain at codes 2 and 3 and 13 dB or more below at codes 0 and 1. At tt its -78.2 dB at
code 3 is 24 dB below -54.3 dB, the chain's worst figure outside ss_hot_lv. Three parts of the
chain's distortion are not in it. The odd part of S1's error grows faster than linear (at
ss_hot_lv, code 3 it is -19 uV at FS/4 and +99 uV at FS), a third harmonic of about -55 dB. S1 also
settles while the input moves in a tone. Note 47 read -0.80 and +0.52 mV at S1 at the two ends of a
tone, whose even part alone gives a second harmonic of about -51 dB, and -40 dB from the tone
itself. The kicks of VX by A1's auto-zero (note 49) act on every code. The records are ``make
model-thd`` at tt and ``make model-thd MODEL_CORNER=ss_hot_lv`` (commit f16a56a), and ``make model-
thd-plot`` draws both.

The model-bode record takes the phase against the input as the sample window closes, and the
gainfreq bench against VIN at the VALID fall, 375 ns later. ``make gainfreq-plot`` therefore moves
the model's phase by 360 f times 375 ns before drawing it under the bench's points, and at 400 kHz
the two then differ by 2.6 degrees at code 0 and 0.7 degrees at code 3 (model at tt, commit
f16a56a, against the gainfreq record of commit eb2a37a). The model's gain at 1 kHz lies 0.07 and
0.02 dB above the bench's at codes 0 and 3. Above 100 kHz the model's gain falls (-0.34 dB at
400 kHz, code 0) while the chain's rises (-0.06 dB), a difference that the model does not cover.

65. Supply rejection at 100 kHz
===============================

``make psrr`` (commit 33977c0, extracted hdc) read the tone at VOUT against VCM as 460 uV and
309 uV at 10 kHz and 4.52 mV and 2.60 mV at 100 kHz, gain codes 0 and 3, for 10 mV on VDD. The
residue led VDD by about 90 degrees and rose 20 dB per decade. The cells are unchanged at commit
78ed0e3, where ``signoff sim signoff/baseband.toml psrr --corner tt --at gcode=0 --at
ftone=100000`` (extracted hdc) read 4.52 mV again. Unless named otherwise, every figure below
comes from copies of that run folder (schematic chain, extracted hdc, tt, code 0, 100 kHz),
simulated over two tone periods from 20 us and read by the bench's own post step. In each copy a
second, clean supply feeds every block but the group named, which keeps the tone. These split
supplies are diagnostic only. The phase is that of the output tone against the VDD tone at the
held samples.

The output tone with the tone on one group at a time is listed below.

========================================================  ==============  ==============
Group with the tone                                       Output          Phase
========================================================  ==============  ==============
whole supply (the bench)                                  4.52 mV         +87 deg
A2, whole op-amp (drawn)                                  12.61 mV        +79 deg
A2, n-well of the input pair alone                        12.48 mV        +79 deg
everything except A2's input-pair n-well                  8.07 mV         -106 deg
vcmdiv                                                    9.34 mV         -141 deg
vxdiv                                                     4.96 mV         -14 deg
A1, whole op-amp                                          3.49 mV         -117 deg
DC sink of itov, of vtoi                                  1.33, 1.23 mV   +51, +45 deg
hdc wiring capacitance to VDD (extracted) and dummies     0.37 mV
SM unit gates of hdc, of vtoi (with the divider)          0.04, 0.13 mV
phase drivers, enable drivers                             0.10, 0.13 mV
hdc's two inverters                                       0.09 mV
A3, IBIAS source                                          0.05, 0.02 mV
========================================================  ==============  ==============

The fourteen single-group copies add as phasors to 4.52 mV at +87 degrees, so the split is
linear. Alone, vxdiv or vcmdiv moves VX or VCM without the other, and the DC sinks carry
VCM - VX to the output. With the whole supply VX follows 0.468 of the tone and VCM 0.507.

The path is the n-well of the auto-zeroed op-amps' input pairs. The lvt pair sits in weak
inversion with its well on VDD, where the gate couples to the body. One 200/2 um side at
12.5 uA with its gate at 0.57 V reads cgb 0.50 pF and cgs 0.35 pF with gmbs/gm 0.19 (operating
point of the kit device at tt). The tail moves with the well by gmbs/gm, so the well reaches
the gate through Cp = 0.50 + 0.35 x 0.19 = 0.57 pF. After A2's
auto-zero ends at 125 ns, X floats and the loop holds it at VX. A change of VDD - VX then puts
Cp times that change onto CAZ (2.1 pF) during the sample, and onto CAZ and Ch (0.53 pF) in series
during the hold. O therefore moves against VX by Cp/CAZ times the change from 125 to 500 ns
plus Cp (1/CAZ + 1/Ch) times the change from 500 to 875 ns. A1's X1 floats in the same way from
687.5 ns, and the error on CAZ1 (2.9 pF) at the sample 812.5 ns later moves S1. The error is a
difference of VDD across a fixed window, which is why it grows with frequency and leads.

At 100 kHz, with VDD - VX carrying 0.532 of the 10 mV tone, O moves by 0.57 pF x 0.532 x
0.665/pF x 10 mV = 2.0 mV at the VALID fall (0.17 of the tone during the hold alone), and M2
into Rf turns that into 2.0 mV x 50 kohm x 66 uS = 6.7 mV at +81 degrees. S1 moves by
0.57/2.9 x 0.532 x 0.505 x 10 mV = 0.53 mV, which reaches VOUT through the output units and
Rin as (g_o + g_o/(g_d Rin)) Rf, 4 times at code 0 and 11 times at code 3, so 2.1 mV at
-118 degrees. The two add to 4.7 mV at +89 degrees at code 0 (4.52 mV at +87 measured) and to
2.2 mV at code 3 (2.60 mV measured).

The fix is to tie each input pair's n-well to its common source, so that the well follows the
input common mode (VX) instead of VDD. The copies below tie the pair's body to the tail in all
four op-amps, A2's drawn pair included. They are diagnostic, and their op-amp is not the drawn
one.

The output tone with the pairs' wells on VDD and on their tail is listed below.

================================  ==============  ==============  ==============
Copy                              Wells on VDD    Wells on tail   Change
================================  ==============  ==============  ==============
tt, code 0, 100 kHz               4.52 mV         0.28 mV         -24 dB
tt, code 3, 100 kHz               2.60 mV         1.48 mV         -4.9 dB
tt, code 0, 10 kHz                460 uV          10.8 uV         -32.6 dB
ss_hot_lv, code 0, 100 kHz        2.43 mV         0.23 mV         -20 dB
================================  ==============  ==============  ==============

The tt figures with the wells on VDD at code 3 and at 10 kHz are those of ``make psrr``, and the
10 kHz copy runs the bench's own single period. The ss_hot_lv pair are copies of ``signoff sim``
of the same bench at ss_hot_lv (commit 78ed0e3, extracted hdc), which read 2.42 mV over its four
periods.

At code 3 the copy with the wells on the tail keeps 1.48 mV (34.6 dB input-referred). Split
once more, the DC sink of vtoi alone gives 7.43 mV at +54 degrees there and everything else
6.20 mV at -119 degrees, so the sink's own supply path, which enters at the input and is
multiplied by the gain, is what is left. Its mechanism inside the sink was not found.

Two other changes were tried and made it worse. VX's 8.2 pF moved from VSS to VDD gave
6.46 mV, because VCM - VX then carries 0.19 of the tone into both DC sinks. On top of the op-amp
change, the DC sinks' pair wells tied to their own tail gave 1.58 mV at code 0 and 5.42 mV at
code 3.

The op-amp change was not made. The op-amp cell is also the schematic of A2, which is drawn in
hdc, so the pair needs its own n-well tied to the tail in the drawing and a new LVS match. When
it is made, the well's capacitance to the substrate loads the tail node, and the loop-gain,
settling, THD and offset rows must be run again, because the pair loses its body effect.

66. Settling of the cell alone at full scale
============================================

The settling row of the hdc configuration now runs its own bench (hdc_settling), in which V1 is
a bench source at VX plus the corner's full-scale level and drives the eight v-to-i output units
into IN, with the i-to-v converter and its DC sink on OUT and the stage's phase sources and
drivers. The full-scale level of each sign is the voltage at which eight copies of the output
units carry 200 mV over a copy of Rf's nine segments into a copy of VX, read in the run itself,
so it follows VX and the corner's resistors. The levels read are listed below (V1 - VX, ``signoff
sim`` of the bench).

=========  ==============  ==============
corner     into S2         out of S2
=========  ==============  ==============
tt         +61.6 mV        -54.7 mV
ss_cold    +67.1 mV        -54.0 mV
ff_hot     +87.1 mV        -76.1 mV
ss_hot_lv  +201.1 mV       -122.0 mV
ff_hot_lv  +105.1 mV       -81.3 mV
=========  ==============  ==============

At ss_hot_lv the output units are near saturation, so the level into S2 is much larger than the
other one. A first version of the bench took VX from a DC operating point, where VX sat at
0.739 V instead of the 0.572 V of the running stage at tt, and found +106 and -78 mV there.

The settling figure is now the larger of two errors of the first window after each step, in %
of V's move over that window: against the long window of the reference run, as before, and
against the settled periodic output, the mean of V at the end of windows 4 to 8 after the step.
The reference run idles A2's auto-zero, so its long window carries the same memory of the last
held value as the first window and cannot show it. The stage deck runs to 28 us, so that eight
windows follow each step.

With the cell of commit a2c59c9 the bench read 0.857, 1.186, 0.749, 0.888 and 1.470 % at tt,
ss_cold, ff_hot, ss_hot_lv and ff_hot_lv (schematic), and 0.970 % at tt (extracted). Against
the long window alone the figures were 0.086, 0.125, 0.219, 0.888 and 0.161 %, so the periodic
output set the figure everywhere but ss_hot_lv. The stage deck with that cell read 0.756 % at
tt (0.464 % against the long window, extracted).

67. Held value carried to CAZ by the i-to-v converter
=====================================================

A copy of the tt run of note 66 (extracted) that saves the inner nodes shows the path. During
A2's auto-zero O falls from the held value to VX, so M2's current into S3 stops and A3 has to
move VOUT by up to 200 mV. At the end of the auto-zero (124 ns) S3 was still 5.5 mV from VX in
the windows that followed a full-scale hold, against 0.06 mV in the first window after the
step. A2 sources M2's current g2 (O - S3) through its closed-loop output impedance, so X, and
with it what CAZ stores, sat 0.14 mV higher (0.530 against 0.387 mV). The next conversion then
moved by about 0.7 % of the last one. A copy with S3 held at an ideal copy of VX (diagnostic
only) left 0.03 and 0.07 mV between the first window and the periodic output, against 0.43 and
0.64 mV.

Two unit switches now cut the path. SM2 lies between M2 and OUT and SM1 between IN and M1, both
2/0.15 um at VX, and both open while PAZ1 is high, driven by the PAZ1B inverter that already
serves SW1's dummy. During the auto-zero A2 then drives no unit current, and S3 and S2 reach
neither X nor CAZ. SM1 matches SM2, so the two stacks see the same terminal voltages and M2
still copies M1 exactly. In copies of the schematic runs, the figure with SM1 and SM2 alone read
0.101 % at tt (0.010 % against the periodic output), 0.463 % at ss_cold, 0.222 % at ff_hot,
1.633 % at ss_hot_lv and 0.699 % at ff_hot_lv.

What is left comes from the kick that SW1 passes to X when it closes on O at the held value. X
jumps by about a third of the held value, P follows through CAZ, and SW2 returns P's charge into
VX, whose 8.2 pF is restored only slowly by the divider. At ff_hot_lv, 124 ns into the
auto-zero, X differed by 0.08 mV and VX by 0.11 mV between the first window and the later ones.
The copies below were run on the schematic with SM1 and SM2 in place (the figure, then the
error against the periodic output).

=======================================================  ========  =========  =========
hdc as edited                                            ss_cold   ss_hot_lv  ff_hot_lv
=======================================================  ========  =========  =========
SW2 1.8/0.15 um                                          0.240 %   0.920 %    0.372 %
SW2 1.8 um, SW1 1.2/0.15 um                              0.162 %   2.892 %    0.166 %
SW2 1.8 um, SW1 0.6/0.15 um                              0.605 %   21.7 %     1.688 %
SW2 2.6/0.15 um                                          0.247 %   0.893 %    0.377 %
SW2 1.8 um, closed from 62.5 ns only (periodic error)    0.306 %   1.194 %    0.546 %
SW2 1.8 um, 8 pF more on VX inside the cell              0.245 %   0.759 %    0.296 %
SW2 1.8 um, into an ideal copy of VX (diagnostic)        0.103 %   0.849 %    0.159 %
=======================================================  ========  =========  =========

A narrower SW1 kicks X less, but below about 1.8 um A2's auto-zero loop rings at ss_hot_lv,
where O starts 200 mV or more from VX: at 124 ns X was still 0.8 mV from its final value with SW1
at 1.2 um. More decoupling on VX and a later SW2 did not help.

A2's auto-zero moved to 937.5-125 ns, with SWn open from 875 ns, was tried in copies of the
bench's phase sources. It read 0.291, 0.432, 0.212, 0.865 and 0.539 % at the five corners with
the cell of commit a2c59c9, and 0.090, 0.127, 0.939 and 0.206 % at tt, ss_cold, ss_hot_lv and
ff_hot_lv with SM1 and SM2 added. The sequencer was not changed. SWn would then open on VALID's
falling edge, the edge at which the ADC samples, and the real-number model holds O only while
PAZN is high, so its output would fall on that same edge.

68. Sample loop at ss_hot_lv with the full-scale V1
===================================================

At ss_hot_lv, with V1 201 mV above VX, the 1.1/16 um units carried full scale near saturation
and O rose 228 mV. The first window after that step ended on a tail of about 80 ns (V 11.5,
5.0, 2.6 and 1.4 mV short at 150, 200, 250 and 312 ns), while the falling step rang and
overshot in the windows that followed. A larger Ch damps the falling step but slows the rising
one, whose slow root is near Ch/g1, and stronger units raise g1 but shrink V's swing, against
which the leakage at 125 C and the auto-zero's memory are counted. The candidates below were
run on the schematic with SM1 and SM2 in place (tt, ss_cold, ff_hot, ss_hot_lv, ff_hot_lv).

=============================================  ====== ======= ====== ========= =========
units, Ch, SW1, SW2                            tt     ss_cold ff_hot ss_hot_lv ff_hot_lv
=============================================  ====== ======= ====== ========= =========
1.1/16, 0.53 pF, 2.4 um, 1.8 um                0.068  0.240   0.172  0.920     0.372
1.1/12, 0.91 pF, 2.4 um, 1.8 um                0.090  0.268   0.242  0.428     0.482
1.1/12, 0.91 pF, 1.8 um, 1.8 um                0.139  0.210   0.260  0.721     0.393
1.1/10, 1.0 pF, 1.6 um, 2.6 um                 0.095  0.197   0.306  0.575     0.356
1.1/10, 1.0 pF, 2.4 um, 2.6 um                 0.078  0.310   0.279  0.292     0.478
1.1/10, 1.0 pF, 1.8 um, 2.6 um                 0.070  0.231   0.300  0.425     0.397
1.1/8, 1.2 pF, 2.4 um, 1.8 um                  0.210  0.305   0.461  0.304     0.506
=============================================  ====== ======= ====== ========= =========

At ss_hot_lv alone, Ch by itself (1.1/16 units) read 1.13, 2.13 and 4.66 % at 0.41, 0.75 and
1.0 pF, and a resistor of 5, 20 and 50 kohm in series with Ch read 0.78, 1.15 and 1.99 %.
The sixth row is drawn: units 1.1/10 um, Ch 22 by 22 um (about 1.0 pF), SW1 1.8/0.15 um and SW2
2.6/0.15 um. SW1's dummy was first scaled to 0.63 um from the 0.84 um measured beside the 2.4 um
SW1. In copies of the outoffset run at tt, gain code 3, without mismatch (extracted, commit
9ccf1e9), dummies of 0.5, 0.63 and 0.8 um read +0.43, +1.12 and +2.01 mV at the output, so the
dummy is now 0.45 um, just above the model bin edge at 0.42 um.

69. Results of the cell with unit switches
==========================================

``signoff run signoff/hdc.toml`` at commit 1ec49ff passed DRC (KLayout deck and Magic), LVS and
extraction, and its planted fault short_o_strap was caught by LVS. The settling row stays missed
at ss_hot_lv and ff_hot_lv. Its figures are listed below (extracted), against the cell of
commit a2c59c9 on the same bench (schematic, note 66).

=========  ==========  ============  ===============  =============
corner     figure      long window   periodic output  a2c59c9
=========  ==========  ============  ===============  =============
tt         0.066 %     0.056 %       0.066 %          0.857 %
ss_cold    0.279 %     0.109 %       0.279 %          1.186 %
ff_hot     0.279 %     0.279 %       0.228 %          0.749 %
ss_hot_lv  0.600 %     0.313 %       0.600 %          0.888 %
ff_hot_lv  0.499 %     0.035 %       0.499 %          1.470 %
=========  ==========  ============  ===============  =============

What is left at ss_hot_lv and ff_hot_lv is the auto-zero kick of note 67 and, at ss_hot_lv, the
first window's own tail of note 68. The attempts that did not close it are the SW1, SW2, VX and
timing copies of note 67 and the unit and Ch copies of note 68.

The memory that is left acts on the samples as y(n) = x(n) - e y(n-1). It was read from the
bench's own runs as the difference between the first window after a step and the periodic
output, once with the previous level at zero (rising step) and once with it at the other sign
(falling step). The two readings of e are listed below (extracted, commit 1ec49ff).

=========  ===============  ================
corner     e, rising step   e, falling step
=========  ===============  ================
tt         0.040 %          0.027 %
ss_cold    0.215 %          0.153 %
ff_hot     0.161 %          0.126 %
ss_hot_lv  0.538 %          0.302 %
ff_hot_lv  0.435 %          0.297 %
=========  ===============  ================

A linear e is the first-order filter 1/(1 + e z^-1) at 1 MS/s. With e = 0.5 % it moves the gain
by -0.043 dB at 15.625 kHz and by +0.035 dB at 400 kHz, and the phase by 0.03 and 0.2 degrees,
so it is a gain and phase error far inside the gain-step and model rows. The two readings differ
by up to 1.8 times, so e also depends on the level. Taken as e0 + k y, the ss_hot_lv readings
give k of about 1.1 % per volt, which with V's swing of about 0.1 V there is a second harmonic
of about -65 dB. The rising reading also holds the first window's own shortfall, so the level
dependence is overstated.

The stage-side figures with this cell (``signoff sim signoff/baseband.toml``, extracted hdc)
are listed below. THD was run with the cell of commit 9ccf1e9, whose SW1 dummy was 0.63 um.

=====================================  =====================  =====================
figure                                 tt                     ss_hot_lv
=====================================  =====================  =====================
THD, gain codes 0 and 3                -66.2, -63.9 dB        -57.1, -43.6 dB
output offset, codes 0 and 3           +0.06, +0.09 mV        +0.14, -0.01 mV
A2 in sample, codes 0 and 3            91.0, 89.8 deg         73.5, 73.5 deg
A2 in hold, codes 0 and 3              102.4, 102.4 deg       88.5, 88.4 deg
A2 in auto-zero, codes 0 and 3         70.2, 70.2 deg         56.1, 56.1 deg
=====================================  =====================  =====================

The output offsets are without mismatch, and the margins come from the loop-gain bench (A2's
loops in place, schematic chain with the extracted hdc). THD at ss_hot_lv and gain code 3 still
misses the -45 dB limit, against -41.7 dB in the last whole run. A2 in auto-zero keeps only 1.1
degrees over the 55 degree limit at ss_hot_lv, against 74.7 degrees with the cell of note 60.
A2's auto-zero loop closes through SW1 onto X, and the wider SW2 holds CAZ's far plate at VX
inside its crossover, as in note 52. SW1 at 2.4 um would give that margin back at the cost of
more leaking diffusion on X and a larger kick (note 67).

The stage settling row (``signoff sim signoff/baseband.toml settling``, extracted hdc, commit
1ec49ff) reads 0.603, 0.151, 0.841, 1.310 and 0.179 % at tt, ss_cold, ff_hot, ss_hot_lv and
ff_hot_lv, against the long window 0.584, 0.151, 0.841, 1.310 and 0.179 %. The cell of commit
a2c59c9 read 0.756 % at tt on the same deck (0.464 % against the long window), and 0.464, 0.035,
0.684, 0.394 and 0.188 % against the long window alone in the last whole run. At tt the long window
and the periodic output now agree within 0.1 mV, and the first window ends 0.14 and 0.27 mV short
of both on a slow tail that the cell alone does not show (0.066 %). That tail is the chain's V1
drift after a step (note 27), which stays the same in millivolts while the stronger units take
V's swing from 61 to 40 mV at tt, so the stage row rose at tt, ff_hot and ss_hot_lv. At ss_hot_lv the first window after the falling step ends 1.2 mV
above the windows that follow, with V1 from the chain, which the cell alone with an ideal V1
does not show.

The full-scale levels of the cell's bench were checked against a copy of the stage settling
run at tt and ss_hot_lv that saves V1, read at the end of windows 4 to 8 after each step. The
chain's V1 sat -59.5 and +67.9 mV from VX at +FS and -FS at tt, against -54.7 and +61.6 mV in
the bench, and -131.1 and +232.5 mV at ss_hot_lv against -122.0 and +201.1 mV. The chain's
output units are still 1/16 um, on the model bin edge, and a unit check at tt gave 4 uA through
eight such units at +69 and -61 mV, which accounts for the difference at tt. The bench's copies
are 1.1/16 um, as the v-to-i output units will be.

The switches and the inverters' nMOS are now off the model bin edges: SWn 1.1 um, SW's dummy
and the two inverter nMOS 0.45 um, SW1's dummy 0.45 um and SM1 and SM2 2 um.

The model bench (``signoff sim signoff/baseband.toml model`` at tt and ss_hot_lv, commit 1ec49ff)
fails with this cell: it read the hdc units' conductance as 7.6e-13 S at tt, so the model's gain
was near zero and model_gain read 96.9 dB at tt and 83.7 dB at ss_hot_lv (limit 0.2 dB). Its DC
fixture holds the hdc with PAZ1 and PAZ2 high, which now opens SM1 and SM2, so M1 carries no
current there. The fixture needs PAZ1 low in that run, with O held by some other means, or the
conductance read in the sample phase of the path run. Its Ch of 0.53 pF is also a fixed value
in the bench, where the cell now has about 1.0 pF. Neither was changed here.

70. Overload testbench and its count
====================================

The overload testbench drove 18 dB alone, and its measurement counted from the first
conversion read after the burst, with the settled value taken from the last two of nine
conversions. At ss_hot_lv the output was still moving at the end of the run, so the recorded
count of nine was the length of the record and not a recovery. The testbench now takes the gain
code as the thd testbench does and holds half scale (100 mV / 2^gcode at the input) before and
after a burst at three times full scale from 10.4 to 14.4 us. It runs 17 conversions past the
burst. The measurement places each conversion at the fall of PS before its read, so the count
starts at the first conversion sampled after the burst whatever the burst's phase, and it fails
when fewer than four conversions follow the last one out of tolerance. The ``--events`` of the
bench entry (10.4 and 14.4 us) are the burst's edges and were kept.

With the cells of commit a2c59c9, ``signoff sim`` of the new testbench at ss_hot_lv (extracted
hdc) read 10 conversions at gain code 3 and 7 at code 0. At code 3 the conversions after the
burst were -9.2, 1.0, 9.6, 10.5, 8.4, 5.7, 3.5, 2.0, 1.0 and 0.44 % of full scale from the
settled value. The five conversions before the burst were still falling from 2.3 to 0.26 %
with the same time constant, 4 to 8 us after reset.

71. Overload memory in VX
=========================

A copy of that run at code 3 (schematic chain, extracted hdc) with the inner nodes saved showed VX 4.4 mV low at the end of the
burst and within 0.1 mV again about 5 us later. Both DC sink loops track VX with a time
constant of about 1.6 us, so their replica nodes fell 3.5 mV and were lowest 2 us after the
burst, when VX had nearly returned. The held output error follows VX minus the replica node of
each sink, eight times over for the v-to-i sink at 18 dB and once for the i-to-v sink. The
sinks stayed linear throughout: the start-up detectors stayed off (kj within 6 mV of VDD), the
fold nodes moved less than 40 mV, the copy cascode drains less than 5 mV and VC 1.1 mV. With VX
on an ideal source the replica nodes moved less than 0.2 mV.

In further copies a zero-volt source in each connection to VX gave the charge that each block
drew from VX in each period. The figures are listed below, positive out of VX.

===================================  ============  ================
Connection to VX                     half scale    during the burst
===================================  ============  ================
hdc (A2 and SW2)                     +0.76 fC      +27 to +65 fC
v-to-i, whole                        -0.9 fC       -0.6 to -6.6 fC
v-to-i, A1's positive input          -0.6 fC       -0.7 to -1.2 fC
v-to-i, A1's auto-zero switch xsb    -0.15 fC      -0.8 to +1.4 fC
v-to-i, DC sink pair                 -0.1 fC       -1.0 to -6.8 fC
i-to-v, whole                        -0.1 fC       -1.3 to -7.6 fC
===================================  ============  ================

During the burst A2's output O sits at 1.33 V and its input X at 0.35 V, and SW1 and SW2 close
on them at each auto-zero, so hdc takes about 55 nA from VX on average. Copies that held one
connection on a clean source at VX's own level read the following recoveries at code 3:

* every connection ideal: 1 conversion (the first -7.5 %, the next -0.24 %);
* hdc's connection alone ideal: 1;
* A1's positive input alone ideal: 10;
* A1's auto-zero switch alone ideal: 9, with the memory of the other sign and twice as large,
  because A1's stored offset then no longer follows VX.

The memory is therefore the charge that hdc's auto-zero takes from VX while A2 is at its rail,
and A1's auto-zero is not its cause. Two clamps were tried in copies of the ss_hot_lv run of
``make overload`` at commit aa5e109, which reads 8 conversions at code 3. A clamp that held V1
above about VX - 0.24 V (an lvt device from S1 to V1 with its gate 0.25 V above VX from an
ideal source) left O at its rail and read 7. A diode-connected lvt device from O to X held O
at 0.77 V, but its current reached VX through X and the auto-zero switches, so VX fell 5.8 mV
and the count was 9.

72. VX divider current and sink loop speed
==========================================

The cells that the memory passes through are the VX divider, whose output resistance was
75 kohm at ss_hot_lv (1.9 uA), and the two DC sink loops. VX sags by the charge that hdc takes
times that resistance, and the sinks follow it with their own lag. The attempts, in copies of
the ss_hot_lv run at code 3 with the cells of commit a2c59c9, read as listed below.

=========================================================  ==========  ===================
Change                                                     Recovery    Note
=========================================================  ==========  ===================
none                                                       10          VX 4.4 mV low
divider at twice the current                               8           VX 1.9 mV low
divider at three times the current                         7           VX 1.0 mV low
twice the divider current, sink tail 6 uA, folds 3.2 uA    5           sink margin 24 deg
=========================================================  ==========  ===================

A faster sink loop was the stronger lever, but with twice its tail and fold currents the
loop-gain testbench at ss_cold, code 0, read 45.3 and 24.1 degrees for the v-to-i and i-to-v
sinks (38.3 and 18.7 degrees at 1.95 V), so the loop was kept as it was. The output resistance
of the divider times its current is about 0.13 V whatever the sizes, because the upper device
runs at VGS = VDD - VX, so only current makes VX stiffer, and three times the present current
would take about 28 uA at ff, -40 C, 1.95 V. The divider now runs at twice its current with two
devices a side at 2.9/20 and 0.95/20 um, off the kit's bin edges. VX moves by +2.8 mV at
ss_hot_lv and +3.6 mV at tt with the new widths, and the divider draws 3.6 uA at ss_hot_lv,
10.4 uA at tt and 18.8 uA at ff, -40 C, 1.95 V, which is over the architecture's 15 uA budget
at that one corner.

``make overload`` at commit aa5e109 (extracted hdc) reads the recoveries listed below, next to
``signoff sim`` of the same testbench with the cells of commit a2c59c9.

==============  ==============  ==============  ==============  ==============
Corner          Code 0 before   Code 0 now      Code 3 before   Code 3 now
==============  ==============  ==============  ==============  ==============
tt              1               1               2               1
ss_cold         1               1               3               3
ff_hot          2               2               4               1
ss_hot_lv       7               5               10              8
ff_hot_lv       2               2               7               5
==============  ==============  ==============  ==============  ==============

The architecture's 3 conversions are missed at ss_hot_lv (both codes) and ff_hot_lv (code 3).
In a copy of the ss_hot_lv run at code 3 VX sags 2.0 mV and is back within 0.1 mV 3 us after
the burst, while the replica nodes are lowest (1.9 mV) 2 us after it. The cut at the cause is
in hdc, where A2's auto-zero must not take charge from VX while O is at its rail.

The rows that these cells bear on were run again at commit e264fb2 (``signoff sim``, extracted
hdc, every other block a schematic, offset without mismatch samples), next to the cells of
commit a2c59c9. They are listed below.

=====================================  ============  =====================  =====================
Bench                                  Corner        Before                 Now
=====================================  ============  =====================  =====================
function, codes 0 and 3                tt            2.98, 3.48 %           3.06, 3.71 %
function, codes 0 and 3                ss_hot_lv     1.74, 0.87 %           1.61, 0.72 %
offset, code 3                         tt            -0.020 mV              -0.066 mV
offset, code 3                         ss_hot_lv     +0.015 mV              +0.000 mV
loopgain, lowest, code 3               ss_hot_lv     56.7 deg (A2 sample)   56.6 deg (A2 sample)
loopgain, lowest, codes 0 and 3        tt            71.8 deg (code 0)      72.3 deg
loopgain, lowest, codes 0 and 3        ss_cold       not run                64.3 deg at 1.95 V
startup                                tt            8.25 us                11.25 us
startup                                ss_hot_lv     13.25 us               12.25 us
startup                                ss_cold       not run                9.25 us
startup                                ff_hot        not run                12.25 us
startup                                ff_hot_lv     not run                9.25 us
thd, codes 0 and 3                     ss_hot_lv     -52.8, -41.7 dB        -54.4, -42.1 dB
supply                                 tt            356.3 uA               354.5 uA
gainstep                               tt            not run                0.023 %
gainstep                               ss_hot_lv     not run                0.227 %
=====================================  ============  =====================  =====================

The DC sink loops read 64.3 and 67.0 degrees at ss_cold, 1.95 V (v-to-i and i-to-v) and 75.2
and 76.0 degrees at ss_hot_lv. The THD row stays missed at ss_hot_lv, code 3, as before. At tt
the start-up is 3 us slower, because the sink loops ring longer after power-up. A copy of that
run with the old divider read 9.25 us, and one without the gate load of note 73 read 10.25 us.

73. Unused source copy of the i-to-v DC sink
============================================

The i-to-v converter's DC sink tied its source output SRC to VDD, where the output device
carried nothing, but the copy and the diode of its mirror still drew Idc. The sink cell is now
split: dcsink_core holds the bias, the replica loop and the SNK copy, and dcsink adds the SRC
copy and its mirror on the copies' gate and cascode bias. The v-to-i converter keeps dcsink and
the i-to-v converter takes dcsink_core. Without the copy's gate charge the i-to-v sink loop
kept 54.9 degrees at tt against 71.8 degrees with it (``signoff sim`` loopgain, codes 0 and 3),
because that charge sets the loop's dominant pole and the zero of the gate resistor. Two
48/20 um channels on the copies' gate with no drain voltage gave 68.6 degrees, and three give
73.5 degrees at tt, 76.0 degrees at ss_hot_lv and 67.0 degrees at ss_cold, 1.95 V, so three
are kept. They carry no current.

The supply testbench at tt reads 356.3 uA with the cells of commit a2c59c9, 349.7 uA
without the copy, and 354.5 uA with the VX divider of note 72 as well.

74. A1's loop at 18 dB with units on the bin edge
=================================================

The thd bench read -41.7 dB at ss_hot_lv, gain code 3 (``signoff sim``, extracted hdc, commit
a2c59c9). A copy of that run which saves S1, V1, X1, P1, S2, O and VX (extracted hdc, run with
``ngspice -b`` in its folder) read -42.2 dB. At the end of the sample window the second harmonic
of S1 against VX was 72 uV and S1's harmonics together were -49.0 dB against the 24.5 mV input,
while S2 carried 88, 90 and 107 uV at the second to fourth harmonics. Both come from V1, which
starts each normal phase at VX after A1's auto-zero and must climb 200 mV at -FS. After the
normal path closed at 750 ns, V1's deficit fell with a time constant of 140 to 160 ns, and
S1 was up to 0.42 mV from VX at the window's end in the periods after -FS.

The slow constant is A1's crossover times the feedback factor from V1 to S1, and at -FS that
factor is the drain conductance of the single divider unit against Rin, the unit's source
conductance and the sink. With the unit at 0.53 uA, 0.225 V across it, its gate at 1.4 V and
its source at VX (ss, 125 C, operating point of the kit device alone), the 1.0/16 um unit reads
gds 1.35 uS with VDSAT 0.376 V. At 1.1/16 um it carries the same current with 0.192 V across it
and reads gds 1.84 uS, so the factor rises by about a third. The divider and output units are now
1.1/16 um, which also takes them off the kit's bin edge at W = 1 um (the two widths fall in
different model bins), and xsn, xsb and the divider's lead-capacitor switches moved to 1.1 and
0.45 um for the same reason.

In a copy of the same deck with the wider units, V1's deficit fell with 114 to 124 ns. S1 still
reached 0.41 mV from VX after -FS, but its second harmonic fell to 45 uV and its harmonics together
to -53.9 dB, and the held output read -47.1 dB.
The thd bench read -46.9 dB at ss_hot_lv, gain code 3 (``signoff sim``, extracted hdc, commit
985a5a0). Notes 75 and 76 give the two other attempts, neither of which was kept.

With the wider units the benches read as listed below (``signoff sim``, extracted hdc, commit
985a5a0 for the first row, 4cf83cc for codes 1 and 2 away from ss_hot_lv and 11f8f60 for the
others, whose cells are the same). The offset figures are without mismatch.

=========  ===============  =========  ==========================================================
bench      corner           gain code  figure
=========  ===============  =========  ==========================================================
thd        ss_hot_lv        0 to 3     -54.3, -53.4, -51.4 and -46.9 dB, gain error 0.16, 0.12,
                                       0.07 and 0.03 dB
thd        tt               0 and 3    -63.0 and -64.0 dB, gain error 0.22 and 0.17 dB
thd        ss_cold          0 and 3    -65.8 and -71.6 dB, gain error 0.21 and 0.18 dB
thd        ff_hot           0 and 3    -65.2 and -65.2 dB, gain error 0.22 and 0.16 dB
thd        ff_hot_lv        0 and 3    -62.8 and -57.1 dB, gain error 0.26 and 0.27 dB
thd        tt, ss_cold,     1 and 2    -64.1 and -63.7, -68.8 and -72.3, -64.2 and -62.8,
           ff_hot,                     -68.1 and -64.3 dB, gain error 0.19 to 0.25 dB
           ff_hot_lv
function   tt               0 and 3    2.94 and 3.51 %
function   ss_hot_lv        0 and 3    1.85 and 0.89 %
offset     tt, ss_hot_lv    3          -0.019 and 0.013 mV
loopgain   ss_hot_lv        0 to 3     lowest 58.6, 58.2, 57.9 and 57.8 deg (A2 in sample); A1
                                       normal 60.2, 69.3, 76.5 and 81.0 deg, A1 in auto-zero 74.6
                                       to 80.2 deg
loopgain   tt               0 and 3    lowest 71.8 deg
gainstep   tt, ss_hot_lv               0.062 and 0.255 %
=========  ===============  =========  ==========================================================

The offset without mismatch moved from 0.25 mV at tt (offset-rs record) to -0.02 mV. xsn and xsb
carry a tenth more channel charge at 1.1 um, but the shift was not traced to either of them. The
mismatch samples of the offset row were not run on these cells.

75. V1 held through A1's auto-zero
==================================

A capacitor CV (28 by 28 um, about 1.6 pF) was placed from V1 to a node B1. Outside the auto-zero
B1 was tied to a reference by a switch on PVAZN, and in the auto-zero xsa joined B1 to X1 in place
of V1, so that A1 closed its auto-zero loop through CV and V1 stayed near the level of the last
sample instead of returning to VX. The figures are from copies of the thd deck at ss_hot_lv, gain
code 3, with the wider units of note 74 (extracted hdc).

* B1 on VX outside the auto-zero: V1 stayed within 25 mV of its sample level through the
  auto-zero, but the held output read -32.4 dB. CV carries CV dV1/dt into VX, about 22 fC a
  period at full scale, and VX read a fundamental of 1.55 mV and a second harmonic of 0.46 mV at
  the VALID fall, against 0.10 and 0.07 mV without CV. VX is the reference of A3 and of O.
* B1 on S1 outside the auto-zero: -36.4 dB. CV then lies across the single divider unit, and with
  the unit's drain conductance at -FS (note 74) it makes a pole of about 0.8 us in the signal
  path whose corner moves with the level. V1's fundamental lagged by a further 3 degrees at
  15.6 kHz and the output's second harmonic rose to 2.7 mV.

A reference that takes CV's charge without moving VX or S1 would need a source of its own at VX,
which the stage does not have, so the hold was not kept.

76. Shorter auto-zero of A1
===========================

A copy of the sequencer with A1's auto-zero from 562.5 to 625 ns and the normal path closed at
687.5 ns, every edge still break-before-make, gave the loop 62.5 ns more before the sample. In a
copy of the thd deck at ss_hot_lv, gain code 3, with the wider units (extracted hdc), the held
output read -34.5 dB. P1 returns to VX through xsb while X1 follows V1, and at the end of the
62.5 ns auto-zero P1 was still 4.1 mV below VX. CAZ1 stored that error, and S1 sat 3.7 mV from VX
at the end of the next window. A1's phases were left at 500 to 750 ns with the auto-zero pair
closed from 562.5 to 687.5 ns.

77. THD against tone frequency
==============================

The thd bench takes the tone frequency as the parameter ftone (15.625 kHz unless set). The tone
must make a whole number of cycles in the 128 samples at 1 MS/s, a multiple of 7812.5 Hz, or the
measurement stops. Harmonic h of a tone in bin m lies in bin h m modulo 128, folded about bin 64,
so the harmonics that alias are read in their folded bins. Those bins are exactly the multiples
of the greatest common divisor of m and 128, and the THD sums every one of them except DC and the
fundamental. At 15.625 kHz (bin 2) that is the even bins 4 to 64, as before. For a tone in an
odd bin every other bin holds some harmonic, so the figure there also counts any error of the
held samples that is not periodic with the tone.

``make thd-freq`` (commit 11f8f60, extracted hdc, gain code 3) read the figures below, and
scripts/plot_thd_freq.py draws them in doc/img/thd_freq.png from the record.

==========  =========  =========  =============================================
tone (kHz)  tt         ss_hot_lv  ss_hot_lv, 2nd and 3rd harmonic
==========  =========  =========  =============================================
15.625      -64.0 dB   -46.9 dB   -48.9 and -52.6 dB
46.875      -64.1 dB   -43.8 dB   -46.3 and -48.1 dB
78.125      -63.1 dB   -42.1 dB   -45.9 and -44.8 dB
109.375     -61.0 dB   -39.5 dB   -42.8 and -42.6 dB
148.4375    -58.4 dB   -36.9 dB   -39.4 and -40.8 dB
195.3125    -56.0 dB   -34.5 dB   -36.6 and -39.4 dB
==========  =========  =========  =============================================

Above about 50 kHz the ss_hot_lv figure rises close to 6 dB an octave, so the error follows the
input's rate of change rather than its level. S1 follows the input through Rin for the 250 ns
in which A1's normal path is open, and that is one such term, but the rise was not traced, and
the row itself is taken at 15.625 kHz.

The record was made again with the unit switches of note 69 merged (``make thd-freq``, commit
f25ba79): tt reads -62.0, -61.8, -60.9, -59.5, -57.5 and -55.0 dB and ss_hot_lv -50.8, -43.9,
-40.4, -37.6, -35.1 and -32.8 dB at the six tones. At 15.625 kHz ss_hot_lv gained 3.9 dB, while
from 78 kHz up it lost 1.7 to 2.3 dB.

78. Overload recovery with the unit switches
============================================

The overload testbench was run again with the cell of note 69 (``signoff sim
signoff/baseband.toml overload``, extracted hdc, every other block a schematic, commit e88d8dd).
The recoveries are listed below, next to ``make overload`` at commit aa5e109 (note 72).

==============  ==============  ==============  ==============  ==============
Corner          Code 0 before   Code 0 now      Code 3 before   Code 3 now
==============  ==============  ==============  ==============  ==============
tt              1               1               1               1
ss_cold         1               0               3               1
ff_hot          2               2               1               1
ss_hot_lv       5               2               8               4
ff_hot_lv       2               2               5               1
==============  ==============  ==============  ==============  ==============

The unit switches took every corner but ss_hot_lv at code 3 within the architecture's 3
conversions. There the conversions after the burst read -117.6, +19.3, +4.19, +0.64, -0.31,
-0.37, -0.25 and -0.15 % of full scale from the settled value. The negative tail that follows is
the VX memory of note 71, and it lies just inside the 0.4 % tolerance. Copies of the run with a
zero-volt source in hdc's VX lead, run by ``ngspice -b`` with and without the start-up file that
``signoff sim`` uses, read -0.37 and -0.40 % at the fifth and sixth conversions and a count of 6,
so the count at this corner sits on the edge of the tolerance. The copies of notes 79 and 80 all
carry that source and compare with that count of 6. Unless marked, they were run without the
start-up file.

79. Auto-zero from a railed O
=============================

A copy of the ss_hot_lv run at code 3 that saves P, N, O and X shows what each auto-zero does during
the burst. O enters it at 1.26 to 1.31 V and X at 0.34 to 0.42 V. N floats with Ch through the
auto-zero, so it falls with O and reaches -0.30 V, where the junctions of SW, SW's dummy and SWn
conduct and pin N. Ch then loads O by its whole 1 pF, A2 is still slewing at 124 ns, and from the
second period of the burst X ends 35 to 40 mV and P 10 to 18 mV below VX. Before the burst the same
instants read X 0.5 mV and P 0.1 mV from VX.

P returns to VX through SW2 alone, so this is the charge that reaches VX. In a copy with the clamp
of note 80 (nfet 4/0.25 um) and a zero-volt source in SW2's lead, SW2 carried about 95 % of hdc's
charge from VX. Over the periods from 10.4 and from 14.4 us it gave -193 and +203 fC, and +16 to
+18 fC a period during the burst. Copies that moved one lead onto a source at the undisturbed VX
(0.4266 V) read the recoveries listed below (ss_hot_lv, code 3).

===================================================  ==========  ==================================
Copy                                                 Recovery    First four conversions (% of FS)
===================================================  ==========  ==================================
present cell                                         6           -117.4, +19.4, +4.01, +0.52
present cell, hdc's VX lead on the source            2           -133.6, +3.00, -0.32, -0.24
present cell, SW2's source on the source (start-up)  5           -129.5, +3.39, -0.63, -0.68
clamp 4/0.25, SW2's source on the source             1           +10.5, -0.14, -0.32, -0.25
===================================================  ==========  ==================================

With the clamp a stiff return for SW2 alone removes the memory. Without it, A2's own VX input
still carries the memory of the railed auto-zero, and the tail that is left is negative. Inside
the cell SW2 has no other
node at VX's level, and a resistor with a local capacitor only moves P's reference by the same
charge (200 fC on 4 pF is 50 mV), so it was not tried.

80. Clamp from VDD into IN
==========================

An nMOS from VDD into IN with its gate on O supplies the burst's current into IN once O rises
well above IN, so A2 no longer needs the rail to keep IN at VX. It was tried in copies of the
ss_hot_lv run at code 3 (extracted hdc with the clamp added to the extracted netlist). O in the
hold during the burst, hdc's charge from VX a period during the burst, and the recovery are
listed below.

==============================  =========  ================  ==========  ==================================
Clamp (w/l, um)                 O in hold  Charge a period   Recovery    Conversions 3 to 6 (% of FS)
==============================  =========  ================  ==========  ==================================
none                            1.34 V     +23 to +107 fC    6           +4.01, +0.52, -0.37, -0.40
nfet_01v8 2/0.5                 1.18 V     +4 to +9 fC       6           +1.03, +1.05, +0.70, +0.40
nfet_01v8 4/0.25                1.13 V     +2 to +8 fC       6           +0.93, +1.06, +0.73, +0.43
nfet_01v8_lvt 2/0.5             1.05 V     +6 to +7 fC       6           +0.78, +0.97, +0.68, +0.40
nfet_01v8_lvt 4/0.25            1.01 V     +6 fC             5           +0.71, +0.89, +0.63, +0.37
nfet_01v8_lvt 6.5/0.15          0.95 V     +5 fC             5           +0.56, +0.73, +0.52, +0.31
same, with the start-up file    0.95 V     not saved         5           +0.56, +0.73, +0.52, +0.31
==============================  =========  ================  ==========  ==================================

The clamp cuts the charge a period to about a fifth and the first two conversions to a few
percent, but a positive tail of about 1 % remains, decaying by about 0.57 a conversion. It
shrinks as O in the hold comes down, and from the trend O would have to stay near 0.8 V, 0.37 V
above IN, for the tail to fall inside 0.4 %. The largest normal excursion of O above IN is about
0.23 V at ss_hot_lv (note 68), so such a clamp would conduct in weak inversion at full scale
during the sample, where M2 does not copy its current. That leakage was not measured, and no
clamp was kept.

81. Settling of the cell alone with the present chain cells
===========================================================

The cell of note 69 was run again on its own bench (``signoff sim signoff/hdc.toml settling``,
extracted, commit 2a72f6d, cell unchanged since commit e88d8dd). The bench's i-to-v converter
and its DC sink have changed since note 69 (notes 72 and 73). The figures are listed below,
next to those of note 69.

=========  ==========  ============  ===============  =============
corner     figure      long window   periodic output  note 69
=========  ==========  ============  ===============  =============
tt         0.191 %     0.191 %       0.168 %          0.066 %
ss_cold    0.222 %     0.222 %       0.059 %          0.279 %
ff_hot     0.457 %     0.457 %       0.039 %          0.279 %
ss_hot_lv  0.469 %     0.311 %       0.469 %          0.600 %
ff_hot_lv  0.352 %     0.102 %       0.352 %          0.499 %
=========  ==========  ============  ===============  =============

The row is now missed at ff_hot as well as at ss_hot_lv. At ff_hot the error is against the long
window after the rising step, while the periodic output agrees within 0.04 %.

A wider SW1 was tried in copies of these runs, with SW1's width and diffusion edited in the
extracted netlist and its dummy left at 0.45 um. The copies were run with the start-up file of
``signoff sim``, and an unedited copy at ff_hot read exactly the figure above. The figures are
listed below.

==============  ==========  ==========  ==========
SW1             ss_hot_lv   ff_hot      ff_hot_lv
==============  ==========  ==========  ==========
1.8 um (drawn)  0.469 %     0.457 %     0.352 %
2.4 um          0.303 %     0.497 %     0.454 %
==============  ==========  ==========  ==========

A 2.1 um SW1, in copies run without that start-up file, read 0.307 % at ss_hot_lv and 0.572 % at
ff_hot, against 0.549 % at ff_hot for the drawn SW1 run the same way. A wider SW1 closes the row
at ss_hot_lv, as in note 68, but the long-window error at ff_hot and the periodic error at
ff_hot_lv grow. The SW1, SW2, unit, Ch, VX and timing attempts of notes 67 and 68 were made with
the earlier chain cells and were not repeated. SW1 stays at 1.8 um.

The stage rows with this cell (``signoff sim signoff/baseband.toml``, extracted hdc, every other
block a schematic, commit 2a72f6d) are listed below.

========================================  =========  ======  ========================
Bench                                     Corner     Code    Figure
========================================  =========  ======  ========================
settling                                  tt         0       0.722 %
settling                                  ss_hot_lv  0       0.750 %
thd                                       ss_hot_lv  3       -50.8 dB
thd                                       tt         0       -64.4 dB
loopgain, A2 in auto-zero                 ss_hot_lv  0, 3    55.97, 55.98 deg
loopgain, A2 in sample                    ss_hot_lv  0, 3    74.3, 74.3 deg
loopgain, A2 in hold                      ss_hot_lv  0, 3    88.5, 88.5 deg
loopgain, lowest at 1.95 V                ss_hot_lv  0, 3    59.75, 59.75 deg
outoffset, no mismatch samples            tt         3       +0.391 mV
========================================  =========  ======  ========================

A2's auto-zero loop keeps under 1 degree over the 55 degree limit at ss_hot_lv.

82. Memory of A1's auto-zero in the stage settling row
======================================================

The stage settling row was run again on the cells of commit e88d8dd (``signoff sim
signoff/baseband.toml settling``, extracted hdc, every other block a schematic). The figures are
listed below, with the error of the first window against the long window and against windows 4
to 8 after the step.

=========  =========  ============  ===============
corner     figure     long window   periodic output
=========  =========  ============  ===============
tt         0.722 %    0.671 %       0.722 %
ss_cold    0.246 %    0.246 %       0.168 %
ff_hot     0.871 %    0.871 %       0.372 %
ss_hot_lv  0.750 %    0.750 %       0.714 %
ff_hot_lv  0.240 %    0.240 %       0.091 %
=========  =========  ============  ===============

Copies of the tt and ss_hot_lv decks that also save VCM, VX, V1, S1, X1, P1, the v-to-i sink's
gate and replica node, S2 and S3 (run with ``ngspice -b`` in their folders) give the same
figures. In each period the voltage across CAZ1 at the end of A1's auto-zero (687 ns) depends on
the level of the input during that auto-zero, and the first window after a step runs on the
charge stored at the old level. The values read are listed below (X1 - P1 at 687 ns).

=========  ==========  ==========================  ==========================
corner     level 0     +FS in (V1 below VX)        -FS in (V1 above VX)
=========  ==========  ==========================  ==========================
tt         0.454 mV    0.548 mV (V1 -53.9 mV)      0.344 mV (V1 +60.8 mV)
ss_hot_lv  0.536 mV    0.780 mV (V1 -120.1 mV)     0.115 mV (V1 +197.4 mV)
=========  ==========  ==========================  ==========================

S1 follows that difference. At tt S1 ended the first window after the rising step 0.238 mV
above VX against 0.085 mV in the windows that followed, and at ss_hot_lv it ended the first
window after the falling step 0.62 mV below VX against 0.16 mV above. V1 moves with S1 one for
one, because the output current is set by V1 - VX across the output units while S1's offset
barely changes the input current. An error at S1 is therefore counted against V1's swing (54 mV
at tt) and not against the 200 mV input. At tt it left V1 0.18 to 0.24 mV short, which is the
drift of note 27.

During the auto-zero the divider still carries the input current into V1, so A1 closes its
unity-gain loop while its output stage sinks or sources up to 4 uA, and its input settles at an
error that depends on that current. In the normal phase the same error is taken out only when the
current is the one of the auto-zero before, so the stage keeps one period of memory. In a copy of
the tt deck with A1's output stage at twice its width and current (xn6 56 um, xp7 70 um, in a
copy of the op-amp used for A1 alone, diagnostic) the stored values read 0.475, 0.490 and
0.461 mV at the three levels.

Two smaller terms were found in the same copies.

* VCM drops 0.28 mV (tt) and 0.41 mV (ss_hot_lv) when the input source draws full scale from
  it, and the v-to-i DC sink follows with a lag of about 1 us. Its replica node sat 0.29 mV
  below VX at the end of the first window at tt and within 0.03 mV a period later. At ss_hot_lv
  the replica node sat 0.84, 0.50, 0.26 and 0.16 mV above VX at the ends of the four windows
  after the falling step, against 0.09 mV later, and it was still relaxing from start-up at
  9 us (0.32 mV above VX).
* At ss_hot_lv A1's auto-zero has not settled at 687 ns. X1 was still moving by 0.02 mV in the
  last 7 ns, and P1 sat 0.07 mV below and 0.21 mV above VX after the two levels.

VX moved less than 0.06 mV between the first window and the later ones at tt. At ff_hot the
rising step is set by the long window, whose end lies 0.19 mV above the periodic output, and
that difference was not traced.

The rows that the v-to-i converter bears on were run on the same cells (``signoff sim``,
extracted hdc, commit e88d8dd). They are listed below.

=========  =========================  ===============================================
bench      corner                     figure
=========  =========================  ===============================================
thd        ss_hot_lv, gain code 3     -50.8 dB, gain error 0.09 dB
gainstep   ss_hot_lv                  0.108 %
loopgain   ss_hot_lv, gain code 3     lowest 56.0 deg (A2 in auto-zero), A1 normal
                                      81.3 deg, A1 in auto-zero 80.0 deg
loopgain   ss_hot_lv, code 3, 1.95 V  lowest 59.7 deg
loopgain   ss_cold, 1.95 V            lowest 64.3 deg over gain codes 0 to 3
offset     ss_hot_lv                  -0.013 mV, without mismatch samples
function   tt                         2.88 to 3.92 % over gain codes 0 to 3
function   ss_hot_lv                  2.61 to 3.17 % over gain codes 0 to 3
=========  =========================  ===============================================


83. Attempts on the auto-zero memory
====================================

The attempts below were run as copies of the settling decks of note 82 (extracted hdc, commit
e88d8dd, ``ngspice -b`` in the copy's folder, figure computed by the settling measurement).
Those marked diagnostic change a cell that is not a design candidate as drawn.

===================================================  =====  =======  =======  =========  =========
copy                                                 tt     ss_cold  ff_hot   ss_hot_lv  ff_hot_lv
===================================================  =====  =======  =======  =========  =========
as drawn                                             0.722  0.246    0.871    0.750      0.240
xsb 4/0.15 um, so P1 settles faster                  0.686  not run  not run  not run    not run
divider lead capacitors removed from mocd            0.646  not run  not run  not run    not run
lvt pMOS 36/2 um from VDD to V1, gate on IBS (9 uA)  0.651  not run  not run  not run    not run
VCM on an ideal source at its level (diagnostic)     0.646  not run  not run  0.525      not run
A1's xn6 at 56 um, xp7 as drawn (diagnostic)         0.605  not run  not run  not run    not run
A1's xn6 and xp7 at twice their width (diagnostic)   0.422  0.279    0.777    0.462      0.851
A1 at twice the width, VCM ideal (diagnostic)        0.283  not run  not run  not run    1.095
A1 at twice the width, xsb 4/0.15 um (diagnostic)    0.468  not run  1.286    0.421      0.507
===================================================  =====  =======  =======  =========  =========

The wider xsb and the pull-up, which raises the current of A1's output stage from inside the
v-to-i converter, each took about a tenth off the tt figure. Without the divider's lead capacitors the
figure fell to 0.646 %, but those capacitors hold A1's feedback factor near crossover for the
thd row at ss_hot_lv (note 74), so they were kept. With xn6 alone at twice its width the stored
values at tt read -0.112, -0.042 and -0.196 mV at the three levels of note 82, so the spread was
cut by about a fifth and the figure read 0.605 %.

A1's output stage at twice its width and current cut the spread of the stored value about
sevenfold at tt and brought tt and ss_hot_lv to 0.42 and 0.46 %. At ff_hot_lv the first window
then overshot the periodic output by 0.38 and 0.62 mV on the two steps and the figure rose to
0.851 %, and at ss_cold it rose slightly to 0.279 %. With VCM ideal as well, tt read 0.283 %
and ff_hot_lv 1.095 %. The error that is left has two terms of opposite sign, whose balance moves
with the corner, so a stronger output stage alone does not close the row. A copy at ff_hot_lv
with the stronger stage that saves the inner nodes read CAZ1's stored value as 0.650, 0.293 and
1.119 mV at level 0, +FS in and -FS in, the opposite sense to tt. There P1 ended the auto-zero
0.04 mV below VX at level 0, 0.13 mV above it at +FS in and 0.25 mV below it at -FS in, so xsb
leaves a level-dependent part of P1's kick on CAZ1 at 1.4 V. With xsb at 4/0.15 um as well the
row read 0.468, 1.286, 0.421 and 0.507 % at tt, ff_hot, ss_hot_lv and ff_hot_lv. At ff_hot the
long window then ended 0.25 mV above the periodic output after the rising step. The output stage lies in the op-amp, which the v-to-i converter shares with A2,
A3 and the VCM buffer, and the loop-gain testbench builds A1 from that same cell, so a separate
A1 cannot be drawn inside the v-to-i converter. No cell was changed, and the row stays missed at
tt, ff_hot and ss_hot_lv.

84. Changes outside the v-to-i converter for the settling row
=============================================================

The memory of note 82 is set by A1's output stage, which the v-to-i converter cannot change, and
by the lag of the DC sink behind VCM. The changes below were found in copies (note 83) and are
given for the cells that hold them. None was made.

* Op-amp: a separate amplifier for A1 with a stronger output stage, built into the loop-gain
  testbench as A1 as well. Twice the width and current of xn6 and xp7 cut the level dependence of
  CAZ1's stored value about sevenfold at tt, but the row read 0.422, 0.279, 0.777, 0.462 and
  0.851 % at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv, so the step must be chosen against
  ff_hot_lv, where the first window then overshoots. A1's margins and the thd row were not run
  with it.
* VCM buffer: a lower output resistance at DC. VCM now drops 0.28 mV at tt and 0.41 mV at
  ss_hot_lv under the 4 uA of a full-scale input, and with VCM ideal the row read 0.646 % at tt
  and 0.525 % at ss_hot_lv (from 0.722 and 0.750 %).
* DC sink: a faster loop at ss_hot_lv, where its replica node was still relaxing 9 us after
  start-up and over four windows after a step. Note 72 gives the margin that a faster loop lost.
* Half-delay cell: at ff_hot the long window ends 0.19 mV above the periodic output after the
  rising step, which sets that corner (0.871 % against 0.372 % on the periodic output).

85. Model bench after the unit switches, and shorter CI runs
============================================================

The model bench read M1's conductance from a DC fixture that holds hdc in A2's auto-zero. With
the unit switches of note 69 that phase opens M1, so the conductance read 7.6e-13 S and
model_gain failed by more than 80 dB (note 69). The fixture is gone. M1's current is now read
through a zero-volt source in series with hdc's input in the path run, at the end of the sample
window at the two quarter-scale levels of gain code 0, and one unit's conductance is that current
difference over the difference of S2 - O, divided by eight. The fixed Ch of the model is 1.0 pF,
as drawn.

The chain run of the model bench held each level for 5 us and each code for 10 us, in a 44.3 us
transient that ran after the block runs. Each level now lasts 4 us, so every read is the first
conversion that VALID marks after a change, and the chain run starts beside the block runs as a
second single-threaded ngspice, because it needs none of their parameters. A run at tt took
77 s instead of 229 s. With the cells of commit e88d8dd (signoff sim of the model bench) the row
reads 0.054, 0.034, 0.086, 0.112 and 0.034 dB at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv.

The offset and function transients ran on after the last sample that their measurements read.
The offset bench reads 16 conversions from 4 us, and the first marked conversion falls at
5.25 us, so its transient ends at 20.4 us instead of 24 us. A first cut at 19.4 us left 15
conversions and the measurement failed, which is how that fall was found. The function bench
now ends at 23.4 us and the thd bench at 147.4 us. Each reads the same samples as before: the
offset at ss_hot_lv without mismatch read 0.014896 mV both ways.

86. A3's margin in A2's auto-zero
=================================

The loop-gain testbench probed A3 in the sample state only. In A2's auto-zero SM2 is open, so S3
loses the M2 units' conductance and capacitance, and with the feedforward capacitor Cf at
0.51 pF, sized for a flat feedback factor with the units connected, the feedback factor rose
through A3's crossover. A3 had 51.4 degrees there at ss_hot_lv and 52.5 degrees at ss, 125 C,
1.95 V. The testbench now probes A3 in the hold and auto-zero states as well (a3_hold, a3_az),
and both are on the phase_margin rows. Cf's zero leads A3's crossover, so a larger Cf raises the
margin in every state, but it also slows S3's recovery after SM2 opens, which the next sample
window carries. The candidates below were run with ``signoff sim`` (loopgain on the schematic
of hdc; settling with the extracted hdc, gain code 3 for the margins).

=========  ============  ==============  ==================================  ======================
Cf         a3_az,        a3_az, ss,      stage settling, tt / ss_hot_lv /    hdc alone, ff_hot /
           ss_hot_lv     125 C, 1.95 V   ff_hot                              ss_hot_lv
=========  ============  ==============  ==================================  ======================
0.51 pF    51.4 deg      52.5 deg        0.722 / 0.750 / 0.871 %             0.457 / 0.469 %
0.65 pF    57.7 deg      59.0 deg        0.769 / 0.785 / 0.881 %             0.469 / 0.380 %
0.73 pF    60.5 deg      not run         not run                             not run
0.97 pF    67.2 deg      67.9 deg        0.820 / 0.883 / 0.903 %             0.490 / 0.302 %
=========  ============  ==============  ==================================  ======================

At 0.97 pF the stage settling row, a listed miss, rose by 14 % at tt and 18 % at ss_hot_lv, so
that size was not kept. Cf is 0.65 pF, which raises the stage settling figure by 6.4, 4.7 and
1.2 % of itself at tt, ss_hot_lv and ff_hot. Overload recovery at ss_hot_lv, 18 dB stays at 4
conversions, and the supply tone at VOUT (tt, 100 kHz, code 0) reads 7.05 dB against 6.90 dB.
The least margin of any probe at the five corners and gain codes is then A2's auto-zero loop at
ss_hot_lv, 56.0 degrees, and A3 reads at least 57.7 degrees in each state (signoff sim loopgain
at every corner and code, and at ss_cold, 1.95 V). The signoff run of commit 9e17c10 in .ci/run
reads the same margins, the stage settling row at 0.769, 0.250, 0.881, 0.785 and 0.244 % and hdc
alone at 0.231, 0.223, 0.469, 0.380 and 0.367 % at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv
(extracted). The cell alone rose at tt from 0.191 % and fell at ss_hot_lv from 0.469 %, where it
now meets the row.

87. Offset slow or fast, cold, at 1.95 V
========================================

The offset row runs at the five sign-off corners, whose only cold one is at 1.4 V. With the cells
of commit dcaa406 (``signoff sim`` of the offset bench, extracted hdc, 30 samples) it reads
3.52 mV at ss, -40 C, 1.95 V (mean 0.00 mV, sigma 1.17 mV) and 3.31 mV at ff, -40 C, 1.95 V
(sigma 1.07 mV), against 2.43 mV at ss_cold. Both crossings are now project rows,
offset_ss_cold_hv and offset_ff_cold_hv.

A3 is not auto-zeroed, and its offset reaches VOUT with 1 + Rf g(S3), where g(S3) is the
conductance of the eight M2 units. Their gates sit at VDD, so g(S3) rises with the supply and is
largest cold. A copy of the i-to-v converter with 1 mV in series with A3's non-inverting input,
without mismatch (signoff sim of the offset bench, extracted hdc), moved the input-referred
offset by 0.71 and 1.12 mV at ss, -40 C, 1.4 and 1.95 V, and by 0.68 and 1.02 mV at ff, -40 C
(5.6 to 8.9 mV at VOUT). The product Rf g(S3) is
the output swing over the swing of O across M2, so it does not change with the unit count or the
ratio of M2 to M1; only a larger swing of O, which slows the half-delay cell, or a smaller
offset of A3 lowers it. The op-amp alone in unity gain at 0.3 V, ss, -40 C, 1.95 V, 30 seeds (own
deck), has a sigma of 1.32 mV: 0.99 mV from the lvt nMOS mirror and 0.63 mV from the lvt pMOS
pair, each read with the other's mismatch removed through the kit's mult term. The attempts
below were not kept.

* SW2 returning P to S3 instead of VX, so that the cell's summing node follows A3's offset and M2
  copies exactly (schematic). S3 is still recovering from the held current when SW2 opens, so
  CAZ stores part of the last held value: 9 of 30 samples never settled to 20 uV a period
  within the bench, the others took 8 to 13 periods against 3 to 4, and the mean moved to about
  -0.7 mV.
* The op-amp's mirror at 32/4 um, twice the area at the same W/L. Alone it reads a sigma of
  1.06 mV. In the chain with hdc's schematic the row reads 3.97 mV at ss, -40 C, 1.95 V against
  4.81 mV for the same draw with the present mirror (the schematic and the extraction draw
  different samples). The larger gate lowers the mirror pole, and A2's auto-zero loop fell to
  49.7 degrees at ss_hot_lv.
* The same mirror with Cc at 1.92 pF instead of 1.57 pF. Every probe then keeps at least
  56.0 degrees (A2's auto-zero 57.4 degrees at ss_hot_lv), and the offset is that of the
  previous attempt, but the lower GBW raised the stage settling error at ss_hot_lv from 0.889 to
  1.235 % (hdc's schematic, with 0.956 to 0.552 % at tt and 0.865 to 0.707 % at ff_hot), a
  listed miss, and the row would still read over 3 mV.

In the signoff run of commit 9e17c10 in .ci/run (Cf 0.65 pF, note 86) the ff row reads 3.32 mV.
The ss row gave no value, because one sample's held output moved by up to 28 uV from one
conversion to the next, and the offset measurement takes a step under 20 uV a period as
settled. A rerun of that sample's deck with a 1 ns time step instead of 2 ns moved by at most
8.5 uV after its fourth conversion and settled at 1.93 mV input-referred, so the movement is the
transient's numerical noise; with it the 30 samples give 3.55 mV, and the other 29 alone
3.45 mV.

Both rows stay on the pending list. The offset would have to be cut where it arises, for example
by an auto-zero of A3 inside the period or by unit gates held at a level that does not follow the
supply, and neither has been designed.
