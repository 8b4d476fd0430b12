* ------------------------------------------------------------------
* hdc.sp   auto-zeroed switched-MOSFET half-delay cell
* ------------------------------------------------------------------
.subckt hdc VDD VSS VX IN OUT IB PAZ1 PAZ2 PAZN PS
xa2   VDD  VSS  VX   X    O    IB   opamp
xcore VDD  VSS  VX   IN   OUT  PAZ1 PAZ2 PAZN PS   X    O    hdc_core
.ends hdc

* everything around A2; loop-gain benches close A2's loop through a probe
.subckt hdc_core VDD VSS VX IN OUT PAZ1 PAZ2 PAZN PS X O


* auto-zero capacitor, about 2.1 pF. It is twice Ch because A2's input
* (about 0.7 pF) divides the feedback from P to X, and the SW1 charge
* left at A2's input scales with 1/CAZ. Eq. 3-5 with Ka = 2.8 and
* fu 17 MHz: t_az >= 36 ns x ln(1/gamma), so 125 ns leaves 3 % of a
* disturbance a period; the stored offset converges over periods
xcaz  X    P    sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* hold capacitor, about 0.75 pF. Settling bound at ss_cold with
* g1 = 54 uS at VX and fu 17 MHz x 0.74 feedback division:
* Ch <= g1 t/ln(1/0.004) - (gs g1/gL + gs + g1)/(2 pi fu) = 3.06 - 1.94 pF.
* At -FS, ss_cold, V rises 94 mV above VX and g1 at the O end falls
* to about a third, so 1 pF settled to only 0.55 %; 0.75 pF gives 0.06 %
xch   O    N    sky130_fd_pr__cap_mim_m3_1 w=19 l=19

* switches, all at VX when closed
* SW1: its charge at X is the residual offset, so it is small; 0.3 um
* long to cut its subthreshold leakage onto CAZ at 125 C
xsw1  O    PAZ1 X    VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.3  ad=0.145 as=0.145 pd=1.58 ps=1.58
* SW2: deliberately weak (12 to 17 kohm). Its resistance in series with
* CAZ is a zero that hides CAZ from the auto-zero loop near crossover
* (A2 margin 61 deg at ss_cold, 51 deg with a 0.6 um one), and its
* charge lands on P, where it does not change the charge at X
xsw2  P    PAZ2 VX   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
* SWn: in the sample loop only, charge irrelevant
xswn  P    PAZN N    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
* SW: small, because its charge lands on Ch as a hold pedestal
* (about 0.35 mV on V at tt); it carries only Ch's charging current
xsw   IN   PS   N    VSS sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* M1, feedback device, 8 units IN to O
xm1a  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1c  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1d  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1e  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1f  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1g  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1h  IN   VDD  O    VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* M2, output device, 8 units O to OUT
xm2a  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2c  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2d  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2e  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2f  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2g  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2h  O    VDD  OUT  VSS sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1   X    VSS  10f
cw2   P    VSS  5f
cw3   N    VSS  10f
cw4   O    VSS  20f
cw5   IN   VSS  10f
.ends hdc_core
