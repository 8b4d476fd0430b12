* supply: whole chain, clock running, zero input, mean current over 10 us
.include $ROOT/benches/chain.inc

* 0 dB, input at VCM
vg1    g1     0      0
vg0    g0     0      0
vsig   vsrc   vcm    0
rs     vsrc   vin    1k

.control
set num_threads=1
save vdd#branch v(vcm) v(vdd)
tran 2n 20u
* the VDD source also feeds the 10 uA IBIAS source
meas tran idd_avg avg vdd#branch from=10u to=20u
meas tran vcm_avg avg v(vcm) from=10u to=20u
meas tran vdd_avg avg v(vdd) from=10u to=20u
let idd_ua = -idd_avg*1e6
let vcm_err_mv = (vcm_avg - vdd_avg/2)*1e3
echo "idd_ua = $&idd_ua"
echo "vcm_err_mv = $&vcm_err_mv"
.endc
.end
