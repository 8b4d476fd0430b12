* ------------------------------------------------------------------
* itov.sp   i-to-v converter, A3 with Rf to VOUT
* ------------------------------------------------------------------
.subckt itov VDD VSS VX VCM IN OUT IBA IBS
xa3   VDD   VSS   VX    IN    OUT   IBA   opamp
xcore VDD   VSS   VX    VCM   IN    OUT   IBS   sg    sg    itov_core
.ends itov

* everything around A3, with the DC sink's loop opened at SAMP and SGATE;
* IN is the summing node S3
.subckt itov_core VDD VSS VX VCM IN OUT IBS SAMP SGATE

* Rf 50 kohm, nine segments equal to Rin and the replicas
xrf1  OUT   rf1   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf2  rf1   rf2   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf3  rf2   rf3   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf4  rf3   rf4   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf5  rf4   rf5   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf6  rf5   rf6   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf7  rf6   rf7   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf8  rf7   rf8   VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8
xrf9  rf8   IN    VSS  sky130_fd_pr__res_high_po  w=5.73 l=96.8

* Feedforward capacitor 0.65 pF. Its zero leads A3's crossover, which
* rises in A2's auto-zero, when SM2 takes the M2 units off S3. A larger
* Cf slows S3's recovery after the auto-zero, which the next sample
* carries.
xcf   OUT   IN    sky130_fd_pr__cap_mim_m3_1  w=18 l=18

* DC sink removes (VCM-VX)/Rf at S3, so VOUT rests at VCM. It is the
* core alone, without the source copy and its mirror, which would draw
* Idc from VDD for nothing.
xdc   VDD   VSS   VX    VCM   IBS   IN    SAMP  SGATE sink_gate sink_cascode dcsink_core

* The source copy's gate charge sets the sink loop's pole and zero, and
* without it the loop kept 54.9 degrees at tt against 71.8. Three 48/20
* channels with no drain voltage stand in for that charge and carry no
* current.
xgl1  VSS   sink_gate VSS VSS sky130_fd_pr__nfet_01v8  w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
xgl2  VSS   sink_gate VSS VSS sky130_fd_pr__nfet_01v8  w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58
xgl3  VSS   sink_gate VSS VSS sky130_fd_pr__nfet_01v8  w=48 l=20 ad=13.92 as=13.92 pd=96.58 ps=96.58

* estimated wire loads, the op-amp output's among them
cw1   IN    VSS   20f
cw2   OUT   VSS   30f
.ends itov_core
