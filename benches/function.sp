* function: whole chain with its sequencer, 4 kHz tone, held samples
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* tone referred to VCM through 1 kohm, 300 mVpp out at every gain
vsig   vsrc   vcm    sin(0 {0.15/2**gcode} 4k 2u)
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 23.4u
set wr_singlescale
set wr_vecnames
wrdata function.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
