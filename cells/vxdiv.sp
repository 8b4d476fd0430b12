* ------------------------------------------------------------------
* vxdiv.sp   two-nMOS virtual-ground reference VX
* ------------------------------------------------------------------
.subckt vxdiv VDD VSS VX

* Both gates at VDD; the upper side is three times stronger, which
* lifts VX from 0.29 VP (equal devices) to about 0.5 VP: 0.36 V at ss,
* 1.4 V, -40 C and 0.58 V at tt, 1.8 V, 27 C. Each side is two devices
* (3.6 uA at ss, 125 C, 1.4 V, 10.4 uA at tt), so that charge pulled from
* VX in an overload moves it half as far, and it returns in about 1 us.
xtop1 VDD VDD VX  VSS sky130_fd_pr__nfet_01v8 w=2.9  l=20 ad=0.84  as=0.84  pd=6.38 ps=6.38
xtop2 VDD VDD VX  VSS sky130_fd_pr__nfet_01v8 w=2.9  l=20 ad=0.84  as=0.84  pd=6.38 ps=6.38
xbot1 VX  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=20 ad=0.276 as=0.276 pd=2.48 ps=2.48
xbot2 VX  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.95 l=20 ad=0.276 as=0.276 pd=2.48 ps=2.48

* Decoupling, 8.2 pF, holds VX against switch charge. A1's auto-zero
* kicks VX by up to 11 mV with V1's swing, and with 4 pF what was left
* of it at VALID cost about 1 dB of THD at ss_hot_lv.
xc1  VX  VSS sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* estimated wire load of the VX line across the stage
cw1  VX  VSS 50f
.ends vxdiv
