* tiny_cell, extracted by Magic
.subckt tiny_cell A OUT VSS
X0 MID A A VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=1
X1 OUT A MID VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=1
X2 MID A OUT VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=1
X3 MID A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.56 pd=4.56 as=0.56 ps=4.56 w=2 l=1
Cw0 A OUT 1.5e-15
Cw1 MID VSS 0.8f
.ends
