* ------------------------------------------------------------------
* vxdiv.sp   two-nMOS virtual-ground reference VX
* ------------------------------------------------------------------
.subckt vxdiv VDD VSS VX

* both gates at VDD; the upper device is three times stronger, which
* lifts VX from 0.29 VP (equal devices) to about 0.5 VP:
* 0.36 V at ss, 1.4 V, -40 C and 0.57 V at tt, 1.8 V, 27 C
xtop VDD VDD VX  VSS sky130_fd_pr__nfet_01v8 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbot VX  VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Decoupling, 8.2 pF, holds VX against switch charge. A1's auto-zero
* kicks VX by up to 11 mV with V1's swing, and with 4 pF what was left
* of it at VALID cost about 1 dB of THD at ss_hot_lv.
xc1  VX  VSS sky130_fd_pr__cap_mim_m3_1 w=64 l=64

* estimated wire load of the VX line across the stage
cw1  VX  VSS 50f
.ends vxdiv
