* ------------------------------------------------------------------
* biasmir.sp   nMOS bias mirror, 10 uA in, 5 uA legs
* ------------------------------------------------------------------
.subckt biasmir VDD VSS IBIAS IB1 IB2 IB3 IB4 IB5 IB6

* input diode, two units
xd1  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2  IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* legs: A1, A2, A3, vcmdiv, dcsink of vtoi, dcsink of itov
xl1  IB1   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2  IB2   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3  IB3   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4  IB4   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5  IB5   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6  IB6   IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load of the gate line
cw1  IBIAS VSS 20f
.ends biasmir
