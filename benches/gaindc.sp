* gaindc: gain of each code from two DC inputs, for mismatch runs
.include $ROOT/benches/chain.inc

* Codes 0 to 3 for 10 us each, the input at +half scale for the first
* 5 us and -half scale for the next. Pins and input change 625 ns into
* a period; each level is read at the VALID fall 4 us later.
.param edge = 2n
vg1    g1     0      pwl(0 0  25u 0  {25u+edge} {vdd})
vg0    g0     0      pwl(0 0  15u 0  {15u+edge} {vdd}  25u {vdd}  {25u+edge} 0  35u 0  {35u+edge} {vdd})
vsig   vsrc   vcm    pwl(0 0.05     10u 0.05     {10u+edge} -0.05
+                            15u -0.05    {15u+edge} 0.025    20u 0.025    {20u+edge} -0.025
+                            25u -0.025   {25u+edge} 0.0125   30u 0.0125   {30u+edge} -0.0125
+                            35u -0.0125  {35u+edge} 0.00625  40u 0.00625  {40u+edge} -0.00625)
rs     vsrc   vin    1k

.control
set num_threads=1
save v(vin) v(vcm) v(vout)
tran 2n 44.3u
let code = 0
while code < 4
  let plus_at = 9.25u + code*10u
  let minus_at = plus_at + 5u
  let in_plus_at = plus_at - 0.05u
  let in_minus_at = minus_at - 0.05u
  meas tran out_plus  find v(vout) at=$&plus_at
  meas tran out_minus find v(vout) at=$&minus_at
  meas tran in_plus   find v(vin)  at=$&in_plus_at
  meas tran in_minus  find v(vin)  at=$&in_minus_at
  let gain_err_db = 20*log10(-(out_plus - out_minus)/(in_plus - in_minus)/2^code)
  echo "gain_err_db_$&code = $&gain_err_db"
  let code = code + 1
end
.endc
.end
