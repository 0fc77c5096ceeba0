* tiny cell of unit subcircuits, laid out as geode writes a netlist
* nmos unit W=2 L=1 fingers=1
.subckt tiny_unit D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56
.ends

* pair of devices on one gate and one source
.subckt tiny_pair D1 D2 G S VSS
XM1_1 D1 G S VSS tiny_unit
XM2_1 D2 G S VSS tiny_unit
XM2_2 D2 G S VSS tiny_unit
.ends

* the cell: the pair and a cascode on its source
.subckt tiny_cell A OUT VSS
Xloop A OUT A MID VSS
+ tiny_pair
XMC1_1 MID A VSS VSS tiny_unit
.ends
