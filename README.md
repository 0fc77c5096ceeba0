# geode-ladder

geode-ladder is a Python library of matched analog primitives for the open PDKs. You describe each primitive once, as a Python object that holds its ports, its devices, a grid of unit slots with dummies and its guard ring. From that one description the library's own netlister writes the SPICE subcircuit and its own tiler writes the GDS through `klayout.db`, so the schematic and the layout cannot drift apart. The kit's PCells are not used. The MOS unit is drawn from the kit's layers and rules, which the kit file (`geode/kit/sky130.py`, `geode/kit/sg13g2.py`) holds under the names of the kit's rule manual or tech table, each given a drawing role. The drawing code names no layer and no rule of any kit (Writing a kit file, below).

Both kits are drawn, SKY130 (sky130A) and SG13G2 (ihp-sg13g2), with every kind of cell: MOS arrays of thin and thick oxide or low threshold, MIM arrays and blocks. The first block is the second-order Tau Cell log-domain low-pass in `designs/tau_lpf`. It is described as one block of the library's primitives, with one table of sizes for each kit, and netlisted for both kits from that description. Its benches run on those schematics at every corner of each kit's specification. On both kits the whole filter is laid out from the same description, the MIM capacitor array among its cells, and its rows are judged on the extracted netlist. `designs/tau_lpf/README.md` is its design note.

## Getting started

On a fresh machine you need Python 3.11 or newer with its `venv` module (the `python3-venv` package on Debian), GNU make, Magic, Netgen and ngspice, and `PDK_ROOT` pointing at the kits. The project also needs `signoff`, the sign-off command that is installed on the machine. It runs the kit's DRC, LVS and extraction and holds every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, so `make test` passing on SIGNOFF OPEN is not sign-off.

On a clean clone, these two commands make and activate a virtual environment, then install, build and test.

```sh
python3 -m venv .venv && . .venv/bin/activate
make && make test
```

You need the virtual environment wherever `python3` is the system's own Python. On Debian and Ubuntu that Python is externally managed (PEP 668), so `pip install` refuses to write into it.

| command | what it does |
|---|---|
| `make` | installs the package into `python3` (or the Python that you name with `PYTHON=`) where it is needed, then builds every netlist and layout into `build/` |
| `make checks` | does what `make` does, then runs the project's own layout checks (tie rings, capm.10) |
| `make test` | does what `make` does, runs the unit tests and the own layout checks, then `signoff run` on each configuration |
| `make characterise` | does what `make` does, then simulates the extracted filter on both kits and writes the datasheet's results, tables and plots (about 32 minutes, outside CI) |

`make test` prints a line before each long step starts, for example `make: unit tests start (python3 -m pytest)`, `make: own layout checks start` or `make: signoff run signoff/geode_sky130.toml starts`, and after each `signoff run` a line with the seconds that it took.

`make` installs the package in editable mode with its `test` extra, so pip fetches what `pyproject.toml` declares.

| distribution | what needs it |
|---|---|
| `klayout` | the tiler and the layout tests, through `klayout.db` |
| `numpy` | the bench post scripts in `tools/` and their tests |
| `pytest` | the unit tests, from the `test` extra |

That install needs PyPI, because pip also fetches setuptools to build the package. `make` skips it when `geode-ladder` is already installed in that Python and `pyproject.toml` has not changed since the last install into it, and it prints one line that says which it did. The file `.installed` records which Python that was (its `sys.prefix`). `make clean` leaves it in place, so you can rebuild without a network. Delete `.installed` to force a fresh install. When you import a new package, declare it in `pyproject.toml`, because `tests/test_setup.py` fails on any import that is not declared and on any declared package that nothing imports.

The Makefile also puts its own tree first on `PYTHONPATH`, so a build always takes the library from the checkout that it runs in.

CI calls `.ci/run`. It makes its own virtual environment `.venv` in the checkout with `python3 -m venv`, and installs `python3-venv` through apt first where the image lacks it. It then runs `make test` in that environment and prints `signoff/pending`. Because the packages go into `.venv`, CI works with any `python3` on the path and needs nothing from your home directory. The next run reuses `.venv` and skips the install.

| path | what `make` writes there |
|---|---|
| `build/sky130/spice/CELL.spice`, `build/sky130/gds/CELL.gds` | the filter's cells, from `designs/tau_lpf/cells.py` |
| `build/sg13g2/spice/CELL.spice`, `build/sg13g2/gds/CELL.gds` | the filter's cells on SG13G2 |
| `build/sky130/library/`, `build/sg13g2/library/` | the library's own cells on each kit, from `designs/library/cells.py`, in `spice/` and `gds/` |
| `build/examples/mirror/` | the example of a configuration of your own, from `examples/mirror/cells.py` |
| `build/signoff/CONFIG/` | the report and logs of each `signoff run` |

Two builds of the same source give byte-identical files, because the GDS is written without timestamps.

## Describing a primitive

```python
import pathlib

from geode.build import build
from geode.device import MosUnit
from geode.mirror import mirror
from geode.quad import quad

unit = MosUnit("nmos", w=3.0, l=4.0, fingers=2)
cell = mirror("nmirror", "sky130", unit, [1, 2, 2, 1])
loop = quad("quad", "sky130", MosUnit("nmos", w=1.5, l=1.0, fingers=2))
build([cell, loop], pathlib.Path("build/example"))
```

`build()` makes every netlist and layout in memory first and writes them only when all are made, into `spice/` and `gds/` under the folder you give. A build owns the cells in its list and every cell below a block among them. It replaces the views of those cells and leaves the views of any other cell in place, so several builds can share one folder, and its last line lists the views that it kept. A cell that the tiler cannot draw gets its netlist alone and a printed line that says why, and its layout from an earlier build is removed. A cell that you drop from a design is no longer owned, so delete its old views yourself. `netlist.write()` and `tiler.write()` write one view each, for a look at a single cell.

Every MOS line of a netlist carries the drain and source area and perimeter of its finger (ad, as, pd, ps), from the regions that the tiler draws. A region between two fingers gives each half its area and perimeter, and a perimeter counts the gate edge too, as Magic's extraction does, so `tests/test_junctions.py` finds the same values in the netlists that `signoff extract` writes for `nmirror`, `stage` and `nmirror_21`. On SG13G2 the models compute these values themselves only where as is 0, so they are given there too, from the same kind of region.

Each ratio unit of a mirror takes one slot in each of two rows. The second row is the first reversed, so every device's centroid lies at the array's centre for any ratio list, and a dummy closes both ends of each row. Dummies are in the netlist too, with every terminal on the rail. Units are repeated as instances and never carry `m=`.

`quad(name, kit, unit)` gives the Tau Cell loop M1 to M4 with the ports A, B, R, X, OUT, VDD and VSS. An NMOS quad sits in the substrate with its ring and every bulk on VSS and M2's drain on VDD. A PMOS quad is drawn as the mirror image: its ring and bulks are on VDD in an n-well, and M2's drain is on VSS. The library cell `pquad` is such a quad.

Any other primitive is described with `Primitive` directly:

```python
from geode.primitive import DUMMY, Device, Primitive, Ring

single = Primitive("pone_row", "sky130", MosUnit("pmos", w=2.0, l=0.5, fingers=2),
                   ports=["D", "G", "VDD"], devices=[Device("M", drain="D", gate="G", source="VDD")],
                   rows=[[DUMMY, "M", "M", DUMMY]], ring=Ring("VDD"))
```

The ports must be exactly the nets of the devices and the ring. The ring's net is every device's bulk. `rows` holds one or two rows of slots, each naming a device or `DUMMY`. An optional `tracks` list orders the channel tracks from the first row outwards, and only the ring's net may appear in it more than once.

A description is checked when it is made and frozen after that: its lists become tuples and its fields cannot be set. Each writer checks it again before it writes anything, and the build makes both views in memory before it writes either. The check stops with a `DescriptionError` (or a `KitError` for a kit or device kind) that names the bad value, for example a kit that does not exist, a size that is negative, infinite, off the grid or not a number, a finger count or ratio that is not a whole number (`True` is refused too), an empty ratio list, or two names that differ only in case (`IN` and `in`), which SPICE would read as one net. `designs/tau_lpf/build.py --kit nokit` prints one line that names the kits and exits with code 2.

## Blocks and capacitor arrays

A block is a circuit made of instances of primitives, capacitor arrays and smaller blocks. Each `Instance` joins every port of its cell to a net of the block, and the block lists its own ports and a floorplan.

```python
from geode import netlist
from geode.block import Block, Instance

sink = mirror("nsink", "sky130", MosUnit("nmos", w=2.0, l=1.0, fingers=2), [1, 1])
source = mirror("psource", "sky130", MosUnit("pmos", w=2.0, l=1.0, fingers=2), [1, 1])
chain = Block("chain", "sky130", ["IN", "OUT", "VDD", "VSS"],
              [Instance("N", sink, {"IN": "IN", "OUT1": "MID", "VSS": "VSS"}),
               Instance("P", source, {"IN": "MID", "OUT1": "OUT", "VDD": "VDD"})],
              floorplan=[["N", "P"]])
netlist.write(chain, pathlib.Path("build/chain.spice"))
```

The netlist of a block holds every primitive and capacitor array below it once, each with its unit subcircuit, then the blocks below it, and last the block's own subcircuit with one `X` line per instance. `chain.cells()` lists the cells below in that order. The floorplan holds rows of instance names from the top row down, each instance exactly once, and it is all that the block tiler places by. `Instance(..., mirror=True)` draws an instance flipped left to right.

A block is checked when it is made, like a primitive. The check stops on a cell port that is joined to no net, on a key that is not a port of the cell, on a net that reaches only one instance port and is not a block port, on a block port that no instance reaches, on a cell of another kit and on a floorplan that leaves out, repeats or does not know an instance. Two cells of one name anywhere below the block must have equal descriptions. Instance names, nets and cell names (unit subcircuits included) must not differ only in case.

A capacitor array is a common-centroid grid of MIM units with one ring of dummy units around it. The unit `MimUnit(w, l)` is one `sky130_fd_pr__cap_mim_m3_1` of W by L um on SKY130, its top plate (capm, reached from met4 through via3) the first terminal and its met3 bottom plate the second. On SG13G2 it is one cap_cmim, MIM over a Metal5 bottom plate, reached from TopMetal1 through TopVia1. Each side must be on the 5 nm grid and at least the kit's least width (capm.1, 1 um, or MIM.a, 1.14 um). SKY130 gives no maximum side, and SG13G2 holds the area to 5,625 um² (MIM.g).

```python
from geode.caparray import caparray
from geode.device import MimUnit

caps = caparray("cap", "sky130", MimUnit(5.0, 5.0), [("C1", "X1", "R", 4), ("C2", "X2", "R", 4)], dummy_net="R")
```

Each capacitor is given as its name, top net, bottom net and unit count. The units go four at a time into two rows, the first row's half mirrored about its middle and the second row the same halves swapped, so the array above is ABBA over BAAB inside 16 dummies, 4 by 6 slots in all. Units left over are paired about the centre. The check holds every capacitor's centroid within half a slot of the array's centre. Both plates of a dummy are on the dummy net. The ports are the top nets, then the bottom nets and the dummy net where each is first used (X1 X2 R). The netlist holds the unit subcircuit `cap_unit TOP BOTTOM` and one instance per slot, for example `XC1_1 X1 R cap_unit` and `XDUMMY_1 R R cap_unit`.

The optional `edge` narrows the ring's dummies to strips of that width in um (`edge=2.0` in the filter), which gives every unit the same neighbour at the capm.2a space at a fraction of the area. Such a dummy is written as a device line of its drawn size, for example `XDUMMY_2 R R sky130_fd_pr__cap_mim_m3_1 W=15.5 L=2`. The strip must be at least capm.1 wide and no wider than the unit.

A diode array holds junction diodes of one unit size in one row inside the tie ring, which is the anode of every diode. The unit `DiodeUnit(kind, w, l)` is a diffusion of W by L um under the kit's diode marker, with contact columns across it and strap metal up to a cathode strap, which the tiler reaches as it reaches a drain strap. SKY130 has the kind `ndiode`, one `sky130_fd_pr__diode_pw2nd_05v5` (n+ in the substrate, under areaid.diode), written with the anode first and its area and perimeter, as Magic extracts it. SG13G2 has no diode kind yet.

```python
from geode.device import DiodeUnit
from geode.diodes import diodes
from geode.primitive import Diode

leak = diodes("leak", "sky130", DiodeUnit("ndiode", 6.5, 7.0), [Diode("D", "PB")], [1])
```

The netlist holds `XD0 A K sky130_fd_pr__diode_pw2nd_05v5 area=45.5 perim=27` in the unit subcircuit `leak_unit K A` and `XD_1 PB VSS leak_unit`. The filter's `leak_diode` is this cell. Each ratio unit takes one slot, spread along the row as in a mirror's row, and there are no dummies.

`tiler.tile()` draws a block through the block tiler (below), capacitor arrays and smaller blocks among its instances. A primitive of the low-threshold kinds `nmos_lvt` and `pmos_lvt` (sky130_fd_pr__nfet_01v8_lvt and pfet_01v8_lvt) is drawn like any other, under one lvtn shape over its slots and its channel. The filter's cascodes on SKY130 are of these kinds. The thick-oxide kinds `nmos_hv` and `pmos_hv` of SG13G2 (sg13_hv_nmos, sg13_hv_pmos) are drawn like the others under one ThickGateOx rectangle (Thick oxide, below).

Two more helpers describe primitives. `quad()` takes the optional `counts`, the ratio units of M1 to M4 (`[2, 5, 5, 2]` gives 4, 10, 10 and 4 slots), and `drains`, which gives a device a drain net of its own in place of M1's A, M2's rail, M3's B or M4's OUT (`{"M4": "Y"}`, for example). Its ports are then A, B, R and X, OUT while M4 keeps it, the new drain nets in the order M1 to M4, and VDD and VSS where a device still reaches them. Without these arguments the quad is the one described above. `centroid(name, kit, unit, devices, counts)` places any list of `Device`s of one unit size in two rows of common centroid with a dummy at both ends of each row, as a mirror does. Every bulk and the ring are on the rail of the unit's kind, and the ports are the devices' nets in order of first use, then the rail.

## Adding a cell to sign-off

A cell of the filter is an instance in the block that `tau_lpf()` in `designs/tau_lpf/cells.py` describes, and `make` builds every cell below that block. A library cell that the filter does not use goes into the `cells()` list of `designs/library/cells.py`. Then name it in the configuration. In `signoff/tau_lpf_sky130.toml` each cell is a `[[cell]]` entry with its `layout` and `schematic` paths under `build/sky130/`. In `signoff/geode_sky130.toml` and `signoff/geode_sg13g2.toml` you add its name to the `cells` list of `[library]`, which finds both files by the cell's name. The library's units are in a table for each kit at the top of that file. A cell that fails a check stays in the configuration with a row in `signoff/pending` that says why.

To start a configuration of your own, begin from the example in `examples/mirror/`, which `make test` builds and signs off like the rest. It holds a description (`cells.py`, one NMOS 1:2 mirror), its builder (`build.py`, the same command line as the filter's), a bench deck (`ratio.sp`) and the configuration (`mirror.toml`):

```sh
python3 examples/mirror/build.py --kit sky130 --out build/examples/mirror
signoff run examples/mirror/mirror.toml
```

Run `signoff` from the project's root, because the paths of a configuration are read from there. Its lock check compares the project's locked limits files with their locked copies where those are present, and is not applicable elsewhere; a configuration that includes no locked limits file, like the example, keeps limits of its own. signoff has nothing to judge without at least one `[[spec]]` row, and a row needs a bench: its `figure` is a `name = number` line that a `[[bench]]` deck (or its post command) prints, for example `ratio.ratio` from the example's `echo "ratio = $&ratio"`. The corners must hold tt and two extremes, here slow and cold at the lowest supply and fast and hot at the highest. Each `[[bench]]` deck is run on every cell that the deck instantiates. A bench deck that instantiates a block whose layout is not drawn yet is run on its schematic, and the row then stays open for that block, so the rows of the drawn cells in the same configuration stay open with it. Keep such a block in a configuration of its own until it is laid out.

## Running a bench outside make test

`signoff sim` runs one or more benches of a configuration at the corners you name, from the project's root, on the extracted netlist of each cell that has a layout, or on the schematic with `--schematic`. It writes each run into the folder you give and prints the figures:

```sh
signoff sim signoff/tau_lpf_sg13g2.toml ac --corner tt --samples 0 -j 1 --out build/sim/ac
```

Each run's folder (`build/sim/ac/spec/ac/tt` here) holds the deck as it ran, `run.sp`. It begins with a title that names the corner, then the kit's model lines (`.lib .../cornerMOSlv.lib mos_tt` and the other corner libraries on SG13G2, `.lib .../sky130.lib.spice tt` on SKY130), the corner's `.temp` and `vdd`, the kit's settings file (`designs/tau_lpf/benches/sg13g2.sp` or `sky130.sp`) and the netlist (`cells.spice`), and last the bench. To run it with plain ngspice, go into that folder. On SG13G2 ngspice must first load the kit's PSP models, which the kit's `.spiceinit` does when `PDK` names the kit:

```sh
cd build/sim/ac/spec/ac/tt
cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit .
PDK=ihp-sg13g2 ngspice -b run.sp
cd - && SIGNOFF_DIR=build/sim/ac/spec/ac/tt python3 tools/bench_post.py ac
```

On the SG13G2 filter of commit d0edb0e this printed `fc_hz = 1.00088e+06`, as signoff did.

The cutoff follows I0, so a cutoff other than 1 MHz needs the 1 MHz setting scaled by the cutoff you want and then corrected once by the ratio of the result, because the wiring's poles do not scale exactly. `--at` sets a parameter of the settings file for one run. For 500 kHz on SG13G2, 871 nA × 0.5 = 436 nA gave 521 kHz, and 436 nA × 500 / 521 = 418 nA is the next try:

```sh
signoff sim signoff/tau_lpf_sg13g2.toml ac --corner tt --samples 0 -j 1 --at i0_1mhz=436n --out build/sim/500k
```

The lowest and highest settings of each kit (Settings in `designs/tau_lpf/README.md`) bound the range over which the specification holds the filter.

To look at a layout, open it in KLayout with the kit's layer properties:

```sh
klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/sky130/gds/tau_lpf.gds
klayout -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/sg13g2/gds/tau_lpf.gds
```

`tools/render.py` draws the same into a PNG without the boundary layer (`python3 tools/render.py --help`).

## Bench post scripts

The filter's testbenches are plain ngspice decks. After each run of a deck, signoff runs the bench's post command in the project's root with `SIGNOFF_DIR` naming the run's folder. `tools/bench_post.py` reads the files that the deck wrote there and prints its figures as `name = number` lines, which signoff holds against the rows of each kit's limits file. The benches are the same on both kits. Each configuration includes its kit's settings file (`designs/tau_lpf/benches/sky130.sp` or `sg13g2.sp`) in every bench through `[spice] include`. Its functions are in `tools/response.py`. A bench names its subcommand in the configuration, for example `post = "python3 tools/bench_post.py thd --f0 100e3"`.

| command | reads | prints |
|---|---|---|
| `ac` | `ac.txt` | `fc_hz`, `gain_10hz_db` |
| `tune` | `tune_ref.txt` (1 MHz setting), `tune_low.txt`, `tune_high.txt` | `fc_min_hz`, `fc_max_hz` |
| `dcin` | `dcin_0.txt`, `dcin_1.txt` and on, one for each input DC step, at least 8 and no gap | `gain_change_db`, `fc_change_pct` |
| `thd --f0 HZ [--periods N]` | `thd.txt` | `thd_db` |

Every AC sweep must start at 10 Hz (within 1 %). The gain at that first point is `gain_10hz_db`, and the cutoff is where the gain first falls 3 dB below it, interpolated linearly in log-frequency between the two points around the crossing. The cutoff is never taken against a point inside the band (DR1 in `doc/design_review.rst`). `dcin` prints the highest gain at 10 Hz less the lowest, and the highest cutoff less the lowest in percent of the lowest. `tune` prints no cutoff for a setting whose gain at 10 Hz lies more than 3 dB from that of the 1 MHz setting. It prints a line that begins with `note:` instead, so a broken loop is never read as a cutoff.

`thd` takes exactly the last N periods of f0 (5 by default), removes their mean and measures harmonics 1 to 9 by a DFT at exactly those frequencies. `thd_db` is the root sum of squares of harmonics 2 to 9 over the fundamental, in dB. These are the harmonics that ngspice's `fourier` sums with `set nfreqs=10`, and a test holds the script within 0.5 dB of `fourier` on the same run. The time grid must be uniform to 1e-6 of the step, beyond the rounding of the nine digits that wrdata prints, and the N periods must be a whole number of steps.

### Data files

The deck writes each file with `wrdata` into its working folder, which is the run's folder, and writes real vectors only:

```
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
let gain = db(i(vload))
wrdata ac.txt gain
```

ngspice 45 then writes a header line of vector names with the scale first (`frequency` or `time`), and one row of numbers for each point. The script reads the columns by name. An AC file must hold `frequency` and `gain` (in dB), and `thd.txt` must hold `time` and `iout`, sampled on a uniform grid:

```
tran 10n 70u
linearize i(vload)
let iout = i(vload)
wrdata thd.txt iout
```

A complex vector is written as two columns under one name, and a file written without `wr_singlescale` repeats its scale, so both are refused. `tests/cases/wrdata/probe.sp` writes each of these forms, and a test checks that ngspice still writes exactly the files committed beside it.

A missing file, an unset `SIGNOFF_DIR`, an empty file, a row that is not all numbers, a value that is not finite or a missing column stops the script with exit code 2 and a message on stderr, and no figure is printed. The script's progress lines hold no `=`, so none of them is read as a figure.

## Symbolic study

`geode/symbolic.py` derives the transfer function of a cell from the netlist that geode writes. It flattens the cell to its MOS devices, reads each device's gm, gmbs, gds, charge matrix, junctions and overlaps from an ngspice operating point (the kit file names them in `OPERATING_POINT`), builds the nodal equations with sympy, every conductance a symbol, and solves them by Cramer's rule. It uses sympy rather than lcapy, because the study needs only sympy's matrices and derivatives, and lcapy would read a netlist written for it rather than the kit's subcircuits. `make symbolic` runs the study of one Tau Cell on both kits and writes `doc/symbolic_results.rst`. `doc/symbolic_study.rst` gives the bench, the comparison with `.ac` and the sensitivities behind equation (7) of the reference paper.

## Characterisation

`make characterise` simulates the extracted filter on both kits outside CI and writes the datasheet, `doc/tau_lpf_datasheet.rst`. `designs/tau_lpf/characterise/characterise.py` runs each bench with `signoff sim` on the configurations `designs/tau_lpf/characterise/sky130.toml` and `sg13g2.toml`, which include the sign-off configurations and add their own benches, and keeps the runs under `build/characterise/`. It writes the figures of each kit to `designs/tau_lpf/characterise/results_<kit>.json`. `plots.py` draws the PNG files under `doc/datasheet/` from them with matplotlib, a dependency of the package, and `datasheet.py --write` writes the datasheet's tables. A test holds the tables to the results files.

| bench | deck | corners | what it gives |
|---|---|---|---|
| `ac` | `benches/ac.sp` | the five | cutoff and gain at 10 Hz, 1 MHz setting |
| `tune` | `benches/tune.sp` | the five | the response at the lowest, 1 MHz and highest setting, its attenuation at ten times the cutoff and its highest gain from 3 to 100 MHz |
| `dcin` | `benches/dcin.sp` | the five | gain and cutoff at the nine input steps from 47 nA to 6.4 uA |
| `supply` | `characterise/supply.sp` | the five | supply current at the nine input steps |
| `sweep` | `characterise/sweep.sp` | tt and the corners of the least and greatest cutoff | cutoff, gain and supply at 21 settings of I0 in equal ratios from the lowest to the highest, against a law proportional to I0 through the 1 MHz setting |
| `ac`, 300 samples | `benches/ac.sp` | tt | cutoff and gain at 10 Hz of each mismatch sample |
| `noise` | `characterise/noise.sp` | tt | output noise density, integrated from 10 Hz to the cutoff |
| `thd_sweep` | `characterise/thd_sweep.sp` | tt | THD at 100 kHz at 12 input amplitudes, the amplitude at 1 % THD and the dynamic range |

On a fresh clone of commit 0e4b5c6 with an empty HOME, `make characterise` took 32 min 19 s on the machine's two cores: 7 min 13 s for SKY130 and 24 min 45 s for SG13G2, of which the 300 samples took 3 min 38 s and 9 min 45 s and the amplitude sweep 2 min 20 s and 9 min 53 s. The results files and the datasheet's tables and plots come from that run. `doc/noise_hand_calculation.rst` compares the output noise with a hand calculation of the devices' shot noise, and `doc/crossing_study.rst` runs the `ac` and `tune` benches with the passives crossed against the transistors.

## Layout

A slot is one MOS unit. Its source strap lies below the diffusion and its drain and gate straps above it, all on the strap metal (met1, Metal1) across the slot. Every source and drain contact column is covered by the strap metal along its whole length, and that metal runs into its own strap. On SKY130 the contacts land on li and mcons at the kit's pitch reach met1, so no current flows far in li. On SG13G2 Metal1 lies on the contacts. The second row is mirrored, so both rows face a channel of strap-metal tracks. Each strap reaches its track through a drop on the next metal (met2, Metal2) in a lane of its own, so no two drops can meet, and the slot is at least six lanes wide, so the lanes of two slots keep the drop space too. A drop is as narrow as its cut and the kit's side enclosure allow (0.32 um on SKY130, 0.2 um on SG13G2), and one too short for the metal's least area grows at its strap's end. The kit file names these metals (`STRAP`, `DROP` and `CUT`), and the tiler draws with them.

In a mirror the outputs of equal ratio lie in pairs on either side of the gate track, and rail tracks pad the channel so that the gate track is its middle. Both edges of the channel face a row of gate straps, so each output of a pair sees the same nets at the same distances. An output with no partner of its ratio lies outside the pairs (OUT3 of `nmirror`).

The tie ring (p+ in the substrate around NMOS, n+ in an n-well around PMOS; on SG13G2 p+ is Activ under pSD and n+ is Activ without it) is the cell's bulk tie, and each rail track joins it on both sides. The dummies at the ends of the rows have their straps run into the ring on met1, so their columns hold no met2.

Where a point of a diffusion would lie farther from the ring's contacts than the kit's tap reach (`tap_reach`: LU.2 and LU.3, 15 um, on SKY130 and LU.b, 20 um, on SG13G2), the tiler adds a tap strip across the middle of the channel, joined to the ring at both ends and contacted along its length to li, which joins the ring's li. The channel's met1 tracks and met2 drops pass over it, so no slot moves and every device keeps its centroid. The library's `nmirror_big` (three 20/4 um fingers a unit) takes one: its diffusions lie up to 21.2 um from the ring alone, and with the strip `signoff run signoff/geode_sky130.toml` passed Magic's LU.2 and ended SIGNOFF PASS. SG13G2 has no local interconnect under its Metal1 tracks, so there an array that would need a strip is refused with a `DescriptionError`. No SG13G2 cell of the filter or the library needs one (11.045 um at most, `tools/sg13g2_rules.py`).

Every port leaves the cell on the drop metal at its top and bottom edges, with its label and pin at the edge, and the cell carries a boundary box (prBoundary) on its outline. An exit too short for the metal's least area grows inwards. An exit is a via1 on the port's track and a met2 line from edge to edge in a lane of an end dummy column, where it couples to the rail and not to another signal. A port and the port on the mirrored track (the two outputs of a pair in a mirror) take lanes mirrored about the middle of the cell, and the gate's port takes one on each side, so the outputs of a pair see the same neighbours. A port that finds no free lane there takes one up and one down nearest the middle of the cell. The rail leaves from the four corners of the ring.

### Blocks

The block tiler (`geode/blocktiler.py`) draws every cell below a block first, each once, and then the block as a cell that holds them. Two instances of one cell share it.

![The Tau Cell block on SKY130](doc/tau_cell.png)

The picture shows `tau_cell` (the loop and, at its right, the cascodes), drawn by `make pictures` with `tools/render.py` from `build/sky130/gds/tau_cell.gds`. Rows follow the floorplan from the top down, each from the left, with the cells bottom-aligned. Two cells side by side keep the kit's well space (nwell.2a, 1.27 um, or NW.b1, 1.8 um) where both hold a well and its cell space otherwise (nwell.2a again, or TGO.e, 0.86 um, on SG13G2). Branches of one net that meet its trunk closer than a pitch share one cut under a bar of the drop metal. Between two rows lies a channel with one met1 trunk for each net that meets there, and met2 branches drop to it from the exits. Each exit joins the channel nearest the other ports of its net. A net that reaches the channels above and below a row, through a cell of that row whose port it is, passes through the cell on the port's exit line, because a cell's exits of one port at its top and bottom are one met2 line. Any other net that needs more than one channel, and every port of the block, gets a met2 spine in a column at the left of the rows. The trunks of its channels end on the spine, and a port's spine runs from edge to edge with its pin at both, so a block leaves the same way a primitive does. Where a branch from the row above and one from the row below meet in one column, the upper branch's trunk must lie higher. When two such columns ask for opposite orders, the lower row moves right one pitch at a time until the channel can be routed. The tiler refuses a channel that no shift can route with a `RoutingError`, a `DescriptionError`, before anything is written.

```python
from geode import tiler

layout, cell, placement = tiler.tile(chain)
tiler.save(layout, pathlib.Path("build/chain.gds"))
```

`placement.exits` lists the block's pins as (port, x in um, edge), as it does a primitive's.

A low-threshold array gets one lvtn shape over all its slots and the channel between the rows, inside the ring. It encloses every gate by far more than the 0.18 um of lvtn.4b, which neither deck checks, so a unit test holds it.

### Thick oxide

A thick-oxide array on SG13G2 gets one ThickGateOx rectangle over its ring and all that the ring holds, TGO_a (0.27 um) beyond the ring's outer edge, so the marker's edge crosses no diffusion of the cell. Both ways of getting it wrong are quiet in one tool: a device wholly outside the marker is a legal thin-oxide device that only lvs refuses, and an edge across a device fails drc. `tests/test_sg13g2.py` holds that every thick gate lies TGO_c (0.34 um) inside the marker and every diffusion TGO_a inside it, that no edge crosses a diffusion, and that in the blocks every thin diffusion and gate keeps TGO_b and TGO_d from it. A marker one grid step short and one pulled across the ring are cases of the same test. Because the ring lies under the marker, the n-well of a thick PMOS ring encloses the tie by NW_e1 (0.62 um), which the thick kinds give as a role of their own.

### Capacitor array

A capacitor array is drawn on one met3 bottom plate of its bottom net, which every slot shares, and every capm rectangle lies at the capm.2a space from its neighbours. A unit's top plate is reached through a field of 3 by 3 via3 at its outer edge, the bottom edge in the lower row and the top edge in the upper row. A met4 drop runs from that field over the edge dummy to a met3 lane outside the plate. Only the field's patch and the start of the drop lie over a unit (under 1 % of its area), because met4 over a whole 15.5 um unit adds about 21 fF from top to bottom plate. The lanes and side lines keep 1.34 um from capm, which is Magic's capm.11. The first top net takes the inner lane below and the outer lane above, the second net the reverse, and each has a side line of its own, left and right. Turned by 180°, the array maps the wiring of X1 onto that of X2, so both carry equal metal. Each dummy's top plate is tied to the bottom plate through one via3 in the space beside it. Each top net leaves at both edges of the array on a met2 line under its side line, and the bottom net from a via2 in the middle space below and above the unit rows, so the block tiler routes an array as it routes any cell. The filter's layout is in `designs/tau_lpf/README.md`.

On SG13G2 the same array is drawn from the kit's roles: MIM on one Metal5 plate, fields of TopVia1 under TopMetal1 drops, and Metal5 lanes and side lines. A TopVia1 in the space beside a plate keeps MIM.d (0.36 um) from it, as one on a plate keeps from its edge, so the plates stand 1.14 um apart rather than MIM.b's 0.6 um. The lanes keep MIM.c plus M5.f (1.2 um) from the plates, because the Metal5 plate is wider than 10 um. The exits reach Metal2 through Via4, Via3 and Via2, with Metal4 and Metal3 pads of the least area between.

The top nets leave on met2 at the middle of the left and right edges, and the bottom net leaves on met2 at the middle of the bottom edge, from a via2 in the space between the units. The tiler draws two rows of units inside one ring of dummies, at most two top nets, and every bottom plate on the dummy net. It refuses any other array with a `NotDrawn` error.

### Own layout checks

The decks that `signoff` runs leave out or only partly hold some rules, so scripts of the project hold them. `make checks` runs them, and `make test` runs them after the unit tests.

| script | rule | fails on |
|---|---|---|
| `tools/rings.py` | every MOS diffusion, and every diode diffusion under the kit's diode marker, lies inside a closed tie ring of its bulk type: a p-tap ring in the substrate for NMOS and n+ diodes, an n-tap ring in the same n-well for PMOS and p+ diodes | the first open, missing or wrong ring, naming the cell and the device's place |
| `tools/capm.py` | capm.10 of SKY130: no capm over nwell, diff, tap, poly, li or met1 | every cell with an overlap, naming the layer and the place of the first |
| `tools/sg13g2_rules.py` | LU.b of SG13G2: every point of N+ Activ outside NWell and pSD, gates left out, within 20 um of a substrate tie (Activ under pSD outside NWell); and the space beside wide metal: 0.22 um beside Metal1 wider than 0.3 um, 0.24 um beside Metal2 to Metal5 wider than 0.39 um, each over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um beside TopMetal2 wider than 5 um over a run above 50 um | every layout with a violation, naming the rule and the place |

```sh
python3 tools/rings.py signoff/tau_lpf_sky130.toml
python3 tools/capm.py --kit sky130 build/sky130/gds/tau_caps.gds
```

Both take the layer names from the kit file, and read a configuration or, with `--kit`, bare GDS files. They exit with 2 when they cannot run, for example on a missing or unreadable GDS, a GDS with several top cells or a kit that names no layers. A cell that a configuration lists with `layout = ""` is printed as not drawn. SG13G2 has no n implant layer, so there the ring check takes n+ as diffusion off pSD, and refuses an NMOS diffusion that lies partly under pSD. On the SG13G2 configurations it prints, for example:

```
rings: tau_lpf: not drawn (layout = "" in signoff/tau_lpf_sg13g2.toml)
rings: tau_quad: 32 NMOS diffusions in 1 closed p-tap ring
rings: pmirror: 10 PMOS diffusions in 1 closed n-tap ring
rings: regulator: 26 NMOS diffusions in 4 closed p-tap rings and 10 PMOS diffusions in 1 closed n-tap ring
```

capm.10 is a SKY130 rule, so `tools/capm.py` runs on the SKY130 configurations only.

The kit's deck flags LU.b only for a diffusion that lies wholly beyond 20 um of a tie. Its wide-metal check is a shielded separation of all metal from the wide lines, and a probe of that check in `klayout.db` found nothing between two wide lines 0.5 um apart, each of which is in both inputs; the deck itself was not run on such a case. `tools/sg13g2_rules.py` measures both rules itself on GDS files, with the layers and rule values of the SG13G2 kit file. It prints a line for each cell and rule: the farthest N+ point from a tie, or the least space beside a wide line within four times the rule, each with its place, or that no shape is subject to the rule. It exits with 1 on a violation and with 2 on a missing, unreadable or empty file. The LU.b distance is a bisection on the area that the ties reach, each tie grown by a 256-sided disc, and the far region is then measured point by point, so it is exact to 1 nm where the farthest point is a corner and within 1 nm between two ties. `make checks` runs it on every SG13G2 layout of the filter and the library:

```
sg13g2_rules: tau_lpf LU.b: farthest N+ point 11.045 um from a substrate tie at (140.860, 77.235) um; at most 20.000 um
sg13g2_rules: tau_lpf M1.e: no Metal1 line wider than 0.300 um, so no shape is subject to it
sg13g2_rules: tau_lpf M5.e: least space 0.240 um beside Metal5 wider than 0.390 um over a run above 1.000 um at (53.500, 66.680) um; at least 0.240 um
sg13g2_rules: tau_lpf M5.f: least space 0.600 um beside Metal5 wider than 10.000 um over a run above 10.000 um at (49.658, 109.940) um; at least 0.600 um
```

`tests/test_sg13g2_rules.py` draws its cases from `tests/cases/sg13g2_rules_cases.py` just inside and just past each limit on the 5 nm grid: 20.00 and 20.01 um for LU.b, a far corner 12 and 16 um from a tie's corner and one 5 nm farther, and a strip between two ties 40 and 40.01 um apart, whose distances follow from their offsets (20, 20.007, 20 and 20.005 um). Two diffusions at 5 and 12 um, and two spaces of 0.25 and 0.23 um beside one wide line, are drawn in either order, and the farther and the lesser must be reported. The space cases are 0.22 and 0.215 um on Metal1 with the wide line on either side, 0.24 and 0.235 um on Metal2 to Metal5, 0.6 and 0.595 um past 10 um, 5.0 and 4.995 um on TopMetal2, a line exactly 0.3 um wide, and runs of exactly 1 um and of 1.005 um. A missing, a garbled and an empty GDS must fail. No case was judged by the kit's deck as well. The planted ring faults are no test of LU.b, because the neighbouring rings stay within 20 um.

The tiler can draw into a layout that you pass in. It keeps that layout's database unit, and refuses one that cannot hold the kit's 5 nm grid (0.002 um, for example). Each primitive becomes one top cell of its own name over one unit cell (`NAME_unit`). Tiling the same description twice returns the cell that is already there, so every instance of a primitive shares one cell, and a different description under a name that is taken is refused.

## Writing a kit file

A kit is one module under `geode/kit/`, named in `KITS` of `geode/kit/__init__.py`. It plays the part of the kit's tech table: the netlister, the tilers and the own checks ask it for a role and never name a layer or a rule themselves. To add a third kit, copy `geode/kit/sg13g2.py`, fill each table from the kit's own files, and add a test that holds the values against those files, as `tests/test_sg13g2.py` holds `RULES` against the PCells' `sg13g2_tech.json` and `LAYERS` against `sg13g2.lyp`. Then draw one small mirror of each device kind, at the least size, in a library configuration like `signoff/geode_sg13g2.toml`, and run signoff on it.

| name | what it holds |
|---|---|
| `NAME`, `PDK`, `SIGNOFF`, `SUPPLY` | the kit's name here, its folder under `PDK_ROOT`, signoff's name for it and the nominal supply |
| `LAYERS` | every layer that is drawn, as (layer, datatype), under the kit's own names |
| `LAYER_ROLES` | the layer that plays each part below |
| `LABELS`, `PINS` | text and pin layers for port labels, by metal |
| `RULES` | rule values in um, under the names of the kit's rule manual or tech table |
| `ROLES` | the rule that plays each drawing role below |
| `DEVICES` | each device kind: its model, the netlist's size format, implant, well and tie implant, the least W and L, and for thick oxide the marker layer and roles of its own |
| `STRAP`, `DROP`, `CUT` | the metal of straps and channel tracks, the metal of drops and exits, and the cut between them |
| `UNDER_MIM` | the layers that the MIM plate may not overlap, for the capm.10 check |
| `OPERATING_POINT` | ngspice's names of a MOS's small-signal parameters, for the symbolic study |

| layer role | SKY130 | SG13G2 |
|---|---|---|
| `diffusion`, `tap` | diff, tap | Activ, Activ |
| `gate` | poly | GatPoly |
| `contact` | licon | Cont |
| `local`, `local_contact` | li, mcon | none |
| `gate_contact_implant` | npc | none |
| `well` | nwell | NWell |
| `p_implant`, `n_implant` | psdm, nsdm | pSD, none (n+ is Activ outside pSD) |
| `oxide` | none | ThickGateOx |
| `mim` | capm | MIM |
| `diode_marker` | areaid.diode | none |
| `boundary` | boundary (235/4) | prBoundary (189/4) |

A kit leaves out a layer role that it has no layer for. The tiler draws MOS arrays once a kit has `diffusion`, `tap`, `gate`, `contact`, `well`, `p_implant` and `boundary`, and MIM arrays once it has `mim` too. Otherwise the cell is netlisted only and `make` prints why. Where a kit has a local interconnect, the unit lands its contacts on it and a row of `strap_contact` cuts reaches the strap metal. Where it has none, `strap_contact` is the contact itself and the strap metal lies on the contacts.

| rule role | sets | SKY130 | SG13G2 |
|---|---|---|---|
| `contact`, `contact_space` | contact size and space | licon.1, licon.2 | Cnt_a, Cnt_b |
| `contact_to_gate` | diffusion contact to gate | licon.11 | Cnt_f |
| `diffusion_enclosure`, `diffusion_end_enclosure` | diffusion around a contact, along and across the channel | licon.5a, licon.5c | Cnt_c, Cnt_c |
| `diffusion_past_gate`, `diffusion_space` | source and drain length, diffusion space | poly.7, difftap.3 | Act_c, Act_b |
| `gate_endcap`, `gate_to_diffusion` | gate past the diffusion, gate strap to diffusion | poly.8, poly.4 | Gat_c, Gat_d |
| `gate_contact_enclosure` | poly around a gate contact | licon.8a | Cnt_d |
| `tap_enclosure` | ring tap around its contacts | licon.7 | Cnt_c |
| `implant_enclosure` | implant around diffusion and tap | nsd.5 | pSD_c |
| `well_tap_enclosure` | n-well around an n-tap ring | difftap.10 | NW_e (NW_e1 for thick oxide) |
| `local_end_enclosure`, `local_area`, `local_space` | li over a contact column | li.5, li.6, li.3 | none |
| `strap_contact`, `strap_contact_space` | cut under the strap metal | ct.1, ct.2 | Cnt_a, Cnt_b |
| `strap_contact_enclosure`, `strap_contact_end_enclosure` | strap metal around that cut | m1.4, m1.5 | M1_c, M1_c1 |
| `strap_width`, `strap_space` | strap metal | m1.1, m1.2 | M1_a, M1_b |
| `strap_cut`, `strap_cut_enclosure` | cut from strap to drop metal | via.1a, via.5a | V1_a, V1_c1 |
| `drop_cut_enclosure`, `drop_cut_side_enclosure` | drop metal around a cut, at an end and at a side | m2.5, m2.5 | Mn_c1, Mn_c |
| `drop_width`, `drop_space`, `drop_area` | drop metal | m2.1, m2.2, m2.6 | Mn_a, Mn_b, Mn_d |
| `well_space`, `cell_space` | space between two cells of a block that both hold a well, and between any other two | nwell.2a, nwell.2a | NW_b1, TGO_e |
| `tap_reach` | farthest a diffusion may lie from a tap contact before a tap strip is added | lu.2 | LU_b |
| `oxide_enclosure`, `oxide_gate_enclosure` | thick-oxide marker around diffusion and gate | none | TGO_a, TGO_c |
| `oxide_space`, `oxide_gate_space` | marker to thin diffusion and gate | none | TGO_b, TGO_d |

Both kits give the MIM roles (`mim_width` to `drop_lower_cut_enclosure`), and SG13G2 adds `stack_cut_enclosure`, `stack_metal_width` and `stack_metal_area` for the pads of its via stack. The low-threshold roles (`threshold_width` and the rest) are SKY130's alone. A device kind may give a role a rule of its own in its `roles`, as the thick-oxide kinds of SG13G2 do for `well_tap_enclosure`. `kit.role("name", kind)` returns the value in um and `kit.role_nm()` the value in nm on the grid. A role, layer or rule that the kit does not have stops with a `KitError` that names it.

The unit also needs a contact across W, so W must be at least `contact` plus twice `diffusion_end_enclosure`. On SG13G2 that is 0.3 um, over the 0.15 um that the thin-oxide models allow, and the least SG13G2 units of the library are 0.3 um wide.

`tools/view_digests.py` writes the SHA-256 of every SKY130 netlist and layout of the filter and the library, and `tests/test_view_digests.py` builds them again and compares. The file in `tests/cases/sky130_views.sha256` was made from the build before the drawing code took its rules from roles, so the change left every SKY130 view byte for byte as it was. A change that is meant to alter a SKY130 view writes the file again and says so in its commit.

## Results

The figures below come from `.ci/run` on a clean clone of commit 6022bd0 with an empty HOME, which took 9 min 4 s in all. Its `make test` ran the unit tests (856 passed), the own layout checks, `signoff run signoff/tau_lpf_sky130.toml` (164 s), `signoff run signoff/tau_lpf_sg13g2.toml` (170 s), `signoff run signoff/geode_sky130.toml` (10 s), `signoff run signoff/geode_sg13g2.toml` (9 s) and `signoff run examples/mirror/mirror.toml` (4 s). Both filter runs end SIGNOFF PASS: drc, lvs and pex pass on `tau_lpf` and its 17 cells on SKY130 and 13 cells on SG13G2, the three planted faults of each are caught, and every row of the specification is met on the extracted filter at every corner, with the 30-sample mismatch run. The filter's figures on both kits are in `designs/tau_lpf/README.md`. Both library runs end SIGNOFF PASS, `nmirror_big` with its tap strip among the SKY130 cells and the least unit of each of the four device kinds among the SG13G2 cells, the ratio rows at 0.5, 3 and 0.99998 on SG13G2 over tt, slow_hot and fast_cold. The example configuration ends SIGNOFF PASS.

| cell of the filter | what it is | area (um²) | wiring capacitance (fF) |
|---|---|---|---|
| `tau_quad` | loop M1 to M4, 2/1 um units 2:5:5:2 | 624.5 | 171.7 |
| `nmirror` | NMOS 1:2:2:1, 11.5/7 um units, the sinks | 2013.8 | 163.5 |
| `pmirror` | PMOS 1:1:1, 5/10 um units, the I0 sources | 1011.7 | 207.3 |
| `stage` | interstage PMOS pair, 50/0.5 um | 366.0 | 94.5 |
| `refmirror` | NMOS 1:1 at IREF, 5/5 um units | 430.4 | 33.7 |
| `refsource` | PMOS 1:1:1 from IREF, 5/5 um units | 565.5 | 122.4 |
| `follower_gate` | follower gate diode, 1/8 um | 210.6 | 14.5 |
| `follower` | follower, 10/1 um | 172.5 | 20.0 |
| `shunt` | shunt, 20/0.5 um | 167.9 | 18.4 |
| `leak_diode` | n+ junction diode of 6.5 by 7.0 um, which leaks out of PB | 84.7 | 3.4 |
| `tau_cascode` | cascodes MC1 to MC4, 20/0.5 um nfet_01v8_lvt each | 358.1 | 89.6 |
| `stage_cascode` | interstage cascodes MCD and MCO, 50/0.35 um pfet_01v8_lvt each | 374.4 | 116.5 |
| `tau_caps` | C1 and C2, four 15.5 um MIM units each, 16 strip dummies on R | 3116.4 | 84.6 |
| `tau_cell` | block: `tau_quad` and, at its right, `tau_cascode` | 1752.4 | 321.2 |
| `regulator` | block: `refmirror` and `refsource` over `follower_gate`, `follower` and `shunt` | 2392.4 | 246.3 |
| `interstage` | block: `stage_cascode` over `stage` | 933.0 | 224.7 |
| `i0_sources` | block: `pmirror` over `leak_diode` | 1809.8 | 235.5 |
| `tau_lpf` | the filter, three rows with the array at the right of the top row | 17,623.0 | 1759.4 |

The couplings that `signoff extract` gives from IN to the outputs of equal ratio are 20.28 and 20.33 fF in `nmirror` (OUT1, OUT2) with its 11.5/7 um units, and 13.03 and 12.95 fF in `pmirror`. `tools/coupling.py` sums these from the extracted netlist, and a unit test holds the IN couplings of each pair within 10 % of each other. As a second look at the figure, `tools/drawn_coupling.py` estimates IN to OUT1 of `nmirror` from the drawn geometry and the coefficients of Magic's sky130A tech file, and gives 20.67 fF against the 20.28 fF extracted (+1.9 %). Its one fitted constant is the fringe spread factor, which was matched to Magic on single strips. In `nmirror` the unpaired OUT3 lies beside OUT1 and the rail beside OUT2, so only their couplings to IN are matched.

These commands, run after `make` in the project's root, give the coupling figures above:

```sh
signoff extract signoff/tau_lpf_sky130.toml nmirror pmirror
python3 tools/coupling.py build/extracted/nmirror.spice IN OUT1 OUT2
python3 tools/coupling.py build/extracted/pmirror.spice IN OUT1 OUT2
python3 tools/drawn_coupling.py build/sky130/gds/nmirror.gds IN OUT1
```

The library cells are held to DRC and LVS, and `designs/library/benches/ratio.sp` measures the current ratio of three of the mirrors with each output held at its diode's voltage. The rows hold each ratio within 1 % at tt, slow_cold and fast_hot.

| cell | what it is | area (um²) | wiring capacitance (fF) | ratio at every corner |
|---|---|---|---|---|
| `quad` | NMOS quad, 1.5 / 1 um, 2 fingers | 247.5 | 59.0 | |
| `pquad` | PMOS quad, 2 / 0.5 um, 2 fingers | 235.0 | 89.6 | |
| `nmirror_min` | NMOS 1:3 of minimum units, 0.42 / 0.15 um | 140.1 | 22.3 | 3.00 |
| `nmirror_21` | NMOS 2:1, 3 / 0.5 um, 3 fingers | 216.3 | 32.4 | 0.500 |
| `pmirror_wide` | PMOS 1:1, 20 / 1 um, 3 fingers | 935.8 | 177.3 | 1.00 |
| `nmirror_big` | NMOS 1:1, 20 / 4 um, 3 fingers, with a tap strip in its channel | 2614.0 | 113.6 | |
| `pone_row` | one PMOS device in a single row | 91.6 | 25.6 | |
| `mirror_chain` | block: `nmirror_21` over `pmirror_wide` drawn mirrored, joined at MID | 1482.8 | 250.3 | |

`nmirror_big` is 55.8 by 46.8 um. With the ring as its only p-tap, n-diffusion in its middle lay up to 21.2 um from a tap, over Magic's LU.2. The tap strip across its channel (Layout, above) brings every point within 15 um, and the cell passes Magic's rules.

The design review of the plan and the cases it found are in `doc/design_review.rst`.
