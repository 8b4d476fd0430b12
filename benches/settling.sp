* settling: held node of the half-delay cell in the stage, steps of both signs
.include $ROOT/cells/vtoi.sp
.include $ROOT/cells/hdc.sp
.include $ROOT/cells/itov.sp
.include $ROOT/cells/vcmdiv.sp
.include $ROOT/cells/baseband.sp

* Leaf cells, for configurations that do not supply them. Signoff drops
* these copies of the cells that a configuration lists.
.include $ROOT/cells/opamp.sp
.include $ROOT/cells/vxdiv.sp
.include $ROOT/cells/biasmir.sp
.include $ROOT/cells/dcsink.sp
.include $ROOT/cells/mocd.sp
.include $ROOT/cells/phdrv.sp

* supply and bias: 10 uA into IBIAS from a 10 Mohm source
vdd    vdd    0      {vdd}
iibias vdd    ibias  10u
ribias vdd    ibias  10meg

* ================================================================
* phases
* ================================================================
* Each phase pin sees a 1 us periodic source plus a correction that is
* zero in the normal run. In the reference run (reference = 1) the
* corrections hold PS and PAZN high and A2's auto-zero idle for the
* 2.3 us after each step, so V settles fully on the new input. A1's
* auto-zero keeps running in both runs: stopped, its capacitor leaks
* at 125 C and moved the reference by 0.5 mV over the window.
* Every correction edge coincides with the periodic edge it cancels.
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

vpvaz  pvaza  0      pulse(0      {vdd}  562.5n 2n  2n  123n    1u)
rpvaz  pvaza  pvaz   50

vpvazn pvazna 0      pulse({vdd}  0      500n   2n  2n  248n    1u)
rpvazn pvazna pvazn  50

* gain code 0: every enable on
ven    ena    0      {vdd}
ren    ena    en     50

* ================================================================
* stage and input
* ================================================================
xdut   vdd 0 vin vout vcm ibias paz1 paz2 pazn ps pvaz pvazn en en en baseband
cload  vout   0      2p
cvcm   vcm    0      2p

* Full-scale steps about VCM through 1 kohm: +200 mV at 10 us and
* -200 mV at 20 us, both during the A2 auto-zero ahead of a sample.
* The auto-zero returns V close to VX before every window, so each
* window after a step is a full-scale move of that step's sign.
vsig   vsrc   vcm    pwl(0 0  10u 0  10.002u 0.2  20u 0.2  20.002u -0.2)
rs     vsrc   vin    1k

* Held node O of hdc brought out as V. The probe is ideal and loads
* nothing, because it only names the node for the waveform file.
ev     v      0      xdut.xhdc.o 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* normal periods, eight windows after each step
save v(v) v(ps)
tran 2n 28u
wrdata settling.dat v(v) v(ps)

* long windows after each step
alterparam reference = 1
reset
save v(v) v(ps)
tran 2n 22.6u
wrdata settling_ref.dat v(v) v(ps)
.endc
.end
