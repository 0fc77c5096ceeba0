* no capacitor between IN and OUT2
.subckt missing_pair IN OUT1 OUT2 VSS
Cw0 IN OUT1 9.2e-15
Cw1 OUT1 OUT2 4.4e-15
Cw2 OUT2 VSS 3.1e-15
.ends missing_pair
