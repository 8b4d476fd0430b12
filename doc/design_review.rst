=====================================
Design review of the baseband stage
=====================================

1. Method
=========

Before any design work the plan was read three times, independently, by readings that had no
part in it and were given only the specification and the plan: one through ordinary operation,
one at the limits and in mode changes, one against the budgets. Each fault below was shown with
a concrete failing case worked by hand (headroom, range, stability, start-up, timing, budgets).
The plan was then revised, and the architecture document carries every fix. A further reading
of the revised plan against the specification added the cases S1 to S4. After the first chain
landed, it was read once more, cell by cell, and run at the crossings of the specification's
ranges and in variant decks (gain change, overload, node probes); that reading gave D1 to D8
in section 4. No limit of the specification was eased.

2. Findings
===========

The table lists each fault, its severity, the fix and the test or run that covers it. A run
named "planned" does not exist yet and is listed in the pending list of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, gain code 3, VIN at VCM through 1 kohm: the DC current of Rin (about 11 uA) drops
       11 mV in the source and reads as -8 to -13 mV of input offset.
     - blocks offset
     - VX raised so that VCM-VX is about 0.33 V; the DC sink of the v-to-i converter sources
       the same replica current into VIN, so the driver carries no DC.
     - offset bench prints vin_dc_mv; ``make offset-rs`` runs it with Rs = 1 kohm and Rs = 0
       at tt and records both
   * - R2
     - tt: a divider of 10 uA or less feeding two 50 kohm replicas falls from 0.9 V to about
       0.56 V, and an input referred to VDD/2 saturates the chain at 18 dB.
     - blocks function
     - VCM is buffered by an amplifier of the block's own (Rout below 500 ohm).
     - supply bench prints vcm_err_mv with every load connected
   * - R3
     - Any corner: a 1 kHz VCM pole leaves VCM at 12 % after 20 us and needs 3.5 nF.
     - risks start-up
     - The VCM reference divider is split by MIM capacitors to VDD and VSS in its own ratio,
       so it follows the supply during a ramp; every bias comes from IBIAS.
     - startup bench (VDD ramped from 0 V in 10 us) at the three corners
   * - R4
     - tt, gain code 0: +10 mV in gives VCM-10 mV out; a figure that compares with +G reads
       an error of 200 %.
     - blocks function
     - G = -(Rf/Rin)(8/k) in plan, model and benches; each held sample is compared with the
       input at the end of its own sample window.
     - unit test of the function measurement with a known inverted, delayed signal; function
       bench
   * - R5
     - .op, .ac and .noise place A2's input node, which touches only capacitors and open
       switches in hold, where gmin puts it, so A2 rails and its phase margin is measured
       around a saturated stage.
     - blocks phase margin
     - Loop-gain and noise decks give held nodes a declared noiseless DC path (1 Gohm, noise
       off) and print each op-amp's output at the operating point.
     - loopgain bench
   * - R6
     - ss_cold, VX = 0.19 V: SM nodes at 0.08 V at full scale; ff, 125 C, 1.4 V: the lvt
       pair in triode.
     - blocks THD
     - VX near 0.5 VP from a 3:1 divider (0.36 V at ss_cold, 1.4 V).
     - planned: crossings run outside CI printing each pair's VSD and the lowest V, V1 and
       VOUT; THD at ss_cold runs in CI
   * - R7
     - An input pair sized for 0.3 mV without auto-zero loads S1, S2 and S3 with 5 to 7 pF
       and leaves A1 with 20 to 31 degrees.
     - blocks phase margin
     - A1 auto-zeroed; pair 400 um2 a device in weak inversion; feedforward capacitors across MOCD
       units and Rf.
     - loopgain bench at every gain code and configuration, three corners
   * - R8
     - The offset split did not close (2.65 mV plus drain terms).
     - risks offset
     - Split revised; copies cascoded and drain-matched.
     - planned: mismatch bench of vtoi with its DC sink; the offset row runs 30 samples now
   * - R9
     - ss_cold: the slow root of the sampling loop is 68 ns, leaving 1.2 % after 312.5 ns,
       and the error differs between the two signs.
     - blocks settling
     - A2 GBW of 20 MHz at ss_cold; Ch sized from the slow root.
     - settling bench with steps of both signs, printing the worse
   * - R10
     - A1's feedback factor changes threefold from k = 8 to k = 1.
     - risks phase margin
     - The locked row runs gain codes 0 to 3.
     - loopgain bench
   * - R11
     - VALID stays high for a quarter of clock stops, and a stop in the sample half leaves
       VOUT tracking.
     - minor
     - Restated: every output freezes and VALID has meaning only while the clock runs.
     - planned: logic bench with CLK stopped at each half cycle; one transistor run with CLK
       stopped at 800 ns
   * - R12
     - Auto-zero with heavy inputs needs about 0.6 us, more than the 125 ns window.
     - risks offset
     - Light inputs and 20 MHz GBW give about 90 ns; auto-zero also converges over periods.
     - offset bench reads after convergence and prints the period count
   * - S1
     - Gain error rows carry a maximum only; a stage 0.8 dB low prints -0.8 and passes.
     - blocks gain step
     - gain_err_db is the absolute error in dB, the worst where several are taken.
     - unit test with a gain 1 dB low and 1 dB high
   * - S2
     - Auto-zero returns V near VX every period, so a settling figure taken against later
       held values reads near 0 % for any time constant.
     - blocks settling
     - settle_pct is taken against the value V reaches with the same input and the sample
       switch kept closed for 2 us, for each sign.
     - settling bench and its measurement test
   * - S3
     - The VCM buffer and the DC sink loops are never checked for stability, and VCM carries
       no load in any bench.
     - risks every row
     - VCM external load stated as 0 to 2 pF; those loops join the loopgain bench, and the
       whole-stage benches load VCM with 2 pF.
     - loopgain bench: vcm_min, vcm_max, sink_in and sink_out at every corner and gain code
   * - S4
     - VALID falls on the edge that starts auto-zero and destroys VOUT, so an ADC sampling on
       that edge has no hold time.
     - blocks function at the ADC
     - VALID ends at 875 ns and SWn opens at 937.5 ns; the ADC samples on the falling edge of
       VALID, and so do the benches.
     - function and thd benches sample at the falling edge of VALID

3. Changes to the plan since the review
=======================================

The design departs from the reviewed plan in the points below. They were read once more,
independently, with the first landing (section 4); D1 and D4 came from that reading.

- The VCM buffer compares VCM/2 with VDD/4 using the stage's op-amp design, because no input
  pair of the kit's devices takes a common mode of 0.7 V at 1.4 V and -40 C. It replaces the
  flipped voltage follower.
- vtoi and itov each take two bias pins (IBA for the op-amp, IBS for the DC sink), so biasmir's
  six legs serve A1, A2, A3, the VCM buffer and the two DC sinks.
- In hdc the summing node N floats with Ch during A2's auto-zero, so the previous held value
  survives the auto-zero in Ch's charge, while A2's output returns to VX.
- The v-to-i output units carry no feedforward capacitors, and the divider's feedforward capacitors are
  0.13 pF a unit, switched with their enables.
- The op-amp draws about 72 uA (tail 25 uA, second stage 44 uA) instead of 60 uA.

4. Review of the first landing
==============================

The table lists each fault found in the first landed chain, with the run that covers its fix.
Figures are from the schematic unless marked extracted, and each names its bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - baseband named a port PAZ1 and its driver's output paz1, which ngspice folds into one
       node; the same held for all nine drivers, so every chain figure was taken with the
       bench's ideal bridge on the switch gates.
     - blocks every chain row
     - Inner nets of names of their own (paz1_g and so on). Every chain figure below and in
       the datasheet was taken again with the drivers in place; the earlier pedestal,
       dummy-cancellation and supply figures came from the bridge.
     - every chain bench; the before-stop check of names that differ only in case
   * - D2
     - ff, 125 C, 1.4 V: the DC sink's pMOS pair kept 0.1 V over its diode load, the
       replica node sat 13.4 mV below VX and the function error was 47 to 172 %.
     - blocks function, offset, start-up
     - Folded loop amplifier: the pair folds into cascoded nMOS sinks, with a start-up kick
       (design notes of the DC sink). At ff_hot_lv the pair keeps 0.45 V and the fold sinks
       0.42 V of drain, and the replica sits within 0.02 mV of VX (headroom bench,
       schematic). The function error there was then 7.9 to 10.0 %, set by A2's auto-zero memory
       and by the op-amps' first-stage gain; with SW2 at 0.9/0.4 um and an lvt mirror load
       (design notes 50 to 53) it was 4.98 % at worst (whole run of commit 4bde8f9, extracted hdc),
       and 4.03 % after the hdc changes of notes 57 and 60 (whole run of commit 3fad8b3).
     - function and startup rows at five corners; ``make crossings``
   * - D3
     - hdc settling 4.75 % at ss_hot_lv, 1.3 to 2.6 % at 125 C and 1.4 V.
     - blocks settling
     - hdc units 1.1/16 um, Ch 0.53 pF, SW1 and SW2 resized, nulling resistor 9 kohm (design
       notes 22 to 27); held nodes drawn apart from O and the phase lines (notes 30 to 35).
       SW widened to 0.98 um with its dummy (note 45). SW1 at 2.4/0.15 um with a charge dummy on
       X and SW2 at 0.9/0.15 um, so that A2's auto-zero no longer carries the held value (notes
       57 and 60). Extracted, signoff run of signoff/hdc.toml at commit 3fad8b3: 0.464 % tt,
       0.035 % ss_cold, 0.684 % ff_hot, 0.394 % ss_hot_lv, 0.188 % ff_hot_lv. Missed at tt and
       ff_hot and on the pending list; note 58 traces the rise at ff_hot to the dummy's junction
       leakage during the testbench's long reference window.
     - settling rows of both configurations at five corners
   * - D4
     - The DC sink loops had 55.25 degrees at ss_cold and 52.95 degrees at ss, -40 C,
       1.95 V.
     - blocks phase margin
     - The copies take the sink gate through 12 kohm, a zero near the crossing.
     - project row phase_margin_ss_cold_hv and the phase_margin row at five corners
   * - D5
     - A gain change inside A2's auto-zero spoiled the first conversion with the new code by
       1.6 to 1.8 % of full scale.
     - risks function at the system level
     - The code is taken at 500 ns (design note 28, four timings simulated, and note 60, a fifth).
       After the hdc change of note 57 the first conversion with the new code was still
       1.6 % off at ss_hot_lv, set by A1's auto-zero right after the divider switches, so VALID
       stays low over the conversion that mixes the two codes and over the next one (note 59).
       The gain-change bench reads the worst marked conversion against the old or new settled
       output: 0.271 % at ss_hot_lv, 0.06 to 0.17 % at the other corners (signoff sim of commit
       5f943d0, extracted hdc).
     - project row gain_change at five corners
   * - D6
     - Output offset -1.86, -1.43, -0.86, -0.06 mV at 0, 6, 12, 18 dB (tt, no mismatch).
     - risks offset at low gain
     - The term came with the ideal gate drive of D1 and, on the drawn cell, from the phase
       lines' coupling onto X, N and P (design note 30), and then from SW's hold pedestal on Ch
       (design note 43). A shorted dummy on N, driven by an inverter of PS inside hdc, takes
       SW's charge back (notes 44 and 45). Without mismatch the output offset is -0.12 to
       -0.27 mV at tt and +0.28 to -0.60 mV at ss_cold over the gain codes (extracted). At
       ff_hot_lv it is +0.93 to +1.02 mV, set by A3's systematic offset, which is not cut
       (note 46).
     - outoffset bench; ``make offset-gain`` for 30 samples at tt and ss_cold
   * - D7
     - Overload recovery was not characterised.
     - minor
     - Recorded: after four conversions at three times full scale at 18 dB the output is
       within 0.4 % of full scale after 2 conversions at tt, 3 at ss_cold and 9 at ss_hot_lv
       (extracted hdc, commit 5f943d0).
     - ``make overload``
   * - D8
     - The review table said that people reviewed the plan.
     - minor
     - Section 1 says what was done: independent readings.
     - this document
   * - R11
     - Clock-stop behaviour had no transistor run.
     - minor
     - Recorded: with CLK stopped 800 ns into a period, VOUT droops 20.9 mV at ff_hot and
       13.3 mV at ff_hot_lv over 10 us (extracted hdc, commit 5f943d0; design note 58), and VALID
       stays high.
     - ``make clockstop``; the logic bench's clock-stop checks come with that bench
   * - R6
     - Crossings of the ranges were never run.
     - risks every row
     - ``make crossings`` prints each pair's drain room, the lowest V, V1 and VOUT and each
       switch's overdrive at the five corners and four crossings. The switches keep only
       0.13 V of VGS - VTH at ss_cold against the specification's 0.3 V (design note
       29); that item is on the pending list. The settling row misses at the four crossings
       (0.46 to 1.00 %), as at tt and ff_hot, and its pending row says so.
     - ``make crossings`` and its record of commit 5f943d0

5. Review of the drawn and modelled chain
=========================================

The chain with the drawn cell, the model, the sequencer and its flow was read once more: CI was
run again on a clean clone, every cell, bench and the sequencer were read, hdc was run alone and
held-out decks were run at tt and ss_hot_lv. The table lists each fault found, with the run that
covers its fix. E3 and E4 move VX and the op-amps' wells and are left to the next revision of the
chain; E6 to E8 concern the sequencer and the bench timing and follow it. Figures are from
``signoff sim`` of commit e88d8dd with the extracted hdc and every other block a schematic,
unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - signoff/hdc.toml ran the stage's settling deck, so the cell's own row carried the
       chain's V1 drift and hid the cell's ringing at ss_hot_lv. The long-window reference
       idles A2's auto-zero as well, so it carries the same memory of the last held value as
       the first window and cannot see it (0.5 to 1 % at four corners).
     - blocks settling (both rows)
     - hdc's bench holds the cell alone: an ideal V1 at the corner's full-scale level drives
       the eight v-to-i output units, and the i-to-v converter loads OUT. settle_pct is the
       larger of the first window's error against the long window and against the mean of
       windows 4 to 8 after the step. The memory came from S3 still recovering from the last
       hold while A2's auto-zero stored M2's current on CAZ, so unit switches SM1 and SM2 open
       during the auto-zero; SW1 1.8 um, SW2 2.6 um, units 1.1/10 um and Ch 1 pF (design notes
       66 to 69). Alone: 0.191, 0.222, 0.457, 0.469 and 0.352 % at tt, ss_cold, ff_hot,
       ss_hot_lv and ff_hot_lv, against 0.86 to 1.47 % for the previous cell on the same bench
       (note 81). Missed at ff_hot and ss_hot_lv, on the pending list.
     - settling row of signoff/hdc.toml and its measurement's tests
   * - E2
     - The offset row ran its 30 samples at tt alone.
     - blocks offset
     - The lock lists all five corners. With 30 samples a corner the row reads 2.52, 2.43, 2.06,
       1.57 and 1.91 mV at tt, ss_cold, ff_hot, ss_hot_lv and ff_hot_lv (signoff run of commit
       dfe4aec in .ci/run on a clean clone).
     - offset row at five corners
   * - E3
     - Supply rejection is 6.9 dB at 100 kHz (design note 65).
     - risks every figure on a real supply
     - Not fixed here: the pairs' wells on their tails and the redrawn A2 come with the next
       revision. On the pending list.
     - ``make psrr``; a psrr project row to come
   * - E4
     - The switches keep 0.13 V of overdrive at ss_cold, not the specification's 0.3 V.
     - blocks the specification's premise
     - Not fixed here: VX and lvt switches come with the next revision. On the pending list.
     - ``make crossings``; a switch-overdrive project row to come
   * - E5
     - The chain remembers a full-scale level for several periods: overload needed 9 to 10
       conversions at ss_hot_lv, THD read -41.7 dB at ss_hot_lv and 18 dB, and V1 drifts
       after a step.
     - blocks THD and the stage settling row
     - THD: the divider and output units moved off the 1 um bin edge to 1.1/16 um, which
       raised the single divider unit's conductance at the pinch-off end by a third and sped
       A1's loop (note 74): -50.8 dB at ss_hot_lv, 18 dB, and -56.1 dB or better at every other
       corner and gain (signoff run of commit dfe4aec). Overload: the memory is the charge
       that A2's auto-zero takes from VX while O is at its rail (notes 71 and 79); the VX
       divider runs at twice its current and the unit switches cut it, leaving 4 conversions
       at ss_hot_lv, 18 dB and 2 or fewer elsewhere (notes 72 and 78), on the pending list.
       Stage settling: A1's auto-zero stores a level-dependent error on CAZ1 (note 82);
       0.722 % tt, 0.871 % ff_hot and 0.750 % ss_hot_lv, on the pending list with the
       attempts of notes 83 and 84.
     - thd and settling rows; ``make overload`` and ``make thd-freq``
   * - E6
     - VALID marks conversions that are not valid after reset and at power-up.
     - risks the system
     - Not fixed here: the start-up blank and the reset count come with the sequencer's
       next revision.
     - logic bench and start-up bench, to come
   * - E7
     - The benches' period alignment rests on a tie between RST_N and a CLK edge.
     - risks every chain bench
     - Not fixed here, with E6.
     - the benches that read at fixed times, to come
   * - E8
     - An asserted reset closes switches as it opens others.
     - minor
     - Not fixed here, with E6.
     - logic bench, to come
   * - E9
     - Devices on model bin edges (W = 1 and 0.42 um); itov's unused SRC copy drew about
       7 uA.
     - minor
     - Every unit and switch of the signal path is off the kit's edges (0.42, 0.55, 1, 3, 5
       and 7 um); 0.84 um is not an edge of nfet_01v8. The DC sink cell is split, so the
       i-to-v converter has no source copy (note 73): the supply reads 354.5 uA at tt with the
       VX divider's doubled current (design note 72).
     - supply row; the cells' size comments

6. Review of the offset, the margins and the documents
======================================================

The offset row was run slow and cold at the highest supply, the loop-gain testbench was given A3
in every phase state, and the documents were read against the testbenches. The table lists each
fault found, with what covers its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Offset at ss and at ff, -40 C, 1.95 V reads 3.52 and 3.31 mV: A3's offset reaches VOUT
       with 1 + Rf g(S3), which rises with the supply.
     - blocks offset
     - Rows kept; three attempts failed (design note 87); pending.
     - offset_ss_cold_hv and offset_ff_cold_hv rows
   * - F2
     - A3 had 51.4 degrees at ss_hot_lv in A2's auto-zero, where SM2 takes the M2 units off S3;
       the loop-gain testbench probed A3 in the sample state only.
     - blocks phase margin
     - A3 probed in every state; Cf 0.51 to 0.65 pF (design note 86).
     - phase_margin rows
   * - F3
     - Power-up time given without its ramp, reset and band; VALID called valid during
       power-up; reset said always to blank two conversions; phase margin placed on the
       extracted cell.
     - minor
     - Stated in the README and datasheet sections 2 to 4.
     - the documents
