* gainstep: whole chain, DC input, gain pins changed at awkward times
.include $ROOT/benches/chain.inc

* Periods start 375 ns after each whole microsecond, because reset is
* released at 2 us. Code 0, then 3 inside a sample window (12.7 us), 1
* just before a period edge (20.36 us), 2 just before the enable edge at
* 500 ns (27.86 us) and 0 just after it (34.89 us). Every code holds for
* seven conversions, so that five or more follow the two that VALID
* leaves out after a change.
.param edge = 2n
vg1    g1     0      pwl(0 0  12.7u 0  {12.7u+edge} {vdd}  20.36u {vdd}  {20.36u+edge} 0
+                            27.86u 0  {27.86u+edge} {vdd}  34.89u {vdd}  {34.89u+edge} 0)
vg0    g0     0      pwl(0 0  12.7u 0  {12.7u+edge} {vdd}  27.86u {vdd}  {27.86u+edge} 0)

* +25 mV referred to VCM through 1 kohm: -200 mV at VOUT at 18 dB
vsig   vsrc   vcm    0.025
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout) v(ps) v(valid)
tran 2n 42u
set wr_singlescale
set wr_vecnames
wrdata gainstep.dat v(vin) v(vcm) v(vout) v(ps) v(valid)
.endc
.end
