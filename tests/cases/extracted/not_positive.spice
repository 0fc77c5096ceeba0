* a capacitor of no value
.subckt not_positive IN OUT1 OUT2 VSS
Cw0 IN OUT1 9.2e-15
Cw1 IN OUT2 0
.ends not_positive
