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
sequencer is synthesisable SystemVerilog, and a real-number SystemVerilog model of the stage with
its sequencer (section 11) serves system simulation.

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
VALID      output     high while VOUT holds a sample; power-up in section 3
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
0 - 125         SW1, SW2             A2 auto-zero; SM1 and SM2 open, so M1 and M2 are off
187.5 - 500     SW, SWn              hdc samples the v-to-i output current
500 - 937.5     SWn                  hdc holds; VOUT settles on the held current
562.5 - 687.5   A1 auto-zero pair    A1 auto-zero (its normal path is open 500 - 750)
750 - 875       (VALID high)         VOUT valid
==============  ===================  ==================================================

The timing diagram below is drawn from a transistor run of the whole stage at tt, gain code 0,
with a 62.5 kHz input (``make timing-plot``, commit e2da635, hdc extracted, every other block a
schematic; scripts/plot_timing.py). The traces are the switch gates after the phase drivers.

.. image:: img/timing.png
   :width: 600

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
code comes two periods after the code is taken. Reset blanks the first two conversions after its
release in the same way, because the held value on Ch is left from before the reset, or only the
first when G[1:0] is 0: reset leaves the divider's enables at code 0, so with code 0 at the
release no code change is seen at the first 500 ns edge.

The power-up row of section 4 is taken from a supply ramp of 10 us from 0 V with RST_N released
2 us into the ramp, at gain code 0 with +100 mV in. A held sample counts as valid once it lies
within 1 % of full scale of the settled output and within 5 % of full scale of -G times its
input. A faster supply ramp takes longer, so that with a 1 us ramp at ff_hot and 18 dB the stage
misses the 20 us. VALID does not wait for the stage to start. It rises two conversions after
RST_N's release (one at code 0) whether or not the stage has started, so the conversions that it
marks are not valid until the power-up time has passed.

The VCM pin and its load range are described in section 9.

4. Characteristics
==================

The figures below come from the run named in the table. The half-delay cell with A2 is simulated
as its extracted layout (C-only extraction by Magic); every other block is a schematic with kit
device models, junction areas and estimated wire loads. The sign-off corners are tt (1.8 V,
27 C), ss_cold (ss, 1.4 V, -40 C, R and C high), ff_hot (ff, 1.95 V, 125 C, R and C low),
ss_hot_lv (ss, 1.4 V, 125 C, R and C low) and ff_hot_lv (ff, 1.4 V, 125 C, R and C high).
Where a figure misses its limit this is stated. The status column is the sign-off tool's own
wording, which says "on the schematic" for every chain row because the other blocks are not
drawn; in those runs hdc is its extraction. The phase-margin rows are the exception: the loop-gain
testbench breaks A2's loop inside the cell, so it takes the schematic of hdc, and those rows are
taken on the schematic. The extracted cell's own margin has not been simulated.

.. include:: characteristics.rst

The rows missed in that run are the stage's settling row, at 0.769 % (tt), 0.881 % (ff_hot) and
0.785 % (ss_hot_lv), and the two offset rows cold at 1.95 V (section 5). The half-delay cell
alone, its own row in the drawn cell's configuration, reads 0.231, 0.223, 0.469, 0.380 and
0.367 % at the five corners (signoff run signoff/hdc.toml of the same commit, extracted), so it is
missed at ff_hot. All stand on the pending list with their design notes. The THD stretch row is
met at -50.9 dB.

The noise row is a stretch row and an estimate from a .noise analysis, which section 8 sets
beside the sampled terms of the model.

5. Offsets and matching
=======================

The input-referred offset at 18 dB after auto-zero, \|mean\| + 3 sigma of 30 mismatch samples at
each corner, is 2.53, 2.44, 2.08, 1.57 and 1.92 mV at tt, ss_cold, ff_hot, ss_hot_lv and
ff_hot_lv (row offset, signoff run of commit 9e17c10 in .ci/run, hdc extracted). Cold at 1.95 V
it misses. At ff, -40 C, 1.95 V it reads 3.32 mV (project row offset_ff_cold_hv, same run). At
ss, -40 C, 1.95 V (project row offset_ss_cold_hv) one sample gave no value in that run, because
its held output moved by up to 28 uV between conversions against the 20 uV that the measurement
takes as settled, and the other 29 give 3.45 mV. A rerun of that sample's deck with a 1 ns time
step settled at 1.93 mV, which with the 29 gives 3.55 mV. A3 is not auto-zeroed, and its offset
reaches VOUT with 1 + Rf g(S3), where g(S3) is the conductance of the M2 units, whose gates sit
at VDD, so that gain is largest cold at the highest supply (design note 87). Both rows are on the
pending list. The records
below were made with the cells before the unit switches and the 1.1/16 um units and have not
been made again.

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
there by A3's own offset (design notes 45 and 46, commit 4bde8f9). With the present cells it
reads +0.39 mV at tt and 18 dB (outoffset bench, signoff sim of commit e88d8dd, hdc extracted,
design note 81).

The v-to-i converter's own input offset, \|mean\| + 3 sigma of 30 samples, is 1.40 mV at tt and
1.60 mV at ss_cold (``make vtoi-mismatch``, commit 5f943d0, hdc extracted). Each gain's error against
2^code, \|mean\| + 3 sigma of 30 samples with a DC input, is 0.23 to 0.29 dB at tt and 0.10 to
0.17 dB at ss_hot_lv (``make gain-mismatch``, commit 5f943d0, hdc extracted).

6. Modes
========

The figures of this section are recorded by the make targets named, with the half-delay cell
extracted and every other block a schematic. They are not sign-off rows.

The recovery and hold figures are listed below.

==================================  ==========================================  ===============
Mode                                Figure                                      Record
==================================  ==========================================  ===============
Overload, 3 x full scale for 4 us   conversions to within 0.4 % of full scale,  make overload
                                    0 and 18 dB: see the table below            (commit f25ba79)
Clock stopped 800 ns into a period  VOUT droop over 10 us: 20.9 mV (ff_hot),    make clockstop
                                    13.3 mV (ff_hot_lv); VALID stays high       (commit 5f943d0)
Gain change                         VALID low for two conversions; see row      signoff run
                                    gain_change
==================================  ==========================================  ===============

The overload testbench holds half scale, drives three times full scale into the input from
10.4 to 14.4 us and counts the conversions, from the first one sampled after the burst, until
every later one lies within 0.4 % of full scale of the settled output. The counts are listed
below (``make overload``, commit f25ba79).

==========  ======  =======  ======  =========  =========
Gain        tt      ss_cold  ff_hot  ss_hot_lv  ff_hot_lv
==========  ======  =======  ======  =========  =========
0 dB        1       0        2       2          2
18 dB       1       1        1       4          1
==========  ======  =======  ======  =========  =========

The architecture allows 3 conversions, so ss_hot_lv at 18 dB misses by one, and that item is on
the pending list. While A2 is at its rail during the burst, its auto-zero takes charge from VX,
and the DC sink loops follow VX with about 1.6 us of lag (design notes 71, 78 and 79). A
receiver's gain control should discard four conversions after an overload. With the clock stopped the
held value rests on Ch alone and droops with the junction leakage of its switches, so VALID has
meaning only while the clock runs.

The gain changes of the gain-change testbench at tt are drawn below: a DC input of +25 mV, codes
0, 3, 1, 2 and 0, each changed at a different point of a period (``make gainstep-plot``, commit
e2da635, hdc extracted, every other block a schematic; scripts/plot_gainstep.py). The conversion
after each change that VALID marks is within 0.056 % of full scale of the settled output there.

.. image:: img/gainstep.png
   :width: 600

7. Supply rejection
===================

Supply rejection is taken from transients of the whole stage at tt with VIN held at VCM through
1 kohm and a 10 mV sine in series with the supply. The tone at VOUT - VCM is read from the held
samples at VALID's falling edge over whole tone periods, so the sampling is part of the figure
(``make psrr``, commit 33977c0, hdc extracted, every other block a schematic). The results are
given below.

==========  =========  ===============  ================  ====================
Tone        Gain code  Output tone      PSRR at VOUT      PSRR, input-referred
==========  =========  ===============  ================  ====================
10 kHz      0          460 uV           26.7 dB           26.7 dB
10 kHz      3          309 uV           30.2 dB           48.3 dB
100 kHz     0          4.52 mV          6.9 dB            6.9 dB
100 kHz     3          2.60 mV          11.7 dB           29.8 dB
==========  =========  ===============  ================  ====================

The output residue leads the supply by about 90 degrees and rises by 20 dB a decade, so it
behaves as a derivative of VDD with a time constant of about 0.73 us. It hardly changes with the
gain code at the output. The path is the n-well of the input pairs of the two auto-zeroed
op-amps, A2 and A1, which sits on VDD. After each auto-zero the floating input node takes the
supply's change through the pair's gate-to-body coupling, about 0.57 pF a side, so the error is
the change of VDD over a fixed window (design note 65). Diagnostic copies with each pair's well
tied to its common source read 0.28 mV instead of 4.52 mV at code 0 and 100 kHz. That change
needs a well of its own for the drawn pair of A2 and has not been made, so a supply for this
stage must be filtered until its ripple above a few kHz stays well below the ADC's step.

8. Noise
========

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is
given in two parts, each for what it includes.

The continuous-time estimate is a .noise analysis of the whole stage frozen in its sample state,
gain code 3, integrated from 10 Hz to 100 kHz and referred to the input (row noise_stretch, a
stretch row of the specification). It omits sampled and aliased noise, and it keeps the flicker
noise of A1 and A2 that their auto-zero removes in operation. It reads 41.6 to 55.9 uV, worst at
ff_hot (section 4).

The sampled kT/C noise of Ch, CAZ2 and CAZ1 is a term of the real-number model, drawn each time
its switch opens (section 11). With those terms on and nothing else noisy, the model at the tt
parameters of the model testbench gives an SNDR of 50.3, 50.0, 49.3 and 47.8 dB at gain codes 0
to 3 for 400 mVpp out over 1024 samples (``make model-sndr``, commit f16a56a). That is 0.43 mV
rms at VOUT at 0 dB and 0.58 mV rms at 18 dB, or 73 uV rms referred to the input at 18 dB. The
sampling folds it into 0 to 500 kHz, so about 33 uV rms of it falls in a 100 kHz band. Ch
(0.53 pF) sets most of it. The two parts leave out each other's terms and add as powers, to
about 65 uV rms in 100 kHz at 18 dB with the worst .noise figure. That sum is an estimate from
two estimates, not a measurement of the sampled stage.

9. VCM pin
==========

VCM is VDD/2 from a buffered divider. It sources about 14 uA into the stage's own replica
resistors, and it is specified for 0 to 2 pF of external capacitance, which the loop-gain
testbench takes as 1 fF and 2 pF. Every whole-stage transient and noise testbench loads VCM with
2 pF. The buffer's loop gain at both ends of that range is drawn on the right of the loop-gain
figure of section 10: its phase margin is 92.4 and 79.8 degrees at tt, and 81.2 and 69.8
degrees at ss_hot_lv, for 1 fF and 2 pF (``make loopgain-plot``, commit 4abe88c, schematic, gain
code 0). A load above 2 pF has not been simulated.

10. Dynamic behaviour
=====================

The half-delay cell's output settling in the stage after a step of each sign at tt is drawn
below, with the 0.4 % band of the settling row about the long-window reference and the settled
periodic output (``make settling-plot``, commit f25ba79, hdc extracted; scripts/plot_settling.py).
The rising step ends 0.671 % from the long window and 0.722 % from the periodic output, the
falling step 0.489 and 0.518 %, so the stage row is missed at tt, as section 4 states. The tail
in the window is V1's, from A1's auto-zero (design note 82); the cell alone reads 0.191 % at tt.

.. image:: img/settling.png
   :width: 600

The loop gain of A2 in hdc in its sample, hold and auto-zero states at tt and ss_hot_lv is drawn
below, from Tian probes in the loop-gain testbench (``make loopgain-plot``, commit f25ba79,
schematic, gain code 0; scripts/plot_loopgain.py). The least phase margin is 56.0 degrees
in the auto-zero state at ss_hot_lv, with unity gain at 12.6 MHz; the sample state there has
74.3 degrees at 5.6 MHz. A3 keeps at least 57.7 degrees in every state, least in A2's
auto-zero at ss_hot_lv, where SM2 takes the M2 units off its summing node (row phase_margin,
signoff run of commit 9e17c10, schematic of hdc).

.. image:: img/loopgain.png
   :width: 700

The gain and phase against frequency are drawn below, both referred to VIN. The lines are the
model at tt (``make model-bode``, commit f16a56a), with its phase moved from the end of the
sample window to VALID's falling edge. The points are transistor runs of the whole stage at tt
(``make gainfreq``, commit eb2a37a, hdc extracted, every other block a schematic). The gain
agrees within 0.07 dB at 1 kHz. Above 100 kHz the model's gain falls to -0.34 dB at 400 kHz
while the transistors' rises to -0.06 dB, which the model does not cover. The phase agrees
within 2.6 degrees and is a delay of about 0.42 us from the end of the sample window to
VALID's falling edge.

.. image:: img/gainfreq.png
   :width: 600

THD at 400 mVpp out against the tone frequency at 18 dB is drawn below (``make thd-freq``,
commit f25ba79, hdc extracted, every other block a schematic; scripts/plot_thd_freq.py). Each
tone is a whole number of cycles in the 128 samples, and harmonics that alias are read in their
folded bins. At tt THD rises from -62.0 dB at 15.6 kHz to -55.0 dB at 195 kHz. At ss_hot_lv it
is -50.8 dB at 15.6 kHz, where the THD row is taken, -43.9 dB at 46.9 kHz and -32.8 dB at
195 kHz, close to 6 dB an octave above 50 kHz (design note 77). A receiver whose low-IF signal
lies above about 35 kHz must budget for that at 125 C and 1.4 V.

.. image:: img/thd_freq.png
   :width: 600

11. Real-number model
=====================

model/baseband.sv is a real-number SystemVerilog model of the stage with its sequencer, for a
receiver's system simulation in Icarus 13 or another simulator with real ports. Its module is
``baseband_model``, and it runs the product sequencer inside, so VALID and the blanking after a
gain change or reset are those of the circuit. Its ports are listed below.

=========  =========  ==========================================================
Port       Direction  Function
=========  =========  ==========================================================
clk        input      CLK, 8 MHz, both edges used
rst_n      input      RST_N
gain[1:0]  input      G[1:0]
vin        input      real, VIN in volts; the signal is vin - VCM
vout       output     real, VOUT in volts, about the parameter VCM
valid      output     VALID
=========  =========  ==========================================================

Each equation of the model names the thesis section or design note that it comes from. The
gain is the ratio of the resistor strings and of the unit counts (8/k for the divider, 8/8 for M1
and M2), with the error that each op-amp leaves at its summing node in place (thesis sections
2.4, 3.6.4 and 4.3). Each hdc sample settles to the input current with one time constant from
the previous held value, and the held value moves by the hold step at the end of the window.
A1's even-order error at S1 as the window closes is the one device nonlinearity (design note
64). The held offsets of A1 and A2 and the unzeroed output offset are parameters, and VOUT clips
at A3's output limits. The kT/C noise of Ch, CAZ2 and CAZ1 is drawn, with a seed, when each
switch opens (NOISE_ON, SEED).

The parameters come from one file, model_params.svh, which is included in the instance's
parameter list. The model testbench of the specification (``model`` in signoff/baseband.toml,
measure/model.py) writes it at each corner from short runs of the blocks through the
sign-off netlists: the divider cell alone at two codes, Rin, Rf and the swing from DC and AC
runs, and one M1 unit's conductance, 1/A of A1, A2 and A3, the hold step, S1's bend and the hdc
time constant from a run of the signal path with the stage's own phase drivers. M1 is read from
its current at the end of the sample window, because A2's auto-zero opens the units' switches. The gain ratios are never
taken from the end-to-end gain, so a slip in one unit moves the transistors and not the model,
which is how the planted fault output_unit_length is caught. model/nominal_params.svh is the
file of the tt run and serves runs without a corner.

The testbench then runs the model and a transistor run of the whole stage with two DC levels
at each gain code, and prints the worst difference of gain in dB. The results of
``signoff run signoff/baseband.toml`` of commit 9e17c10 in .ci/run on a clean clone (hdc
extracted, every other block a schematic) are given below.

==========  ==================  ==================  ==================  ==================  =========
Corner      Code 0 model,       Code 1              Code 2              Code 3              Worst
            transistors                                                                     (dB)
==========  ==================  ==================  ==================  ==================  =========
tt          -0.9834, -0.9805    -1.9664, -1.9598    -3.9311, -3.9148    -7.8551, -7.8059    0.055
ss_cold     -0.9846, -0.9816    -1.9672, -1.9607    -3.9274, -3.9136    -7.8283, -7.7971    0.035
ff_hot      -0.9829, -0.9790    -1.9666, -1.9579    -3.9334, -3.9079    -7.8643, -7.7875    0.085
ss_hot_lv   -0.9908, -0.9850    -1.9823, -1.9698    -3.9667, -3.9346    -7.9411, -7.8404    0.111
ff_hot_lv   -0.9791, -0.9754    -1.9525, -1.9449    -3.8853, -3.8721    -7.6966, -7.6651    0.036
==========  ==================  ==================  ==================  ==================  =========

The model reads 0.03 to 0.11 dB above the transistors, within the 0.2 dB of row model_gain at
every corner. The transistor gains are read at the first conversion that VALID marks after each
change of level or code.

The model's records, each from the parameters of one corner, are listed below. They were made
with the cells before the unit switches and the 1.1/16 um divider and output units, whose
parameters differ (G_HDC, G_DIV, TAU_HDC), and have not been made again.

==========================  ==================================================  ===================
Record                      Result                                              Run
==========================  ==================================================  ===================
THD against amplitude,      at 400 mVpp, -101 dB (0 dB) to -78 dB (18 dB) at    ``make model-thd``,
each gain                   tt; -76.8, -65.5, -56.6 and -50.0 dB at codes 0 to  commit f16a56a, tt
                            3 at ss_hot_lv; the swing ends at A3's output       and ss_hot_lv
                            limits, 1.41 Vpp at tt
Gain and phase, 1 to 400    -0.14 dB at 1 kHz to -0.34 dB at 400 kHz (0 dB)     ``make model-bode``,
kHz, each gain                                                                  commit f16a56a, tt
SNDR, 1024 samples, kT/C    50.3, 50.0, 49.3, 47.8 dB at codes 0 to 3,          ``make model-sndr``,
noise on                    400 mVpp out                                        commit f16a56a, tt
==========================  ==================================================  ===================

The model's THD is optimistic. With those cells the transistors read -54 dB or better at every
corner but ss_hot_lv and -41.7 to -52.8 dB there, 4 to 9 dB below the model at codes 2 and 3 and
more at codes 0 and 1; with the present cells they read -50.9 to -58.9 dB there (section 4). The model leaves out the third harmonic of S1's odd error, S1 still settling
while a tone moves, and the kicks on VX (design note 64), and it has no current limit of the SM
units. Its THD curve is drawn below (``make model-thd-plot``; scripts/plot_model_thd.py).

.. image:: img/model_thd.png
   :width: 600

12. Sequencer
=============

The sequencer (rtl/sequencer.sv) is synthesisable SystemVerilog with one input vector
{RST_N, G[1:0]} beside CLK and one output vector of the nine phase and enable lines and VALID.
Rising-edge and falling-edge flops share the 8 MHz clock, and PS is the AND of one flop from each
bank, which cannot glitch because at most one of the two moves at any edge. Reset is
asynchronous on assertion and released through two flops on rising edges.

Three testbenches judge it, each a row of the specification at one corner because no analog
corner bears on them. Their results from ``signoff run signoff/baseband.toml`` of commit
69a04c8 in .ci/run on a clean clone are given below. The least slack is the fast corner's hold
(removal) check on the internal reset; setup slack is 26.2 ns at the slow corner.

================================  ==============================================  ==========
Testbench                         What it checks                                  Result
================================  ==============================================  ==========
Self-checking bench (Icarus,      every window of the timing table, break before  0 failures
around the model at its nominal   make, the code taken only at 500 ns, VALID
parameters)                       over settled conversions only, reset in each
                                  half cycle, CLK stopped in each half cycle,
                                  VOUT against -G VIN (DC and a 4 kHz sine)
Reset test (Icarus)               unknown outputs after reset asserted in each    0 unknown
                                  half cycle, running and from power-up
Stock OpenROAD flow, sky130hd     worst setup and hold slack at ss_n40C_1v40 and  0.354 ns
                                  ff_100C_1v95, 5 % derate
                                  routing, DRC and antenna violations             0
================================  ==============================================  ==========

The flow (flow/run.sh) synthesises the sequencer with read_slang, places and routes it on an
80 by 80 um die, and times the final database with its extracted parasitics in OpenSTA. The
gain pins and RST_N are constrained to arrive a quarter period after the clock edge, as from
receiver logic on the same clock. The flow's own LVS step is not run, because it fails as
installed.

13. Layout
==========

The half-delay cell with A2 is drawn by a klayout.db script. The input pair and its mirror are
in common centroid with dummies, the M1 and M2 units interleave in one array with dummy ends, the
unit switches SM1 and SM2 sit in the switch block with end dummies, and CAZ and Ch sit side by
side in a ring of dummy MIM units. The held nodes X, P and N are kept
apart from O and the phase lines.

.. image:: img/hdc_layout.png
   :width: 600
