* NMOS Tau Cell translinear quad
* nmos unit W=1.5 L=1 fingers=2, written by geode from its description
.subckt quad_unit D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=1.5 L=1 nf=1 ad=0.21 as=0.42 pd=1.78 ps=3.56
XM1 D G S B sky130_fd_pr__nfet_01v8 W=1.5 L=1 nf=1 ad=0.21 as=0.42 pd=1.78 ps=3.56
.ends

.subckt quad A B R X OUT VDD VSS
XDUMMY_1 VSS VSS VSS VSS quad_unit
XM1_1 A A R VSS quad_unit
XM2_1 VDD A X VSS quad_unit
XM3_1 B B X VSS quad_unit
XM4_1 OUT B R VSS quad_unit
XDUMMY_2 VSS VSS VSS VSS quad_unit
XDUMMY_3 VSS VSS VSS VSS quad_unit
XM4_2 OUT B R VSS quad_unit
XM3_2 B B X VSS quad_unit
XM2_2 VDD A X VSS quad_unit
XM1_2 A A R VSS quad_unit
XDUMMY_4 VSS VSS VSS VSS quad_unit
.ends
