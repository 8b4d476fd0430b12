* noise: stage held in sample mode, input-referred noise 10 Hz to 100 kHz
.include $ROOT/cells/vtoi.sp
.include $ROOT/cells/hdc.sp
.include $ROOT/cells/itov.sp
.include $ROOT/cells/vcmdiv.sp

* KLU gives wrong .noise results, so the deck runs on Sparse
.options klu=0

* supply and bias: 10 uA into IBIAS from a 10 Mohm source
vdd    vdd    0      {vdd}
iibias vdd    ibias  10u
ribias vdd    ibias  10meg

* ================================================================
* stage
* ================================================================

* Built as in baseband.sp, with A1 and A2 outside their cores, so the
* held inputs X1 and X are bench nodes.

* references and bias
xvx    vdd    0      vx     vxdiv
xbias  vdd    0      ibias  ib1    ib2    ib3    ib4    ib5    ib6    biasmir
xvcm   vdd    0      ib4    vcm    vcmdiv

* phase and enable drivers
xd1    vdd    0      paz1s  paz1   phdrv
xd2    vdd    0      paz2s  paz2   phdrv
xd3    vdd    0      pazns  pazn   phdrv
xd4    vdd    0      pss    ps     phdrv
xd5    vdd    0      pvazs  pvaz   phdrv
xd6    vdd    0      pvazns pvazn  phdrv
xd7    vdd    0      en1s   en1    phdrv
xd8    vdd    0      en2s   en2    phdrv
xd9    vdd    0      en3s   en3    phdrv

* signal path
xa1    vdd    0      vx     x1     v1     ib1    opamp
xvtoi  vdd    0      vx     vcm    vin    s2     ib5    en1    en2    en3    pvaz   pvazn  x1     v1     sg     sg     vtoi_core
xa2    vdd    0      vx     x      o      ib2    opamp
xhdc   vdd    0      vx     s2     s3     paz1   paz2   pazn   ps     x      o      hdc_core
xitov  vdd    0      vx     vcm    s3     vout   ib3    ib6    itov

* estimated wire loads
cw1    s2     0      30f
cw2    s3     0      30f

* VOUT loaded by the ADC's 2 pF, VCM by the largest load of its range
cload  vout   0      2p
cvcm   vcm    0      2p

* ================================================================
* frozen sample phase
* ================================================================

* switch controls: PS, PAZN, PVAZN closed, PAZ1, PAZ2, PVAZ open
vps    pss    0      {vdd}
vpazn  pazns  0      {vdd}
vpvazn pvazns 0      {vdd}
vpaz1  paz1s  0      0
vpaz2  paz2s  0      0
vpvaz  pvazs  0      0

* enables from the gain code
ven1   en1s   0      {vdd*(1-floor(gcode/3))}
ven2   en2s   0      {vdd*(1-floor(gcode/2))}
ven3   en3s   0      {vdd*(1-min(gcode,1))}

* X1 and X touch only CAZ and gates while their auto-zero switches are
* open. Each gets a noiseless DC path to its op-amp's output, as in
* auto-zero, through a node held at AC ground by 1 uF (corner 0.3 mHz).
* A plain resistor to the output would turn the op-amp into a follower
* below 80 Hz and lift the input noise there.
rh1a   x1     h1     1g     noisy=0
rh1b   h1     v1     1g     noisy=0
ch1    h1     0      1u
rh2a   x      h2     1g     noisy=0
rh2b   h2     o      1g     noisy=0
ch2    h2     0      1u

* ================================================================
* input and analysis
* ================================================================

* Input referred to VCM through 1 kohm; the source resistor is kept
* silent so the figure is the stage's own.
vsig   vsrc   vcm    dc 0 ac 1
rs     vsrc   vin    1k     noisy=0

.control
set num_threads=1
op
let vout_mv = (v(vout) - v(vcm))*1e3
echo "op_vout_mv = $&vout_mv"

* A summary interval longer than the sweep keeps the log short and
* still stores each device's integrated share in noise2.
noise v(vout) vsig dec 20 10 100k 1000
setplot noise2
let vn_in_uv = inoise_total*1e6
let vn_out_uv = onoise_total*1e6
echo "vn_in_uv = $&vn_in_uv"
echo "vn_out_uv = $&vn_out_uv"

* Rin share, nine segments, body and heads
let rin1 = inoise_total_r.xvtoi.xr1.rbody^2 + inoise_total_r.xvtoi.xr1.rhead^2
let rin2 = inoise_total_r.xvtoi.xr2.rbody^2 + inoise_total_r.xvtoi.xr2.rhead^2
let rin3 = inoise_total_r.xvtoi.xr3.rbody^2 + inoise_total_r.xvtoi.xr3.rhead^2
let rin4 = inoise_total_r.xvtoi.xr4.rbody^2 + inoise_total_r.xvtoi.xr4.rhead^2
let rin5 = inoise_total_r.xvtoi.xr5.rbody^2 + inoise_total_r.xvtoi.xr5.rhead^2
let rin6 = inoise_total_r.xvtoi.xr6.rbody^2 + inoise_total_r.xvtoi.xr6.rhead^2
let rin7 = inoise_total_r.xvtoi.xr7.rbody^2 + inoise_total_r.xvtoi.xr7.rhead^2
let rin8 = inoise_total_r.xvtoi.xr8.rbody^2 + inoise_total_r.xvtoi.xr8.rhead^2
let rin9 = inoise_total_r.xvtoi.xr9.rbody^2 + inoise_total_r.xvtoi.xr9.rhead^2
let vn_rin_uv = sqrt(rin1 + rin2 + rin3 + rin4 + rin5 + rin6 + rin7 + rin8 + rin9)*1e6
echo "vn_rin_uv = $&vn_rin_uv"
.endc
.end
