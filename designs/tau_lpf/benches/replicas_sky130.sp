* Tau Cell low-pass on sky130: unit replicas of the margin bench, written by margin_deck.py
* Each body is the unit subcircuit of the filter's netlist as geode writes it.

* unit of tau_quad
.subckt quad_replica d g s b
XM0 D G S B sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56
.ends

* unit of tau_cascode
.subckt cascode_replica d g s b
XM0 D G S B sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.7 as=1.4 pd=5.28 ps=10.56
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.7 as=1.4 pd=5.28 ps=10.56
.ends

* unit of nmirror
.subckt sink_replica d g s b
XM0 D G S B sky130_fd_pr__nfet_01v8 W=11.5 L=7 nf=1 ad=3.22 as=3.22 pd=23.56 ps=23.56
.ends

* unit of pmirror
.subckt source_replica d g s b
XM0 D G S B sky130_fd_pr__pfet_01v8 W=5 L=10 nf=1 ad=1.4 as=1.4 pd=10.56 ps=10.56
.ends

* unit of stage
.subckt stage_replica d g s b
XM0 D G S B sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=1 ad=0.875 as=1.75 pd=6.53 ps=13.06
XM1 D G S B sky130_fd_pr__pfet_01v8 W=6.25 L=0.5 nf=1 ad=0.875 as=1.75 pd=6.53 ps=13.06
.ends

* unit of stage_cascode
.subckt stage_cascode_replica d g s b
XM0 D G S B sky130_fd_pr__pfet_01v8_lvt W=6.25 L=0.35 nf=1 ad=0.875 as=1.75 pd=6.53 ps=13.06
XM1 D G S B sky130_fd_pr__pfet_01v8_lvt W=6.25 L=0.35 nf=1 ad=0.875 as=1.75 pd=6.53 ps=13.06
.ends
