* ------------------------------------------------------------------
* phdrv.sp   two-inverter phase and enable driver
* ------------------------------------------------------------------
.subckt phdrv VDD VSS IN OUT

* input inverter, light load on the bridge
xp1   MID  IN   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2  l=0.35 ad=0.58 as=0.58 pd=4.58  ps=4.58
xn1   MID  IN   VSS  VSS  sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58

* output inverter: 4 unit gates (about 0.55 pF) plus 0.1 pF of wire
* take 1.5 ns at ss, 1.4 V, -40 C. It is kept no stronger, because a
* faster edge pushes more switch charge into the held side
xp2   OUT  MID  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=5  l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn2   OUT  MID  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2  l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

* estimated wire load
cw1   MID  VSS  2f
.ends phdrv
