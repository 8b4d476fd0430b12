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

* Hold capacitor, about 1.0 pF. With the full-scale V1 of each corner
* the sample loop rang at ss_hot_lv with 0.53 pF (the falling step),
* while a larger Ch alone slowed the rising step, whose slow root is near
* Ch/g1 with g1 the units' conductance at O. Ch and the 1.1/10 units
* below were chosen together.
* Plates as drawn: top (first terminal) on N, which floats with Ch
* through the auto-zero, bottom over the substrate on O, which A2 drives
xch   N    O    sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ================================================================
* switches, all at VX when closed
* ================================================================

* SW1 and its dummy. A2's auto-zero starts with O at the held value,
* and the kick that SW1 passes to X and, through CAZ, to P must be gone
* by 125 ns. Narrower than 1.8 um the auto-zero loop rang at ss_hot_lv;
* wider it kicked X harder at the other corners and put more leaking
* diffusion on X. The shorted dummy on X takes SW1's charge back once
* SW1 is off. At tt, 18 dB, without mismatch, dummies of 0.5, 0.63 and
* 0.8 um read +0.43, +1.12 and +2.01 mV at the output (extracted), so it
* is 0.45 um, just off the bin edge at 0.42 um.
xsw1  O    PAZ1 X    VSS sky130_fd_pr__nfet_01v8 w=1.8  l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xsw1d X    PAZ1B X   VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48

* SW2 returns P to VX after the kick through CAZ; what is left at
* 125 ns stays on CAZ and follows the last held value. 2.6 um, with SW1
* at 1.8 um, keeps A2's auto-zero loop clear of the pole that a strong
* SW2 with a narrow SW1 made (48 deg with 2.4/0.4 beside a 0.6 um SW1).
xsw2  P    PAZ2 VX   VSS sky130_fd_pr__nfet_01v8 w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* SWn: in the sample loop only, charge irrelevant. 1.1 um keeps it off
* the model bin edge at 1 um.
xswn  P    PAZN N    VSS sky130_fd_pr__nfet_01v8 w=1.1  l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78

* SW and its dummy. The charge that SW leaves on N as it opens is the
* hold pedestal: alone at 0.42/0.15 it moved O by about 0.5 mV and the
* output by -1.6 mV at tt. The shorted dummy on N turns on once SW is
* off and takes that charge back. SW is about twice the dummy's width
* because the drawn dummy gate also couples to N. SW at 0.98 and the
* dummy at 0.45 stay off the model bin edges at 1 and 0.42 um.
xsw   IN   PS   N    VSS sky130_fd_pr__nfet_01v8 w=0.98 l=0.15 ad=0.284 as=0.284 pd=2.54 ps=2.54
xswd  N    PSB  N    VSS sky130_fd_pr__nfet_01v8 w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48

* PSB from PS: no sequencer phase is low as SW opens and high through
* VALID. The inverter's delay orders the dummy's edge after SW's.
xinvp PSB  PS   VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinvn PSB  PS   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48

* PAZ1B from PAZ1 for SW1's dummy, the same inverter
xinv1p PAZ1B PAZ1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xinv1n PAZ1B PAZ1 VSS VSS sky130_fd_pr__nfet_01v8     w=0.45 l=0.15 ad=0.131 as=0.131 pd=1.48 ps=1.48

* ================================================================
* SM units
* ================================================================

* 1.1/10: at 1.1/16 the units carried full scale at three quarters of
* their saturation current at ss_hot_lv, O rose 228 mV and the rising
* step settled with a tail of about 80 ns. Stronger units shrink V's
* swing, against which the fixed errors (leakage at 125 C, what the
* auto-zero leaves) are counted. W = 1.1 keeps them inside one model bin.

* M1, feedback device, 8 units from IN (through SM1) to O
xm1a  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1b  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1c  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1d  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1e  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1f  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1g  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm1h  M1S  VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78

* M2, output device, 8 units from O to OUT (through SM2)
xm2a  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2b  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2c  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2d  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2e  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2f  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2g  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78
xm2h  O    VDD  M2S  VSS sky130_fd_pr__nfet_01v8 w=1.1 l=10 ad=0.319 as=0.319 pd=2.78 ps=2.78

* Unit switches SM1 and SM2, in series with M1 at IN and with M2 at OUT,
* both at VX. They open during A2's auto-zero. Otherwise A2 sources the
* M2 current into S3 while the i-to-v converter is still recovering from
* the last held value, and what it needs for that stays on CAZ: the next
* conversion moved by about 0.7 % of the last one at tt. SM1 matches SM2,
* so both stacks see the same terminal voltages and the copy stays exact.
* SM1 open also keeps S2's input current out of the auto-zero.
xsm1  IN   PAZ1B M1S VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58
xsm2  M2S  PAZ1B OUT VSS sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58

.ends hdc_core
