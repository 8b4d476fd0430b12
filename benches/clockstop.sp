* clockstop: CLK stopped 800 ns into a period, VOUT held for 10 us
.include $ROOT/benches/chain.inc
.param clock_stop = 11.175u
.param clock_hold = {vdd}

* 0 dB, +100 mV referred to VCM through 1 kohm
vg1    g1     0      0
vg0    g0     0      0
vsig   vsrc   vcm    0.1
rs     vsrc   vin    1k

* The clock stops high inside VALID, in hold with SWn closed, so VOUT
* rests on the charge of Ch; its droop over 10 us is the figure.
.control
set num_threads=1
save v(vout) v(vcm) v(valid) v(clk)
tran 2n 21.3u
meas tran vout_stop avg v(vout) from=11.2u to=11.3u
meas tran vout_late avg v(vout) from=21.1u to=21.2u
meas tran vcm_stop  avg v(vcm)  from=11.2u to=11.3u
meas tran vcm_late  avg v(vcm)  from=21.1u to=21.2u
meas tran valid_late avg v(valid) from=21.1u to=21.2u
let droop_mv = ((vout_late - vcm_late) - (vout_stop - vcm_stop))*1e3
let vout_stop_mv = (vout_stop - vcm_stop)*1e3
echo "droop_mv = $&droop_mv"
echo "vout_stop_mv = $&vout_stop_mv"
echo "valid_late_v = $&valid_late"
.endc
.end
