* NMOS sink into a PMOS source
.subckt chain IN OUT VDD VSS
XN IN MID VSS nsink
XP MID OUT VDD psource
.ends
