* loopgain: every feedback loop in place, three phase states
* ------------------------------------------------------------------
* loopgain.sp   feedback loop gains in place, each phase state
* ------------------------------------------------------------------
.include $ROOT/cells/vtoi.sp
.include $ROOT/cells/hdc.sp
.include $ROOT/cells/itov.sp
.include $ROOT/cells/vcmdiv.sp

* ================================================================
* bench conditions
* ================================================================

* supply and bias: 10 uA into IBIAS from a 10 Mohm source
vdd    vdd    0      {vdd}
iibias vdd    ibias  10u
ribias vdd    ibias  10meg

* input at VCM through 1 kohm, VOUT loaded by the ADC's 2 pF, VCM by
* the largest load of its stated range (2 pF) in the vcm_max probe only
rs     core4  vin    1k
cload  core3  0      2p
cvcm   core4  0      1f

* phase levels of the sample state, altered per state below
vpaz1  paz1s  0      0
vpaz2  paz2s  0      0
vpazn  pazns  0      {vdd}
vps    pss    0      {vdd}
vpvaz  pvazs  0      0
vpvazn pvazns 0      {vdd}

* enables from the gain code
ven1   en1s   0      {vdd*(gcode<=2)}
ven2   en2s   0      {vdd*(gcode<=1)}
ven3   en3s   0      {vdd*(gcode==0)}

* ================================================================
* stage, one probe at each op-amp output
* ================================================================

* references and bias
xvx    vdd 0 vx vxdiv
xbias  vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 biasmir

* phase and enable drivers
xd1    vdd 0 paz1s  paz1  phdrv
xd2    vdd 0 paz2s  paz2  phdrv
xd3    vdd 0 pazns  pazn  phdrv
xd4    vdd 0 pss    ps    phdrv
xd5    vdd 0 pvazs  pvaz  phdrv
xd6    vdd 0 pvazns pvazn phdrv
xd7    vdd 0 en1s   en1   phdrv
xd8    vdd 0 en2s   en2   phdrv
xd9    vdd 0 en3s   en3   phdrv

* Each probe sits between an op-amp output (ampK) and its core (coreK):
* vzK carries the voltage injection and izK the current injection.

* A1 and vtoi, core1 is V1
xa1    vdd 0 vx x1 amp1 ib1 opamp
vz1    core1  amp1   dc 0 ac 0
iz1    0      core1  dc 0 ac 0
xcore1 vdd 0 vx core4 vin s2 ib5 en1 en2 en3 pvaz pvazn x1 core1 amp5 core5 vtoi_core

* A2 and hdc, core2 is O
xa2    vdd 0 vx x2 amp2 ib2 opamp
vz2    core2  amp2   dc 0 ac 0
iz2    0      core2  dc 0 ac 0
xcore2 vdd 0 vx s2 s3 paz1 paz2 pazn ps x2 core2 hdc_core

* A3 and itov, core3 is VOUT
xa3    vdd 0 vx s3 amp3 ib3 opamp
vz3    core3  amp3   dc 0 ac 0
iz3    0      core3  dc 0 ac 0
xcore3 vdd 0 vx core4 s3 core3 ib6 amp6 core6 itov_core

* VCM buffer, core4 is VCM
xa4    vdd 0 ref4 fb4 amp4 ib4 opamp
vz4    core4  amp4   dc 0 ac 0
iz4    0      core4  dc 0 ac 0
xcore4 vdd 0 core4 ref4 fb4 vcmdiv_core

* DC sink loops of vtoi (5) and itov (6), core is the sink gate
vz5    core5  amp5   dc 0 ac 0
iz5    0      core5  dc 0 ac 0
vz6    core6  amp6   dc 0 ac 0
iz6    0      core6  dc 0 ac 0

* estimated wire loads
cw1    s2     0      30f
cw2    s3     0      30f

* ================================================================
* held nodes
* ================================================================

* A held node touches only capacitors, gates and off switches, so .op
* and .ac would place it at gmin's whim and rail its op-amp. Each gets
* 1 Gohm, noiseless, whose pole lies below the sweep.

* A1 input outside auto-zero, to V1 as auto-zero leaves it
rhold_x1 x1          core1  1g noisy=0
* A2 input in sample and hold, to O as auto-zero leaves it
rhold_x2 x2          core2  1g noisy=0
* hdc's N in hold and auto-zero, to VX as sampling leaves it. N is
* internal to hdc_core and is reached by its flattened name.
rhold_n  xcore2.n    vx     1g noisy=0

* supply level for the control section
.csparam level={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vx) v(amp1) v(amp2) v(amp3) v(amp4) v(amp5) v(amp6) v(core1) v(core2) v(core3) v(core4) v(core5) v(core6) i(vz1) i(vz2) i(vz3) i(vz4) i(vz5) i(vz6)

* phase levels in the sample, hold and auto-zero states
set paz1_states  = ( 0 0 1 )
set paz2_states  = ( 0 0 1 )
set pazn_states  = ( 1 1 0 )
set ps_states    = ( 1 0 0 )
set pvaz_states  = ( 0 1 0 )
set pvazn_states = ( 1 0 1 )

* probes: figure name, loop, state and VCM load of each
set names  = ( a1_normal a2_sample a3 vcm_min vcm_max sink_in sink_out a1_az a2_hold a3_hold a2_az a3_az )
set opamps = ( 1         2         3  4       4       5       6        1     2       3       2     3     )
set states = ( 1         1         1  1       1       1       1        2     2       2       3     3     )
set loads  = ( 1f        1f        1f 1f      2p      1f      1f       1f    1f      1f      1f    1f    )

let state = 0
let probe = 1
while probe <= 12
  set name  = $names[$&probe]
  set opamp = $opamps[$&probe]

  * new state: phase levels and operating point
  if state <> $states[$&probe]
    let state = $states[$&probe]
    let drive = level*$paz1_states[$&state]
    alter vpaz1 dc = $&drive
    let drive = level*$paz2_states[$&state]
    alter vpaz2 dc = $&drive
    let drive = level*$pazn_states[$&state]
    alter vpazn dc = $&drive
    let drive = level*$ps_states[$&state]
    alter vps dc = $&drive
    let drive = level*$pvaz_states[$&state]
    alter vpvaz dc = $&drive
    let drive = level*$pvazn_states[$&state]
    alter vpvazn dc = $&drive
    op
    set opplot = $curplot
    if state = 1
      let vx_v = v(vx)
      print vx_v
    end
  end
  let {$name}_out_v = {$opplot}.amp{$opamp}
  print {$name}_out_v
  alter cvcm c = $loads[$&probe]

  * voltage injection
  alter vz$opamp acmag = 1
  ac dec 40 1k 1g
  let tv = -v(amp{$opamp})/v(core{$opamp})
  set tvplot = $curplot
  alter vz$opamp acmag = 0

  * current injection
  alter iz$opamp acmag = 1
  ac dec 40 1k 1g
  let ivz = i(vz{$opamp})
  let ti = ivz/(1 - ivz)
  alter iz$opamp acmag = 0

  * loop gain, positive real at low frequency
  let tv = {$tvplot}.tv
  let {$name} = (tv*ti - 1)/(tv + ti + 2)
  wrdata {$name}.dat {$name}

  let probe = probe + 1
end
.endc
.end
