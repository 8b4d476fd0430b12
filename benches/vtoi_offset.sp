* vtoi_offset: v-to-i converter and its DC sink, output current at 18 dB
* ------------------------------------------------------------------
* vtoi_offset.sp   converter offset from its output current
* ------------------------------------------------------------------
* The converter sits in a copy of the stage, so A1 is auto-zeroed by the
* sequencer as in operation and S2 is held at VX by the hdc input it
* drives. vmeas between the converter output and S2 reads the output
* current. The source at VCM steps by 2 mV at 22 us, after A1 has
* recovered from its railed start-up state in every sample, and the two
* current levels give the converter's transconductance and its offset.
.include $ROOT/cells/vtoi.sp
.include $ROOT/cells/hdc.sp
.include $ROOT/cells/itov.sp
.include $ROOT/cells/vcmdiv.sp

* ================================================================
* bench conditions
* ================================================================

* supply and bias: 10 uA into IBIAS from a 10 Mohm source
vdd    vdd    0      {vdd}
iibias vdd    ibias  10u
ribias vdd    ibias  10meg

* clock 8 MHz through 50 ohm, 2 ns edges; reset released at 2 us
vclk   clks   0      pulse(0 {vdd} 0 2n 2n 60.5n 125n)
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

* 18 dB
vg1    g1     0      {vdd}
vg0    g0     0      {vdd}

* source at VCM through 1 kohm, 2 mV higher from 22 us
vsig   vsrc   vcm    pwl(0 0 22u 0 22.01u 2m)
rs     vsrc   vin    1k

* VOUT loaded by the ADC's 2 pF and VCM by the largest load of its
* stated range
cload  vout   0      2p
cvcm   vcm    0      2p

* ================================================================
* stage, as in baseband.sp with the current meter at S2
* ================================================================

* references and bias
xvx    vdd 0 vx vxdiv
xbias  vdd 0 ibias ib1 ib2 ib3 ib4 ib5 ib6 biasmir
xvcm   vdd 0 ib4 vcm vcmdiv

* phase and enable drivers
xd1    vdd 0 paz1  paz1_g  phdrv
xd2    vdd 0 paz2  paz2_g  phdrv
xd3    vdd 0 pazn  pazn_g  phdrv
xd4    vdd 0 ps    ps_g    phdrv
xd5    vdd 0 pvaz  pvaz_g  phdrv
xd6    vdd 0 pvazn pvazn_g phdrv
xd7    vdd 0 en1   en1_g   phdrv
xd8    vdd 0 en2   en2_g   phdrv
xd9    vdd 0 en3   en3_g   phdrv

* signal path
xvtoi  vdd 0 vx vcm vin iout ib1 ib5 en1_g en2_g en3_g pvaz_g pvazn_g vtoi
vmeas  iout   s2     0
xhdc   vdd 0 vx s2 s3 ib2 paz1_g paz2_g pazn_g ps_g hdc
xitov  vdd 0 vx vcm s3 vout ib3 ib6 itov

* estimated wire loads
cw1    s2     0      30f
cw2    s3     0      30f

.control
set num_threads=1
save v(vsrc) v(vcm) v(ps) i(vmeas)
tran 2n 30u
set wr_singlescale
set wr_vecnames
wrdata vtoi_offset.dat v(vsrc) v(vcm) v(ps) i(vmeas)
.endc
.end
