* the value of Cw1 is cut short
.subckt garbled IN OUT1 OUT2 VSS
Cw0 IN OUT1 9.2e-15
Cw1 IN OUT2 9.1x5e-15
.ends garbled
