Symbolic study of the Tau Cell
==============================

The study derives Iout/Iin of one Tau Cell from the netlist that geode writes, with every device's small-signal
parameters taken from an ngspice operating point, and holds its pole and DC gain against an ``.ac`` run of the
same netlist at the same bias. It then asks the question of equation (7) of Symbolic Analysis of the Tau Cell
Log-Domain Filter using Affine MOSFET Models (section III): does M2 set the pole, and do M1 and M4 set the gain,
in the kits' devices?

The bench
---------

The bench holds one ``tau_cell`` (the loop M1 to M4 and the cascodes MC1 to MC4) with four MIM units of the
kit from X to R, as the array gives each cell. I0 flows into B and 2·I0 out of X from ideal sources at the
1 MHz setting of each kit (``i0_1mhz``, PTAT), R is held at 0.23 V on SKY130 and 0.22 V on SG13G2, and OUT at
0.7 V and 0.4 V under VDD. The input current flows into A. The bench runs at input DC 47 nA, 0.5 uA and 6.4 uA.

``designs/tau_lpf/study/symbolic_bench.py`` is a command bench of both configurations (``symbolic``, cell
``tau_cell``), so ``signoff sim`` gives it the kit's models, the corner and the cell's netlist, schematic or
extracted. At each input DC it runs ``.op`` and writes, with one ``echo`` line a parameter, gm, gmbs, gds, vds,
the sixteen terms of the charge matrix (cgg to cbb) and the junction capacitances of every MOS of the cell,
reached as ``@m.PATH.mMODEL[...]`` on SKY130 and ``@n.PATH.nMODEL[...]`` on SG13G2. The kit file names these
parameters (``OPERATING_POINT``). BSIM4 in ngspice leaves the gate overlaps out of its matrix, so on SKY130 the
bench prints each device's model with ``showmod`` and adds (cgso + cf) and (cgdo + cf) times the width, as BSIM4
itself does. PSP on SG13G2 gives them as cgsol and cgdol. The same deck then runs ``.ac`` from 100 Hz to 1 GHz
and writes the output current. One ngspice thread runs each deck.

Run it with ``make symbolic``. It runs the bench at tt and at the corner where gain_dcin is worst on each kit
(fast_cold on SKY130, slow_hot on SG13G2), on the schematic and on the extracted cell of each kit, and
``designs/tau_lpf/study/symbolic_tables.py`` writes the tables below.

Magic names the drain and source of some fingers of an extracted SG13G2 unit the other way round. The kit's
PSP models report every operating-point value, the junctions too, in the frame where the device runs forward,
whichever way its terminals are named, so the study gives such a finger the nets of its device in the
schematic and keeps its values as reported. The BSIM4 models of SKY130 instead report a negative vds and keep
the junctions with their own terminals, and the study orients those devices by vds.

The analysis
------------

``geode/symbolic.py`` flattens the cell from the netlist and names each device after the instance that placed
its units (XM2_3 gives M2). An extracted netlist names no device, so its devices take the names of the
schematic's devices on the same gate, bulk and pair of channel nets. The units of one device are summed, and
each device is a four-terminal small-signal model: the drain current gm·vgs + gds·vds + gmbs·vbs, the charge
matrix with its junctions and overlaps, and nothing dropped. The gmbs term matters because M2's source is X and
its bulk is VSS (DR6). BSIM4 reports a device that runs with drain and source exchanged in that exchanged frame,
which happens to some cascodes of the extracted cell, and the analysis turns such a device round before it is
stamped. The extraction's wiring capacitors join the circuit as they are.

The nodal equations (G + sC)·v = e·Iin are built with sympy, every gm, gmbs and gds a symbol and every
capacitance a number, and solved by Cramer's rule. The DC gain is a ratio of determinants of G. The response is a
ratio of polynomials in s once the symbols take their values, and the pole of the comparison is its −3 dB
frequency, as the benches take it from ``.ac``. sympy was chosen over lcapy because the study needs sympy's
matrices and derivatives and nothing of lcapy's circuit drawing, and because lcapy would read only a netlist
written for it, not the kit's subcircuits.

The bounds are 5 % on the pole and 0.5 dB on the DC gain. ``tests/test_symbolic.py`` holds the analysis to a
diode and mirror with a capacitor (DC gain gm1/gm0 and pole gm0/C), a common-source stage with gds and a
degenerated stage with gmbs, each against its closed-form answer, which would catch a factor of 2 or a swapped sign, and to the
bounds just past each side in both directions. It also holds a missing, garbled or short operating-point file,
a device missing from the log of model parameters, and a netlist that does not match, to failures.

Results
-------

Every comparison is within its bounds. The tables are from ``make symbolic`` on the laid-out SG13G2 filter's
sizes and settings (16.5 um capacitor units, 871 nA); the pole reads within 1.2 % of ``.ac`` and the DC gain
within 0.0005 dB in every run. In the runs of the commit that added this study, without the gate overlaps the
pole read up to 3.7 % high on SKY130 and 33 % high on SG13G2 at 47 nA, where the pole of node A lies close to the
cell's, and without the extraction's wiring the extracted cell read up to 25 % high.

.. include:: symbolic_results.rst

The expressions above are the derived DC gain and the first-order pole (the constant term of the denominator
over its term in s) with the gds and gmbs of the cascodes set to zero, and the pole with the MIM capacitance C
alone. They are shown in that reduced form because the full DC gain runs to thousands of terms. The sensitivity
tables are d ln f / d ln x, the DC gain's from the full expression and the pole's from the −3 dB frequency of the
full response with each parameter moved by 0.01 %.

Equation (7)
------------

The paper's affine level-2 model gives Ti(s) = (gm4/Gds1)·gm2/(s·C + Gds2 + gm2). In the kits' devices:

* M2 sets the pole, but through gm2 + gmbs2 and not gm2 alone. On SKY130 at tt and 0.5 uA the pole moves 0.87 %
  for 1 % of gm2 and 0.17 % for 1 % of gmbs2 (0.73 and 0.14 on SG13G2). With C alone the reduced pole is
  gm_MC2·(gm2·gm3 + gm3·gmbs2 + gds3·(gm2 + gmbs2) − gds2·gmbs3) / (C·(gds2 + gm_MC2)·(gds3 + gm3)), close to
  (gm2 + gmbs2)/C. Where the paper's Gds2 adds to gm2, here the cascode MC2 holds M2's drain, so gds2 drops out
  (−0.03) and gmbs2 takes its place, because M2's source X is not its bulk.
* M1 and M4 set the gain: −0.98 and +0.98 on both kits, the gm4/Gds1 of equation (7), with the diode's
  conductance gm1. With every gds at zero the reduced DC gain is (gm4/gm1)·(1 + gmbs3/gm3)/(1 + gmbs2/gm2).
* M3 does not cancel as the level-2 model has it. Through the body effect of M2 and M3 at X, gm3 moves the gain by
  −0.17 and gmbs3 by +0.17 (0.18 on SG13G2), and gmbs2 by −0.17. Those terms cancel while gmbs/gm of M2 and M3
  are equal, which their common source X and equal currents near the 1 MHz setting give.
* On SG13G2 the pole also depends on gm3 (+0.12) and gm1 (+0.12), because node A carries the gate capacitance of
  the thick-oxide M2 and its pole lies nearer the cell's.

What was not run
----------------

The study runs one cell with ideal bias sources and held R and OUT, not the cell inside the filter, and at the
1 MHz setting only. Mismatch samples and the other corners were not run.
The affine models of the paper themselves were not built; the comparison is with the kits' own small-signal
parameters.
