* thd: whole chain, 400 mVpp out, 128 coherent held samples
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* 15.625 kHz is 2 cycles in 128 samples at 1 MS/s; 200 mV peak out.
* make thd-freq sets ftone to other whole numbers of cycles.
.param ftone = 15.625k
vsig   vsrc   vcm    sin(0 {0.2/2**gcode} {ftone} 2u)
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 147.4u
set wr_singlescale
set wr_vecnames
wrdata thd.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
