* ------------------------------------------------------------------
* hdc.sp   auto-zeroed switched-MOSFET half-delay cell
* ------------------------------------------------------------------
.subckt hdc VDD VSS VX IN OUT IB PAZ1 PAZ2 PAZN PS
xa2   VDD  VSS  VX   X    O    IB   opamp
xcore VDD  VSS  VX   IN   OUT  PAZ1 PAZ2 PAZN PS   X    O    hdc_core
.ends hdc

* everything around A2; loop-gain benches close A2's loop through a probe
.subckt hdc_core VDD VSS VX IN OUT PAZ1 PAZ2 PAZN PS X O

* ================================================================
* capacitors
* ================================================================

* auto-zero capacitor, about 2.1 pF. It is twice A2's input capacitance,
* so the feedback from P to X is divided little and SW1's charge at X
* stays small. Eq. 3-5 with Ka = 4 and fu 17 MHz gives t_az >= 47 ns x
* ln(1/gamma); what 125 ns leaves converges over the next periods.
* Plates as drawn: top on X, bottom (over the substrate) on P, which SW2
* holds at VX during the auto-zero and SWn ties to N after it
xcaz  X    P    sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Hold capacitor, about 0.53 pF, sized at ss_hot_lv. The slow root of
* the sample loop is near Ch/g1 + (gs + g1)/(wu g1) with g1 the units'
* conductance at O, which collapses hot at 1.4 V; 0.75 pF settled to
* 4.6 % there. Below 0.5 pF the pole of S2 (about 1.2 pF) comes ahead
* of the Ch zero and A2's sample margin falls under 60 deg.
* Plates as drawn: top (first terminal) on N, which floats with Ch
* through the auto-zero, bottom over the substrate on O, which A2 drives
xch   N    O    sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* ================================================================
* switches, all at VX when closed
* ================================================================

* SW1 and its dummy. A2's auto-zero starts with O at the held value,
* and X follows O through SW1 while CAZ's far plate sits behind SW2, so
* R_SW1 (C_X + CAZ) sets how much of the held value is still on X at
* 125 ns. At 0.6/0.15 about 1 % of a full-scale hold stayed on CAZ at
* ss_hot_lv and the next conversion carried it. At 2.4/0.15 the charge
* it leaves on X as it opens is the offset, so the shorted dummy on X
* takes it back once SW1 is off. At tt, 18 dB, without mismatch, dummies
* of 0.8 and 1.2 moved the output offset to -0.09 and +1.6 mV, and the
* drawn 0.84 reads +0.16 mV.
xsw1  O    PAZ1 X    VSS sky130_fd_pr__nfet_01v8 w=2.4  l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xsw1d X    PAZ1B X   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SW2 sets how much of the held value's kick on P, through CAZ when SW1
* closes, stays on CAZ as a gain error. With SW1 at 2.4 um it is the
* slower of the two: at 0.9/0.4 the first window after a full-scale step
* at ss_hot_lv read 2.7 mV above the later ones, at 0.9/0.15 1.1 mV.
* The short device also has a third of the channel charge. A wide SW2
* with a narrow SW1 ties CAZ to X inside A2's auto-zero crossover
* (2.4/0.4 with SW1 at 0.6 left 48 deg at ss, 125 C, 1.4 V).
xsw2  P    PAZ2 VX   VSS sky130_fd_pr__nfet_01v8 w=0.9  l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38

* SWn: in the sample loop only, charge irrelevant
xswn  P    PAZN N    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58

* SW and its dummy. The charge that SW leaves on N as it opens is the
* hold pedestal: alone at 0.42/0.15 it moved O by about 0.5 mV and the
* output by -1.6 mV at tt. The shorted dummy on N turns on once SW is
* off and takes that charge back. SW is a little over twice the dummy's
* width because the drawn dummy gate also couples to N; 0.98 keeps SW
* below the model bin edge at W = 1 um.
xsw   IN   PS   N    VSS sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54
xswd  N    PSB  N    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PSB from PS: no sequencer phase is low as SW opens and high through
* VALID. The inverter's delay orders the dummy's edge after SW's.
xinvp PSB  PS   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn PSB  PS   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PAZ1B from PAZ1 for SW1's dummy, the same inverter
xinv1p PAZ1B PAZ1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv1n PAZ1B PAZ1 VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ================================================================
* SM units
* ================================================================

* 1.1/16: full scale is about three quarters of the units' saturation
* current at ss_hot_lv (0.84 with 1/16, where g1 at O fell to 12 uS).
* Stronger units raise the settling figure at tt, because V swings less
* there while the chain's slow drift after a step stays the same.
* W = 1.1 keeps the units inside one model bin; W = 1 sits on a bin edge.

* M1, feedback device, 8 units IN to O
xm1a  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1b  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1c  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1d  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1e  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1f  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1g  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1h  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78

* M2, output device, 8 units O to OUT
xm2a  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2b  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2c  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2d  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2e  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2f  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2g  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2h  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78

.ends hdc_core
