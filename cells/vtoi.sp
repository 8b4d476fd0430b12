* ------------------------------------------------------------------
* vtoi.sp   auto-zeroed v-to-i converter with gain divider
* ------------------------------------------------------------------
.subckt vtoi VDD VSS VX VCM IN OUT IBA IBS EN1 EN2 EN3 PVAZ PVAZN
xa1   VDD   VSS   VX    X1    V1    IBA   opamp
xcore VDD   VSS   VX    VCM   IN    OUT   IBS   EN1   EN2   EN3   PVAZ  PVAZN X1    V1    sg    sg    vtoi_core
.ends vtoi

* everything around A1, with the DC sink's loop opened at SAMP and SGATE;
* loop-gain benches close both loops through probes
.subckt vtoi_core VDD VSS VX VCM IN OUT IBS EN1 EN2 EN3 PVAZ PVAZN X1 V1 SAMP SGATE

* ================================================================
* input
* ================================================================

* Rin 50 kohm (154 squares), nine segments equal to the dcsink
* replica; full scale (4 uA out) is 25 mV * k at IN
xr1   IN    r1    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr2   r1    r2    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr3   r2    r3    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr4   r3    r4    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr5   r4    r5    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr6   r5    r6    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr7   r6    r7    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr8   r7    r8    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr9   r8    S1    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8

* Idc = (VCM - VX) / Rin removed at S1 and supplied into IN
xdc   VDD   VSS   VX    VCM   IBS   S1    IN    SAMP  SGATE dcsink

* ================================================================
* auto-zero of A1
* ================================================================

* CAZ1 about 2.9 pF, three times A1's input capacitance, so that X1
* gets three quarters of S1's error. At 18 dB a single divider unit
* feeds A1 back, and with 0.99 pF V1 had not recovered from the
* auto-zero by the end of the hdc sample (THD -39 dB at ss_hot_lv).
* The dummy below keeps xsa's charge out of the offset: without it the
* input offset read -3.9 mV at 18 dB.
xcaz  X1    P1                sky130_fd_pr__cap_mim_m3_1 w=38   l=38

* normal path
xsn   P1    PVAZN S1    VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=0.15 ad=0.32  as=0.32  pd=2.78  ps=2.78

* auto-zero pair: xsa is wide for the auto-zero loop's margin (its
* on-resistance with 2 pF on X1 is a pole in that loop)
xsa   V1    PVAZ  X1    VSS  sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xsb   P1    PVAZ  VX    VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=0.15 ad=0.32  as=0.32  pd=2.78  ps=2.78

* Half-width dummy on X1, shorted, turns on when PVAZN rises (750 ns)
* while X1 is still isolated, and takes back the charge that xsa left
* on X1 when it opened (687.5 ns). Both edges come from the same
* driver type, so their clock feedthrough cancels too.
xsd   X1    PVAZN X1    VSS  sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ================================================================
* divider and output device
* ================================================================

* Every enabled unit carries 0.5 uA at full scale, so V1 swings about
* +-65 mV about VX at any gain code.

xmocd VDD   VSS   S1    V1    EN1   EN2   EN3   mocd

* output device, eight units. It carries no feedforward capacitors: they
* would load S2, the sampling node of hdc, with 3.7 pF and slow its
* settling to about 150 ns, and the copy is sampled long after any
* high-frequency error has gone
xo1   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo2   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo3   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo4   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo5   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo6   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo7   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78
xo8   V1    VDD   OUT   VSS  sky130_fd_pr__nfet_01v8     w=1.1  l=16   ad=0.32  as=0.32  pd=2.78  ps=2.78

* estimated wire loads, the op-amp output's among them
cw1   S1    VSS   20f
cw2   V1    VSS   30f
cw3   X1    VSS   5f
cw4   P1    VSS   5f
cw5   OUT   VSS   20f
.ends vtoi_core
