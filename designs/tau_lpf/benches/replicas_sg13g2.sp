* Tau Cell low-pass on sg13g2: unit replicas of the margin bench, written by margin_deck.py
* Each body is the unit subcircuit of the filter's netlist as geode writes it.

* unit of tau_quad
.subckt quad_replica d g s b
XM0 D G S B sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p as=3.8p pd=10.38u ps=20.76u
XM1 D G S B sg13_hv_nmos w=10u l=0.45u ng=1 ad=1.9p as=3.8p pd=10.38u ps=20.76u
.ends

* unit of tau_cascode
.subckt cascode_replica d g s b
XM0 D G S B sg13_lv_nmos w=10u l=0.5u ng=1 ad=1.9p as=3.8p pd=10.38u ps=20.76u
XM1 D G S B sg13_lv_nmos w=10u l=0.5u ng=1 ad=1.9p as=1.9p pd=10.38u ps=10.38u
XM2 D G S B sg13_lv_nmos w=10u l=0.5u ng=1 ad=1.9p as=1.9p pd=10.38u ps=10.38u
XM3 D G S B sg13_lv_nmos w=10u l=0.5u ng=1 ad=1.9p as=3.8p pd=10.38u ps=20.76u
.ends

* unit of nmirror
.subckt sink_replica d g s b
XM0 D G S B sg13_hv_nmos w=5u l=4u ng=1 ad=0.95p as=1.9p pd=5.38u ps=10.76u
XM1 D G S B sg13_hv_nmos w=5u l=4u ng=1 ad=0.95p as=1.9p pd=5.38u ps=10.76u
.ends

* unit of pmirror
.subckt source_replica d g s b
XM0 D G S B sg13_hv_pmos w=5u l=1u ng=1 ad=0.95p as=1.9p pd=5.38u ps=10.76u
XM1 D G S B sg13_hv_pmos w=5u l=1u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
XM2 D G S B sg13_hv_pmos w=5u l=1u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
XM3 D G S B sg13_hv_pmos w=5u l=1u ng=1 ad=0.95p as=1.9p pd=5.38u ps=10.76u
.ends

* unit of stage
.subckt stage_replica d g s b
XM0 D G S B sg13_lv_pmos w=6.25u l=1u ng=1 ad=1.1875p as=2.375p pd=6.63u ps=13.26u
XM1 D G S B sg13_lv_pmos w=6.25u l=1u ng=1 ad=1.1875p as=2.375p pd=6.63u ps=13.26u
.ends

* unit of stage: the interstage has no cascode on this kit, so the bench never sweeps this one
.subckt stage_cascode_replica d g s b
XM0 D G S B sg13_lv_pmos w=6.25u l=1u ng=1 ad=1.1875p as=2.375p pd=6.63u ps=13.26u
XM1 D G S B sg13_lv_pmos w=6.25u l=1u ng=1 ad=1.1875p as=2.375p pd=6.63u ps=13.26u
.ends
