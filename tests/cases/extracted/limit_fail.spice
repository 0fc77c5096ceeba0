* IN to OUT1 10.2 % above IN to OUT2
.subckt limit_fail IN OUT1 OUT2 VSS
X0 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4
X1 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4
Cw0 IN OUT1 1.102e-14
Cw1 IN OUT2 1e-14
Cw2 IN VSS 5e-14
.ends limit_fail
