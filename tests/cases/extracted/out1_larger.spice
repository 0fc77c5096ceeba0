* IN to OUT1 largest, IN to OUT3 smallest, OUT2 between
.subckt out1_larger IN OUT1 OUT2 OUT3 VSS
Cw0 IN OUT1 15f
Cw1 IN OUT2 12f
Cw2 IN OUT3 10f
Cw3 OUT1 OUT2 30f
.ends out1_larger
