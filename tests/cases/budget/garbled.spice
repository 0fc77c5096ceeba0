* A capacitor value that is no number
.subckt garbled IIN VSS
C0 IIN VSS ten_fF
.ends
