* psrr: whole chain, input at VCM, 10 mV tone on VDD, held samples
.include $ROOT/benches/stage.inc

* supply with the tone in series
vdd    vdd    ripple {vdd}
vtone  ripple 0      sin(0 10m {ftone})

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* input at VCM through 1 kohm
vsig   vsrc   vcm    0
rs     vsrc   vin    1k

* The window holds the fewest whole tone periods that last 40 us or
* more (one at 10 kHz, four at 100 kHz) from 20 us, when the output has
* settled after reset.
.csparam stop = {21u + ceil(40u*ftone - 1m)/ftone}

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid) v(vdd)
tran 2n $&stop 18u
set wr_singlescale
set wr_vecnames
wrdata psrr.dat v(vin) v(vcm) v(vout) v(ps) v(valid) v(vdd)
.endc
.end
