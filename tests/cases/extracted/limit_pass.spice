* IN to OUT1 9.8 % above IN to OUT2
.subckt limit_pass IN OUT1 OUT2 VSS
X0 OUT1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4
X1 OUT2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4
Cw0 IN OUT1 10.98f
Cw1 IN OUT2 10f
Cw2 IN VSS 50f
.ends limit_pass
