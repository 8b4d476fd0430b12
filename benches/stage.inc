* ------------------------------------------------------------------
* stage.inc   whole stage with its sequencer, no supply source
* ------------------------------------------------------------------
* The including deck sets the supply source on node vdd, the gain pins
* g1, g0, the input source and the analysis. Parent cells come in here;
* leaf cells from sign-off.
.include $ROOT/cells/vtoi.sp
.include $ROOT/cells/hdc.sp
.include $ROOT/cells/itov.sp
.include $ROOT/cells/vcmdiv.sp
.include $ROOT/cells/baseband.sp

* bias: 10 uA into IBIAS from a 10 Mohm source
iibias vdd    ibias  10u
ribias vdd    ibias  10meg

* clock 8 MHz through 50 ohm, 2 ns edges; reset released at 2 us. A
* bench may stop it at clock_stop, held at clock_hold.
.param clock_stop = 1
.param clock_hold = 0
vclk   clkrun 0      pulse(0 {vdd} 0 2n 2n 60.5n 125n)
bclk   clks   0      v = time < clock_stop ? v(clkrun) : clock_hold
rclk   clks   clk    50
vrst   rsts   0      pwl(0 0 2u 0 2.002u {vdd})
rrst   rsts   rst    50

* sequencer through d_cosim, bridged at VDD/2
aadc   [clk rst g1 g0] [clk_d rst_d g1_d g0_d] bridge_in
aseq   [clk_d rst_d g1_d g0_d] [paz1_d paz2_d pazn_d ps_d pvaz_d pvazn_d en3_d en2_d en1_d valid_d] sequencer
adac   [paz1_d paz2_d pazn_d ps_d pvaz_d pvazn_d en3_d en2_d en1_d valid_d] [paz1 paz2 pazn ps pvaz pvazn en3 en2 en1 valid] bridge_out
.model bridge_in  adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model sequencer  d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"])

* the stage, VOUT loaded by the ADC's 2 pF and VCM by the largest load
* of its stated range
xdut   vdd 0 vin vout vcm ibias paz1 paz2 pazn ps pvaz pvazn en1 en2 en3 baseband
cload  vout   0      2p
cvcm   vcm    0      2p
