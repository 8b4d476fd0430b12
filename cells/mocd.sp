* ------------------------------------------------------------------
* mocd.sp   MOSFET-only binary current divider, 8 units
* ------------------------------------------------------------------
.subckt mocd VDD VSS A B EN1 EN2 EN3

* Every unit is the stage's common SM device, 1.1/16 um (8.3 uS at tt), off
* the kit's bin edge at W = 1 um like hdc's units. At 1.0 um the single unit
* of 18 dB sat nearer pinch-off at -FS, hot at 1.4 V, and A1's loop
* settled late (THD -41.7 dB there, -46.9 dB at 1.1 um). Its feedforward
* capacitor is 0.13 pF: it lifts A1's feedback factor near crossover,
* while a full cancellation of the S1 pole (0.46 pF) left a slow
* pole-zero pair at 2.6 MHz that hdc's sample window could not wait
* out. A disabled unit must also drop its capacitor, or the ratio falls
* to 8/8 at high frequency, so each capacitor sits behind its own enable
* switch, long (about 25 kohm at tt) to keep the capacitors off A1 in
* auto-zero.

* group 0, always on
xu0   A    VDD  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc0   A    l0                 sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs0   l0   VDD  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48

* group 1, EN1
xu1   A    EN1  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc1   A    l1                 sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs1   l1   EN1  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48

* group 2, EN2
xu2a  A    EN2  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc2a  A    l2a                sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs2a  l2a  EN2  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48
xu2b  A    EN2  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc2b  A    l2b                sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs2b  l2b  EN2  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48

* group 3, EN3
xu3a  A    EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc3a  A    l3a                sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs3a  l3a  EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48
xu3b  A    EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc3b  A    l3b                sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs3b  l3b  EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48
xu3c  A    EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc3c  A    l3c                sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs3c  l3c  EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48
xu3d  A    EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=1.1  l=16   ad=0.32 as=0.32 pd=2.78 ps=2.78
xc3d  A    l3d                sky130_fd_pr__cap_mim_m3_1 w=8    l=8 
xs3d  l3d  EN3  B    VSS  sky130_fd_pr__nfet_01v8    w=0.45 l=2    ad=0.13  as=0.13  pd=1.48  ps=1.48

* estimated wire loads
cw1   A    VSS  10f
cw2   B    VSS  10f
.ends mocd
