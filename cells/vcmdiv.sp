* ------------------------------------------------------------------
* vcmdiv.sp   buffered mid-supply reference VCM
* ------------------------------------------------------------------
* The input pair needs a common mode near 0.35 V at 1.4 V, cold, so the
* amplifier compares VCM/2 with VDD/4 instead of following VDD/2.
.subckt vcmdiv VDD VSS IB VCM
xamp  VDD  VSS  REF  FB   VCM  IB   opamp
xcore VDD  VSS  VCM  REF  FB   vcmdiv_core
.ends vcmdiv

* dividers and capacitors; loop-gain benches close the loop through a probe
.subckt vcmdiv_core VDD VSS VCM REF FB

* reference divider to VDD/4
xr1   VDD  rt1  VSS sky130_fd_pr__res_high_po w=1 l=100
xr2   rt1  rt2  VSS sky130_fd_pr__res_high_po w=1 l=100
xr3   rt2  rt3  VSS sky130_fd_pr__res_high_po w=1 l=100
xr4   rt3  rt4  VSS sky130_fd_pr__res_high_po w=1 l=100
xr5   rt4  rt5  VSS sky130_fd_pr__res_high_po w=1 l=100
xr6   rt5  rt6  VSS sky130_fd_pr__res_high_po w=1 l=100
xr7   rt6  rt7  VSS sky130_fd_pr__res_high_po w=1 l=100
xr8   rt7  rt8  VSS sky130_fd_pr__res_high_po w=1 l=100
xr9   rt8  REF  VSS sky130_fd_pr__res_high_po w=1 l=100
xr10  REF  rb1  VSS sky130_fd_pr__res_high_po w=1 l=100
xr11  rb1  rb2  VSS sky130_fd_pr__res_high_po w=1 l=100
xr12  rb2  VSS  VSS sky130_fd_pr__res_high_po w=1 l=100

* split 1:3 so REF follows VDD/4 during a supply ramp
xct  VDD  REF  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcb1 REF  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcb2 REF  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xcb3 REF  VSS  sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* feedback divider VCM/2, compensated for the amplifier's input
xf1  VCM  fa1  VSS sky130_fd_pr__res_high_po w=1 l=100
xf2  fa1  fa2  VSS sky130_fd_pr__res_high_po w=1 l=100
xf3  fa2  fa3  VSS sky130_fd_pr__res_high_po w=1 l=100
xf4  fa3  FB   VSS sky130_fd_pr__res_high_po w=1 l=100
xf5  FB   fb1  VSS sky130_fd_pr__res_high_po w=1 l=100
xf6  fb1  fb2  VSS sky130_fd_pr__res_high_po w=1 l=100
xf7  fb2  fb3  VSS sky130_fd_pr__res_high_po w=1 l=100
xf8  fb3  VSS  VSS sky130_fd_pr__res_high_po w=1 l=100
xcf1 VCM  FB   sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcf2 FB   VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output decoupling, 0.8 pF
xco  VCM  VSS  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* estimated wire loads, the buffer output's among them
cw1  VCM  VSS  60f
cw2  REF  VSS  10f
.ends vcmdiv_core
