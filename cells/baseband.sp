* ------------------------------------------------------------------
* baseband.sp   switched-MOSFET programmable-gain baseband stage
* ------------------------------------------------------------------
.subckt baseband VDD VSS VIN VOUT VCM IBIAS PAZ1 PAZ2 PAZN PS PVAZ PVAZN EN1 EN2 EN3

* references and bias
xvx   VDD VSS VX vxdiv
xbias VDD VSS IBIAS ib1 ib2 ib3 ib4 ib5 ib6 biasmir
xvcm  VDD VSS ib4 VCM vcmdiv

* phase and enable drivers
xd1   VDD VSS PAZ1  paz1_g  phdrv
xd2   VDD VSS PAZ2  paz2_g  phdrv
xd3   VDD VSS PAZN  pazn_g  phdrv
xd4   VDD VSS PS    ps_g    phdrv
xd5   VDD VSS PVAZ  pvaz_g  phdrv
xd6   VDD VSS PVAZN pvazn_g phdrv
xd7   VDD VSS EN1   en1_g   phdrv
xd8   VDD VSS EN2   en2_g   phdrv
xd9   VDD VSS EN3   en3_g   phdrv

* signal path: S2 and S3 are the summing nodes of hdc and itov
xvtoi VDD VSS VX VCM VIN s2 ib1 ib5 en1_g en2_g en3_g pvaz_g pvazn_g vtoi
xhdc  VDD VSS VX s2 s3 ib2 paz1_g paz2_g pazn_g ps_g hdc
xitov VDD VSS VX VCM s3 VOUT ib3 ib6 itov

* estimated wire loads
cw1   s2  VSS 30f
cw2   s3  VSS 30f
.ends baseband
