* hdc settling: the half-delay cell alone, driven through the v-to-i output units
.include $ROOT/cells/hdc.sp
.include $ROOT/cells/itov.sp
.include $ROOT/cells/vcmdiv.sp

* Leaf cells. Signoff drops these copies of the cells that a configuration
* lists.
.include $ROOT/cells/opamp.sp
.include $ROOT/cells/vxdiv.sp
.include $ROOT/cells/biasmir.sp
.include $ROOT/cells/dcsink.sp
.include $ROOT/cells/phdrv.sp

* ================================================================
* supply, bias and references
* ================================================================
vdd    vdd    0      {vdd}
iibias vdd    ibias  10u
ribias vdd    ibias  10meg

xvx    vdd 0 vx vxdiv
xbias  vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 biasmir
xvcm   vdd 0 ib4 vcm vcmdiv

* ================================================================
* phases
* ================================================================
* The sources and corrections of the stage's settling deck. In the
* reference run (reference = 1) the corrections hold PS and PAZN high and
* A2's auto-zero idle for the 2.3 us after each step. Every correction
* edge coincides with the periodic edge it cancels.
.param reference  = 0
.param correction = {reference*vdd}

vpaz1  paz1a  0      pulse(0      {vdd}  0      2n  2n  123n    1u)
vpaz1f paz1b  paz1a  pwl(0 0  11u 0  11.002u {-correction}  11.125u {-correction}  11.127u 0
+                             12u 0  12.002u {-correction}  12.125u {-correction}  12.127u 0
+                             21u 0  21.002u {-correction}  21.125u {-correction}  21.127u 0
+                             22u 0  22.002u {-correction}  22.125u {-correction}  22.127u 0)
rpaz1  paz1b  paz1   50

vpaz2  paz2a  0      pulse(0      {vdd}  0      2n  2n  123n    1u)
vpaz2f paz2b  paz2a  pwl(0 0  11u 0  11.002u {-correction}  11.125u {-correction}  11.127u 0
+                             12u 0  12.002u {-correction}  12.125u {-correction}  12.127u 0
+                             21u 0  21.002u {-correction}  21.125u {-correction}  21.127u 0
+                             22u 0  22.002u {-correction}  22.125u {-correction}  22.127u 0)
rpaz2  paz2b  paz2   50

vps    psa    0      pulse(0      {vdd}  187.5n 2n  2n  310.5n  1u)
vpsf   psb    psa    pwl(0 0  10.5u 0  10.502u {correction}  11.1875u {correction}  11.1895u 0
+                             11.5u 0  11.502u {correction}  12.1875u {correction}  12.1895u 0
+                             20.5u 0  20.502u {correction}  21.1875u {correction}  21.1895u 0
+                             21.5u 0  21.502u {correction}  22.1875u {correction}  22.1895u 0)
rps    psb    ps     50

vpazn  pazna  0      pulse(0      {vdd}  187.5n 2n  2n  748n    1u)
vpaznf paznb  pazna  pwl(0 0  10.9375u 0  10.9395u {correction}  11.1875u {correction}  11.1895u 0
+                             11.9375u 0  11.9395u {correction}  12.1875u {correction}  12.1895u 0
+                             20.9375u 0  20.9395u {correction}  21.1875u {correction}  21.1895u 0
+                             21.9375u 0  21.9395u {correction}  22.1875u {correction}  22.1895u 0)
rpazn  paznb  pazn   50

* the stage's phase drivers
xd1    vdd 0 paz1 paz1_g phdrv
xd2    vdd 0 paz2 paz2_g phdrv
xd3    vdd 0 pazn pazn_g phdrv
xd4    vdd 0 ps   ps_g   phdrv

* ================================================================
* V1 and the v-to-i output units
* ================================================================
* V1 steps from VX to the full-scale level that draws current out of S2
* at 10 us and to the one that drives current into S2 at 20 us, both
* during the A2 auto-zero ahead of a sample. The levels come from the
* copies below and follow VX.
vlow   low    0      pwl(0 0  10u 0  10.002u 1  20u 1  20.002u 0)
vhigh  high   0      pwl(0 0  20u 0  20.002u 1)
bv1    v1a    0      v = v(vx) + v(low)*(v(cneg) - v(vx)) + v(high)*(v(cpos) - v(vx))
rv1    v1a    v1     1

* eight output units of vtoi, V1 to S2, gates at VDD
xo1    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo2    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo3    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo4    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo5    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo6    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo7    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xo8    v1   vdd  s2   0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78

* ================================================================
* cell and load
* ================================================================
xhdc   vdd 0 vx s2 s3 ib2 paz1_g paz2_g pazn_g ps_g hdc
xitov  vdd 0 vx vcm s3 vout ib3 ib6 itov
cload  vout   0      2p

* estimated wire loads of the stage at S2 (v-to-i output and top level)
* and S3
cw1    s2     0      50f
cw2    s3     0      30f

* Held node O of hdc brought out as V; the probe loads nothing
ev     v      0      xhdc.o 0 1

* ================================================================
* full-scale V1
* ================================================================
* A copy of Rf's nine segments with 200 mV across it gives the corner's
* full-scale current. Forced through two copies of the eight units into
* a copy of VX, it sets cpos and cneg, the levels of V1 for each sign.
* Nothing here loads the circuit above, which only lends VX.
ecalx  calx   0      vx     0      1
vrf    rf0    calx   0.2
xrc1   rf0    rc1    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc2   rc1    rc2    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc3   rc2    rc3    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc4   rc3    rc4    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc5   rc4    rc5    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc6   rc5    rc6    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc7   rc6    rc7    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc8   rc7    rc8    0   sky130_fd_pr__res_high_po w=5.73 l=96.8
xrc9   rc8    calx   0   sky130_fd_pr__res_high_po w=5.73 l=96.8

* i(vrf) is negative: fpos drives the full-scale current into cpos and
* fneg draws it out of cneg
fpos   calx   cpos   vrf    -1
fneg   calx   cneg   vrf    1

xp1    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp2    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp3    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp4    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp5    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp6    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp7    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xp8    cpos vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78

xn1    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn2    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn3    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn4    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn5    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn6    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn7    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78
xn8    cneg vdd  calx 0  sky130_fd_pr__nfet_01v8 w=1.1 l=16 ad=0.319 as=0.319 pd=2.78 ps=2.78

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal periods, eight windows after each step
save v(v) v(ps) v(v1) v(vx) v(cpos) v(cneg)
tran 2n 28u
wrdata settling.dat v(v) v(ps)

* full-scale levels of V1, read once the references have settled; a
* failed meas keeps its old value, so each starts from a mark
let up    = v(cpos) - v(vx)
let down  = v(cneg) - v(vx)
let above = 9
let below = 9
meas tran above avg up   from=9u to=10u
meas tran below avg down from=9u to=10u
if abs(above) > 1 | abs(below) > 1
  echo "hdc_settling: full-scale levels of V1 not read"
  quit 1
end
echo "V1 at full scale, from VX: $&above V into S2, $&below V out of S2"

* long windows after each step
alterparam reference = 1
reset
save v(v) v(ps)
tran 2n 22.6u
wrdata settling_ref.dat v(v) v(ps)
.endc
.end
