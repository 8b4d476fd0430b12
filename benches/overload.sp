* overload: a burst at three times full scale, then half scale
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* Full scale at the input is 200 mV / 2^gcode. Half scale (-100 mV at
* VOUT) holds before and after a burst at three times full scale from
* 10.4 to 14.4 us, four sample windows, which drives A1 and A3 against
* their rails. Seventeen conversions follow the burst, so the settled
* value is read well after the output has recovered.
.param full = {0.2/2**gcode}
vsig   vsrc   vcm    pwl(0 {full/2}  10.4u {full/2}  10.402u {3*full}  14.4u {3*full}  14.402u {full/2})
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 32u
set wr_singlescale
set wr_vecnames
wrdata overload.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
