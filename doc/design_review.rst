=====================================
Design review of the baseband stage
=====================================

1. Method
=========

The plan was reviewed before any design work by reviewers who had no part in it and who were
given only the specification and the plan. Each fault below was shown with a concrete failing
case worked by hand (headroom, range, stability, start-up, timing, budgets). The plan was then
revised, and the architecture document carries every fix. A second reading of the revised plan
against the specification added the cases S1 to S4. No limit of the specification was eased.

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
     - A1 auto-zeroed; pair 400 um2 a device in weak inversion; lead capacitors across MOCD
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

The design departs from the reviewed plan in the points below. They have not yet been read by
reviewers outside the design, and that review is on the pending list.

- The VCM buffer compares VCM/2 with VDD/4 using the stage's op-amp design, because no input
  pair of the kit's devices takes a common mode of 0.7 V at 1.4 V and -40 C. It replaces the
  flipped voltage follower.
- vtoi and itov each take two bias pins (IBA for the op-amp, IBS for the DC sink), so biasmir's
  six legs serve A1, A2, A3, the VCM buffer and the two DC sinks.
- In hdc the summing node N floats with Ch during A2's auto-zero, so the previous held value
  survives the auto-zero in Ch's charge, while A2's output returns to VX.
- The v-to-i output units carry no lead capacitors, and the divider's lead capacitors are
  0.13 pF a unit, switched with their enables.
- The op-amp draws about 72 uA (tail 25 uA, second stage 44 uA) instead of 60 uA, and the stage
  draws 357 uA at tt against the 340 uA target and the 400 uA limit.
