* overload: 18 dB, a burst at three times full scale, then half scale
.include $ROOT/benches/chain.inc

* 18 dB
vg1    g1     0      {vdd}
vg0    g0     0      {vdd}

* Half scale is +12.5 mV referred to VCM (-100 mV at VOUT). The burst
* of +75 mV runs from 10.4 to 14.4 us, four conversions, and drives A3
* against its rail.
vsig   vsrc   vcm    pwl(0 0.0125  10.4u 0.0125  10.402u 0.075  14.4u 0.075  14.402u 0.0125)
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 24u
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
