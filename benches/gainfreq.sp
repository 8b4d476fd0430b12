* gainfreq: whole chain, tone of parameter frequency, held samples

* make gainfreq records each run; scripts/plot_gainfreq.py draws the
* points from that record (make gainfreq-plot).
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* Input at VCM until 18 us, so the held samples before it give the
* offset, then a tone from phase zero at 200 mV peak out. Knowing the
* offset lets 24 samples fit a tone far slower than the window.
vsig   vsrc   vcm    sin(0 {0.2/2**gcode} {ftone} 18u)
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 45u 13u
set wr_singlescale
set wr_vecnames
wrdata gainfreq.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
