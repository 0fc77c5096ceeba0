* Three nets and a rail with hand-picked wiring capacitors
.subckt small IIN VSS
C0 IIN o1 10f
C1 o1 VSS 2.5e-14
C2 a2 o1 1e-15
C3 IIN VSS 0.02p
C4 a2 VSS 4e-15
.ends
