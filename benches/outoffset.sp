* outoffset: output offset at each gain code, VIN at VCM through 1 kohm
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

vsig   vsrc   vcm    0
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 24u
set wr_singlescale
set wr_vecnames
wrdata outoffset.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
