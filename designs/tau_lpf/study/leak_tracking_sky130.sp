Junction leakage of the Tau Cell loops and of the PB compensations at tt, 27 C

* load the kit models at tt
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* Lower gmin far below the femtoampere figures. ngspice places gmin across
* every junction, and the default 1e-12 S adds about 1.3 pA a junction.
.option gmin=1e-24

* set the node voltages
VVSS vss 0 0
VX x_bias 0 0.4
VD3 d3_bias 0 0.8
VPB pb_bias 0 1.2

* The far terminal of a loop device that meets the node with one region only
* is held at the node voltage from its own source, so no channel current
* flows and each sense source reads junction current alone.
* hold the far terminals
VXHOLD x_hold 0 0.4
VD3HOLD d3_hold 0 0.8

* sense each group
Vsense_x x_bias x 0
Vsense_d3 d3_bias d3 0
Vsense_replica pb_bias pb_replica 0
Vsense_diode pb_bias pb_diode 0
Vsense_extracted pb_bias pb_extracted 0

* m= multiplies the kit's own device subcircuit, which takes it whole: at tt and 125 C,
* m=16 reads the same current as 16 repeated units.
* place the sources of M2 and M3 on X, both cells
XC1_X x_hold vss x vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 m=20
XC2_X x_hold vss x vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 m=20

* place the drains of M3 on D3, both cells
XC1_D3 d3 vss d3_hold vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 m=10
XC2_D3 d3 vss d3_hold vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 m=10

* place the sources of MC3 on D3, both cells
XC1_MC3 d3_hold vss d3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.7 as=1.4 pd=5.28 ps=10.56 m=4
XC2_MC3 d3_hold vss d3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 nf=1 ad=0.7 as=1.4 pd=5.28 ps=10.56 m=4

* place the leakage replica on PB
XREPLICA pb_replica vss pb_replica vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0.56 pd=4.56 ps=4.56 m=16

* place the replica as Magic's "c" netlist writes it
* The first finger's source carries the whole n-diffusion of PB and one long
* sidewall, and every finger keeps its own drain as well.
XEXTRACTED0 pb_extracted vss pb_extracted vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=17.92 pd=4.56 ps=145.92
XEXTRACTED1 pb_extracted vss pb_extracted vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.56 as=0 pd=4.56 ps=0 m=15

* place the junction diode on PB
XD0 vss pb_diode sky130_fd_pr__diode_pw2nd_05v5 area=45.5 perim=27

.control
set num_threads=1
op

* collect the junction currents
let loop_x = i(vsense_x)
let loop_d3 = i(vsense_d3)
let loops = loop_x + loop_d3
let replica = i(vsense_replica)
let diode = i(vsense_diode)
let replica_extracted = i(vsense_extracted)

* print every figure between markers
echo "results begin"
print loop_x loop_d3 loops replica diode replica_extracted
echo "results end"
.endc
.end
