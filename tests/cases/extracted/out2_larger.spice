* IN to OUT2 largest, IN to OUT1 smallest, OUT3 between
.subckt out2_larger IN OUT1 OUT2 OUT3 VSS
Cw0 IN OUT1 10f
Cw1 OUT2 IN 15f
Cw2 IN OUT3 12f
Cw3 OUT1 OUT2 30f
.ends out2_larger
