* offset: whole chain at 18 dB, VIN held at VCM through the source resistance
.include $ROOT/benches/chain.inc

* 18 dB
vg1    g1     0      {vdd}
vg0    g0     0      {vdd}

* source referred to VCM; rs is 1 kohm unless a run sets it
.param rs=1000
vsig   vsrc   vcm    0
rs     vsrc   vin    {rs}

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 20.4u
set wr_singlescale
set wr_vecnames
wrdata offset.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
