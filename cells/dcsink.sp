* ------------------------------------------------------------------
* dcsink.sp   -VX/R current source, sink and source copies
* ------------------------------------------------------------------
* The loop is opened between the amplifier output AMP and the sink gates
* GATE: the instance joins them, and loop-gain benches join them through
* a probe.
.subckt dcsink VDD VSS VX VCM IB SNK SRC AMP GATE

* ================================================================
* bias
* ================================================================

* diode, 5 uA sunk from IB, five 1 uA units
xpb1  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb2  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb3  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb4  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpb5  IB    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* OTA tail, 3 uA: it slews the sink gates (about 50 pF) at start-up,
* and its gm sets the loop crossing against the same capacitance
xpt1  tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpt2  tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpt3  tail  IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58

* cascode bias, 2 uA: VC = VGS(cascode) + VDS(xqr), about 0.2 V of
* drain for the copies
xpq1  vc    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xpq2  vc    IB    VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=4   l=2  ad=1.16  as=1.16  pd=8.58   ps=8.58
xqd   vc    vc    qs    VSS  sky130_fd_pr__nfet_01v8     w=6   l=2  ad=1.74  as=1.74  pd=12.58  ps=12.58
xqr   qs    vc    VSS   VSS  sky130_fd_pr__nfet_01v8     w=1   l=4  ad=0.29  as=0.29  pd=2.58   ps=2.58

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
xpa   na    rep   tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29    as=29    pd=200.6  ps=200.6
xpx   AMP   VX    tail  VDD  sky130_fd_pr__pfet_01v8_lvt w=100 l=20 ad=29    as=29    pd=200.6  ps=200.6

* Mirror load at the sinks' current density (W/L 1/5.3 at 1.5 uA), so
* its diode sits at the loop gate voltage at every corner and the
* OTA has no systematic offset. Its low gm also keeps its own
* mismatch small against the pair.
xna1  na    na    nam   VSS  sky130_fd_pr__nfet_01v8     w=7.5  l=20 ad=2.18  as=2.18  pd=15.58  ps=15.58
xna2  nam   na    VSS   VSS  sky130_fd_pr__nfet_01v8     w=7.5  l=20 ad=2.18  as=2.18  pd=15.58  ps=15.58
xnx1  AMP   na    nxm   VSS  sky130_fd_pr__nfet_01v8     w=7.5  l=20 ad=2.18  as=2.18  pd=15.58  ps=15.58
xnx2  nxm   na    VSS   VSS  sky130_fd_pr__nfet_01v8     w=7.5  l=20 ad=2.18  as=2.18  pd=15.58  ps=15.58

* ================================================================
* sinks, bottom devices on the loop gate
* ================================================================

* Replica and SNK bottoms are 48/60 each (2880 um2, gm/Id about 9):
* sigma(dVT) 0.09 mV gives 0.24 % at 3 sigma. Their gate charge sets
* the dominant pole of the loop (64 degrees at tt, 55 at ss_cold) and
* the 3 uA tail slews it, so start-up takes 11 to 15 us.

* replica
xmr1  dr    GATE  mr1   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmr2  mr1   GATE  mr2   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmr3  mr2   GATE  VSS   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xcr   rep   vc    dr    VSS  sky130_fd_pr__nfet_01v8     w=20  l=2  ad=5.8   as=5.8   pd=40.58  ps=40.58

* SNK copy
xms1  ds    GATE  ms1   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xms2  ms1   GATE  ms2   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xms3  ms2   GATE  VSS   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xcs   SNK   vc    ds    VSS  sky130_fd_pr__nfet_01v8     w=20  l=2  ad=5.8   as=5.8   pd=40.58  ps=40.58

* SRC copy, equal to the replica: a shorter stack at the same W/L
* reads 2 to 3 % high from its lower threshold
xmp1  dp    GATE  mp1   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmp2  mp1   GATE  mp2   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xmp3  mp2   GATE  VSS   VSS  sky130_fd_pr__nfet_01v8     w=48  l=20 ad=13.92 as=13.92 pd=96.58  ps=96.58
xcp   pmir  vc    dp    VSS  sky130_fd_pr__nfet_01v8     w=20  l=2  ad=5.8   as=5.8   pd=40.58  ps=40.58

* ================================================================
* SRC mirror
* ================================================================

* VSG about VDD/2, so the diode and the output at VCM see close drains.
* An unused SRC may be left open: xpo then rests in triode at VDD and
* carries nothing, and SNK does not move.
xpd   pmir  pmir  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=80  l=20 ad=23.2  as=23.2  pd=160.58 ps=160.58
xpo   SRC   pmir  VDD   VDD  sky130_fd_pr__pfet_01v8_lvt w=80  l=20 ad=23.2  as=23.2  pd=160.58 ps=160.58

* estimated wire loads
cw1   rep   VSS   10f
cw2   GATE  VSS   20f
cw3   SNK   VSS   10f
cw4   SRC   VSS   10f
.ends dcsink
