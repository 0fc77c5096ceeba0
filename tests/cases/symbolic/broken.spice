* cells that cannot be flattened
.subckt tiny_unit D G S B
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1
.ends

* a unit placed with three nets for four ports
.subckt short_ports A OUT VSS
XM1_1 A A VSS tiny_unit
.ends

* a subcircuit that the netlist does not define
.subckt unknown A OUT VSS
XM1_1 A A VSS VSS missing_unit
.ends
