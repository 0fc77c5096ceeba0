* one pair in six capacitors, both net orders, every scale
.subckt several IN OUT1 OUT2 VSS
C1 IN OUT1 1.5f
c2 OUT1 IN 2.25e-15
Cw3 IN OUT1 0.00075p
cw4 OUT1 IN 0.0000005N
C5 IN OUT1
+ 1e-9u
C6 OUT1 IN 1e-12M
C7 IN OUT2 7f
C8 OUT1 OUT2 2f
.ends several
