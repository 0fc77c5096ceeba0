* a negative capacitor
.subckt negative IN OUT1 OUT2 VSS
Cw0 IN OUT1 9.2e-15
Cw1 IN OUT2 -9.2f
.ends negative
