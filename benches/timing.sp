* timing: whole chain over two periods, switch gates, VALID and VOUT

* scripts/plot_timing.py draws doc/img/timing.png from timing.dat
* (make timing-plot).
.include $ROOT/benches/chain.inc

* gain pins from the gain code
vg1    g1     0      {vdd*floor(gcode/2)}
vg0    g0     0      {vdd*(gcode-2*floor(gcode/2))}

* 62.5 kHz referred to VCM through 1 kohm, 200 mV peak out, so VOUT
* moves by tens of millivolts from one conversion to the next
vsig   vsrc   vcm    sin(0 {0.2/2**gcode} 62.5k 2u)
rs     vsrc   vin    1k

* supply level for the control section
.csparam half = {vdd/2}

.control
set num_threads=1
save v(clk) v(valid) v(vout) v(vcm) v(xdut.paz1_g) v(xdut.paz2_g) v(xdut.pazn_g) v(xdut.ps_g)
+    v(xdut.pvaz_g) v(xdut.pvazn_g)
tran 2n 20.6u 18u
set wr_singlescale
set wr_vecnames
wrdata timing.dat v(clk) v(valid) v(vout) v(vcm) v(xdut.paz1_g) v(xdut.paz2_g) v(xdut.pazn_g)
+    v(xdut.ps_g) v(xdut.pvaz_g) v(xdut.pvazn_g)

* first conversion in the record
meas tran valid_fall when v(valid)=$&half fall=1
let valid_fall_us = valid_fall*1e6
echo "valid_fall_us = $&valid_fall_us"
.endc
.end
