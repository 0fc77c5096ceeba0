# Budget of the netlist small.spice: O1 36, A2 5 and IIN 30 fF, the sums of its capacitor lines
[budget]
O1 = 36.0
A2 = 5.0
IIN = 30.0
