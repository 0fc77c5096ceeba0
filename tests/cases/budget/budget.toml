# Budget of the hand-made netlist small.spice: O1 36, A2 5 and IIN 30 fF by hand
[budget]
O1 = 36.0
A2 = 5.0
IIN = 30.0
