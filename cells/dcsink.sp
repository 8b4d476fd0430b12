* ------------------------------------------------------------------
* dcsink.sp   -VX/R current source, sink and source copies
* ------------------------------------------------------------------
* The loop is opened between the amplifier output AMP and the sink gates
* GATE: the instance joins them, and loop-gain benches join them through
* a probe.
.subckt dcsink VDD VSS VX VCM IB SNK SRC AMP GATE
xcore VDD   VSS   VX    VCM   IB    SNK   AMP   GATE  gc    vc    dcsink_core

* SRC copy, equal to the replica: a shorter stack at the same W/L
* reads 2 to 3 % high from its lower threshold
xmp1  dp    gc    mp1   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmp2  mp1   gc    mp2   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmp3  mp2   gc    VSS   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xcp   pmir  vc    dp    VSS  sky130_fd_pr__nfet_01v8     w=40  l=4  ad=11.6  as=11.6  pd=80.58  ps=80.58

* SRC mirror, VSG about VDD/2, so the diode and the output at VCM see
* close drains
xpd   pmir  pmir  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=80  l=20 ad=23.2  as=23.2  pd=160.58 ps=160.58
xpo   SRC   pmir  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=80  l=20 ad=23.2  as=23.2  pd=160.58 ps=160.58

* estimated wire load
cw1   SRC   VSS   10f
.ends dcsink

* Replica loop and SNK copy alone. A block without a source into a pin
* takes this cell, so that no unused mirror draws Idc. GC and VC bring
* out the copies' gate and cascode bias for the SRC copy.
.subckt dcsink_core VDD VSS VX VCM IB SNK AMP GATE GC VC

* ================================================================
* bias
* ================================================================

* diode, 5 uA sunk from IB, five 1 uA units
xpb1  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb2  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb3  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb4  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb5  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* amplifier tail, 3 uA
xpt1  tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpt2  tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpt3  tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* cascode bias, 2 uA: VC = VGS(cascode) + VDS(xqr), about 0.2 V of
* drain for the copies; the amplifier's fold cascodes share it
xpq1  VC    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpq2  VC    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xqd   VC    VC    qs    VSS  sky130_fd_pr__nfet_01v8     w=6   l=2  ad=1.74  as=1.74  pd=12.58  ps=12.58
xqr   qs    VC    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58

* fold sink bias, 2 uA into a diode of the fold sinks' stack
xpn1  vbn   IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpn2  vbn   IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xnb1  vbn   vbn   nb1   VSS  sky130_fd_pr__nfet_01v8     w=11.8 l=20 ad=3.42 as=3.42  pd=24.18  ps=24.18
xnb2  nb1   vbn   nb2   VSS  sky130_fd_pr__nfet_01v8     w=11.8 l=20 ad=3.42 as=3.42  pd=24.18  ps=24.18
xnb3  nb2   vbn   VSS   VSS  sky130_fd_pr__nfet_01v8     w=11.8 l=20 ad=3.42 as=3.42  pd=24.18  ps=24.18

* ================================================================
* replica loop
* ================================================================

* replica resistor, the same nine segments as Rin (50 kohm)
xr1   VCM   r1    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr2   r1    r2    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr3   r2    r3    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr4   r3    r4    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr5   r4    r5    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr6   r5    r6    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr7   r6    r7    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr8   r7    r8    VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8
xr9   r8    rep   VSS        sky130_fd_pr__res_high_po   w=5.73 l=96.8

* The OTA offset lands on the input 1:1, so the pair is large
* (2000 um2 a device, 3 sigma about 1 mV) and runs in weak inversion.
* Its drains fold into the sinks below at 0.3 to 0.45 V, so the pair
* keeps 0.4 V or more of drain whatever the sinks' gate voltage.
xpa   fa    rep   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29    as=29    pd=200.6  ps=200.6
xpx   fx    VX    tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29    as=29    pd=200.6  ps=200.6

* Fold sinks, 1.7 uA each in a 10/60 stack: strong enough inversion
* that their mismatch adds a third of the pair's, small enough gates
* that the 2 uA bias charges them in a few us at power-up
xfa1  fa    vbn   fa1   VSS  sky130_fd_pr__nfet_01v8     w=10  l=20 ad=2.9   as=2.9   pd=20.58  ps=20.58
xfa2  fa1   vbn   fa2   VSS  sky130_fd_pr__nfet_01v8     w=10  l=20 ad=2.9   as=2.9   pd=20.58  ps=20.58
xfa3  fa2   vbn   VSS   VSS  sky130_fd_pr__nfet_01v8     w=10  l=20 ad=2.9   as=2.9   pd=20.58  ps=20.58
xfx1  fx    vbn   fx1   VSS  sky130_fd_pr__nfet_01v8     w=10  l=20 ad=2.9   as=2.9   pd=20.58  ps=20.58
xfx2  fx1   vbn   fx2   VSS  sky130_fd_pr__nfet_01v8     w=10  l=20 ad=2.9   as=2.9   pd=20.58  ps=20.58
xfx3  fx2   vbn   VSS   VSS  sky130_fd_pr__nfet_01v8     w=10  l=20 ad=2.9   as=2.9   pd=20.58  ps=20.58

* Fold cascodes on VC, about 0.2 uA each. Wide, so the fold nodes sit
* 0.1 to 0.2 V above VC's own tap at every corner.
xca   na    VC    fa    VSS  sky130_fd_pr__nfet_01v8     w=40  l=1  ad=11.6  as=11.6  pd=80.58  ps=80.58
xcx   AMP   VC    fx    VSS  sky130_fd_pr__nfet_01v8     w=40  l=1  ad=11.6  as=11.6  pd=80.58  ps=80.58

* Mirror at 0.2 uA: its small current keeps its mismatch and its
* drain-voltage error small against the pair, and its 40 um2 keep its
* pole near 1 MHz
xma   na    na    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=20 ad=0.58  as=0.58  pd=4.58   ps=4.58
xmx   AMP   na    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=2   l=20 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ================================================================
* start-up kick
* ================================================================

* The folded amplifier can raise AMP by only twice its 0.2 uA fold
* current: once xpx takes more than its fold sink, fx floods and the
* tail turns back into xpa. The kick sources 4 uA into AMP while fx
* sits well above fa (pair steered to VX, replica short of its
* current) or while the sink gates are below about a third of Idc,
* and is off in operation, where kj rests at VDD.

* detectors pulling kj low
xsl   kj    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1   l=8  ad=0.29  as=0.29  pd=2.58   ps=2.58
xsj   kj    fx    fa    VSS  sky130_fd_pr__nfet_01v8_lvt w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
xsk   kd    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=1   l=2  ad=0.29  as=0.29  pd=2.58   ps=2.58
xsn   kd    GATE  VSS   VSS  sky130_fd_pr__nfet_01v8     w=3.2 l=20 ad=0.93  as=0.93  pd=6.98   ps=6.98
xsh   kj    kd    VSS   VSS  sky130_fd_pr__nfet_01v8     w=2   l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58

* switched source; the switch is a standard-threshold device so that
* it leaks nothing into AMP at 125 C
xsc1  ks    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xsc2  ks    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xsc3  ks    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xsc4  ks    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xsw   AMP   kj    ks    VDD  sky130_fd_pr__pfet_01v8     w=4   l=0.5 ad=1.16 as=1.16  pd=8.58   ps=8.58

* ================================================================
* sinks, bottom devices on the loop gate
* ================================================================

* Replica and SNK bottoms are 48/60 each (2880 um2, gm/Id about 9):
* sigma(dVT) 0.09 mV gives 0.17 % at 3 sigma. Their stacks sit near
* the edge of saturation, so a cascode's threshold moves the copy's
* current through its drain: the cascodes are 40/4, as 20/2 they gave
* 0.32 % at 3 sigma on their own. The gate charge sets the dominant
* pole of the loop.

* replica
xmr1  dr    GATE  mr1   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmr2  mr1   GATE  mr2   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmr3  mr2   GATE  VSS   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xcr   rep   VC    dr    VSS  sky130_fd_pr__nfet_01v8     w=40  l=4  ad=11.6  as=11.6  pd=80.58  ps=80.58

* The copies take the gate through 12 kohm. Their two thirds of the
* gate charge then fall away from the loop above about 400 kHz, which
* puts a zero near the crossing (64 degrees at slow, cold, 1.95 V
* against 53 without it). No DC flows in it, so the copies stay exact.
xrz   GATE  GC    VSS        sky130_fd_pr__res_high_po   w=1    l=36.4

* SNK copy
xms1  ds    GC    ms1   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xms2  ms1   GC    ms2   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xms3  ms2   GC    VSS   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xcs   SNK   VC    ds    VSS  sky130_fd_pr__nfet_01v8     w=40  l=4  ad=11.6  as=11.6  pd=80.58  ps=80.58

* estimated wire loads
cw1   rep   VSS   10f
cw2   GATE  VSS   20f
cw3   SNK   VSS   10f
cw5   AMP   VSS   10f
cw6   fx    VSS   5f
cw7   fa    VSS   5f
.ends dcsink_core
