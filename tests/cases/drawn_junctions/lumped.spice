* lumped, written in the form of Magic's netlists
.subckt lumped PB X1 IBIAS VDD VSS
X0 PB VSS PB VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=5.04 ps=38.8 w=2 l=1
X1 PB VSS PB VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0 ps=0 w=2 l=1
X2 PB IBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.8 pd=20.56 as=2.8 ps=20.56 w=10 l=10
X3 PB PB VDD VDD sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=10
X4 X1 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.8 pd=20.56 as=2.8 ps=20.56 w=10 l=10
X5 X1 X1 VDD VDD sky130_fd_pr__pfet_01v8 ad=1.4 pd=10.56 as=1.4 ps=10.56 w=5 l=10
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=6.72 ps=0.05024k w=2 l=1
Cw0 PB VSS 3.24738e-14
Cw1 X1 VSS 1.2e-15
.ends lumped
