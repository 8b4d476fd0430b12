* ------------------------------------------------------------------
* opamp.sp   two-stage Miller op-amp, lvt pMOS input
* ------------------------------------------------------------------
.subckt opamp VDD VSS INP INN OUT IB

* bias diode, 5 uA sunk from IB by biasmir
xpb   IB   IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* tail 25 uA, five copies of the diode
xpt1  tail IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xpt2  tail IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xpt3  tail IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xpt4  tail IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xpt5  tail IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* input pair: 400 um2 a device for the offset budget, kept in weak
* inversion at L = 2 so that its fT (about 45 MHz) stays above the GBW
xp1   d1   INN  tail VDD  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58   as=58   pd=400.6 ps=400.6
xp2   d2   INP  tail VDD  sky130_fd_pr__pfet_01v8_lvt w=200 l=2 ad=58   as=58   pd=400.6 ps=400.6

* Mirror load, lvt. With standard nMOS its VGS left the pair 0.19 V of
* drain at ff, 125 C, 1.4 V, and the loaded gain fell to 41 dB there; lvt
* gives the pair 0.30 V and 49 dB. At 64 um2 a device its weaker matching
* keeps the op-amp's sigma within 6 % of the 32 um2 standard mirror. W/L 8
* keeps xn6 (W/L 28) at the same current density with 3.5 times the current
xn1   d1   d1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=22.6 l=2.83 ad=6.55 as=6.55 pd=45.78 ps=45.78
xn2   d2   d1   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=22.6 l=2.83 ad=6.55 as=6.55 pd=45.78 ps=45.78

* second stage, 44 uA, lvt to follow the mirror's gate voltage
xn6   OUT  d2   VSS  VSS  sky130_fd_pr__nfet_01v8_lvt w=28  l=1 ad=8.12 as=8.12 pd=56.6  ps=56.6
xp7   OUT  IB   VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=35  l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58

* compensation: Cc 1.57 pF, nulling resistor about 9 kohm
* The resistor sits well above 1/gm6 so that its left-half-plane zero
* lands near the unity-gain frequency where gm6 is least (ss, 125 C,
* 1.4 V); 3.9 kohm left A2 47.7 deg in auto-zero and A3 52.4 deg there.
* Cold, the zero falls under the GBW: alone in unity gain the op-amp has
* 48 deg with 2 pF at ss_cold, so every instance is judged in place.
xrz   d2   cz   VSS       sky130_fd_pr__res_high_po   w=0.35 l=8
xcc   cz   OUT            sky130_fd_pr__cap_mim_m3_1  w=28  l=28

* No wire loads here: the drawn copy in hdc must match its layout
* device for device. Output and input loads sit with the undrawn
* instances in their parents; the inner nets d2 and tail carry 1.6 pF
* and 0.6 pF of devices, so 5 fF of wire is under 1 % on either.
.ends opamp
