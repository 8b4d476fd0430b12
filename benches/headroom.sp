* headroom: stage in its sample window at full scale, drain room and swing
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* full scale of the sign given by the run, referred to VCM through 1 kohm
vsig   vsrc   vcm    {sign*0.2/2**gcode}
rs     vsrc   vin    1k

* The run ends at 15.8 us, inside the sample window of that period, with
* SW, SWn and A1's normal path closed: every pair and switch is read
* there. Swings are the extremes over the settled periods.
.control
set num_threads=1
save v(vdd) v(vout) v(vcm) v(xdut.vx) v(xdut.s2) v(xdut.xvtoi.v1) v(xdut.xhdc.o)
+ v(xdut.xvtoi.xa1.tail) v(xdut.xvtoi.xa1.d1) v(xdut.xvtoi.xa1.d2)
+ v(xdut.xhdc.xa2.tail) v(xdut.xhdc.xa2.d1) v(xdut.xhdc.xa2.d2)
+ v(xdut.xitov.xa3.tail) v(xdut.xitov.xa3.d1) v(xdut.xitov.xa3.d2)
+ v(xdut.xvcm.xamp.tail) v(xdut.xvcm.xamp.d1) v(xdut.xvcm.xamp.d2)
+ v(xdut.xvtoi.xcore.xdc.tail) v(xdut.xvtoi.xcore.xdc.fa) v(xdut.xvtoi.xcore.xdc.fx) v(xdut.xvtoi.xcore.xdc.rep)
+ v(xdut.xitov.xcore.xdc.tail) v(xdut.xitov.xcore.xdc.fa) v(xdut.xitov.xcore.xdc.fx) v(xdut.xitov.xcore.xdc.rep)
+ @m.xdut.xhdc.xcore.xsw.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xhdc.xcore.xswn.msky130_fd_pr__nfet_01v8[vth]
+ @m.xdut.xvtoi.xcore.xsn.msky130_fd_pr__nfet_01v8[vth]
tran 2n 15.8u
let last = length(time) - 1
let vdd_v = v(vdd)[last]
let vx_v = v(xdut.vx)[last]
echo "vx_v = $&vx_v"

* pair and load drain room of each op-amp
set amps  = ( xvtoi.xa1 xhdc.xa2 xitov.xa3 xvcm.xamp )
set names = ( a1 a2 a3 vcm )
let index = 1
while index <= 4
  set amp = $amps[$&index]
  set name = $names[$&index]
  let tail = v(xdut.{$amp}.tail)[last]
  let d1 = v(xdut.{$amp}.d1)[last]
  let d2 = v(xdut.{$amp}.d2)[last]
  let tail_room = vdd_v - tail
  let pair_room = tail - (d1 + d2 + abs(d1 - d2))/2
  let load_room = (d1 + d2 - abs(d1 - d2))/2
  echo "{$name}_tail_room_v = $&tail_room"
  echo "{$name}_pair_room_v = $&pair_room"
  echo "{$name}_load_room_v = $&load_room"
  let index = index + 1
end

* DC sink amplifiers: pair over its fold, fold sinks, replica against VX
set sinks = ( xvtoi.xcore.xdc xitov.xcore.xdc )
set names = ( sink_in sink_out )
let index = 1
while index <= 2
  set sink = $sinks[$&index]
  set name = $names[$&index]
  let tail = v(xdut.{$sink}.tail)[last]
  let fa = v(xdut.{$sink}.fa)[last]
  let fx = v(xdut.{$sink}.fx)[last]
  let pair_room = tail - (fa + fx + abs(fa - fx))/2
  let fold_room = (fa + fx - abs(fa - fx))/2
  let replica_mv = (v(xdut.{$sink}.rep)[last] - vx_v)*1e3
  echo "{$name}_pair_room_v = $&pair_room"
  echo "{$name}_fold_room_v = $&fold_room"
  echo "{$name}_replica_mv = $&replica_mv"
  let index = index + 1
end

* switch overdrive, gate at VDD and source at the node's voltage
let ov_sw  = vdd_v - v(xdut.s2)[last] - @m.xdut.xhdc.xcore.xsw.msky130_fd_pr__nfet_01v8[vth][last]
let ov_swn = vdd_v - vx_v - @m.xdut.xhdc.xcore.xswn.msky130_fd_pr__nfet_01v8[vth][last]
let ov_sn  = vdd_v - vx_v - @m.xdut.xvtoi.xcore.xsn.msky130_fd_pr__nfet_01v8[vth][last]
let vth_sw = @m.xdut.xhdc.xcore.xsw.msky130_fd_pr__nfet_01v8[vth][last]
echo "vth_sw_v = $&vth_sw"
echo "switch_overdrive_sw_v = $&ov_sw"
echo "switch_overdrive_swn_v = $&ov_swn"
echo "switch_overdrive_sn_v = $&ov_sn"

* extremes after start-up
meas tran v_min  min v(xdut.xhdc.o)   from=6u to=15.8u
meas tran v1_min min v(xdut.xvtoi.v1) from=6u to=15.8u
meas tran vout_min min v(vout)        from=6u to=15.8u
meas tran vout_max max v(vout)        from=6u to=15.8u
.endc
.end
