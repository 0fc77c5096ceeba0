# geode-ladder

geode-ladder is a Python library of matched analog primitives for the open PDKs. You describe each primitive once, as a Python object that holds its ports, its devices, a grid of unit slots with dummies and its guard ring. From that one description the library's own netlister writes the SPICE subcircuit and its own tiler writes the GDS through `klayout.db`, so the schematic and the layout cannot drift apart. The kit's PCells are not used. The MOS unit is drawn from the kit's layers and rules, which `geode/kit/sky130.py` holds under the names of the rule manual.

SKY130 (sky130A) is the kit that is built so far. SG13G2 (ihp-sg13g2) follows. The first block is the second-order Tau Cell log-domain low-pass in `designs/tau_lpf`, of which the current mirrors and the translinear quad exist now.

## Getting started

On a fresh machine you need Python 3.11 with the `klayout` module, GNU make, Magic, Netgen and ngspice, and `PDK_ROOT` pointing at the kits. The project also needs `signoff`, the sign-off command that is installed on the machine. It runs the kit's DRC, LVS and extraction and holds every figure against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the package and builds every netlist and layout into `build/` |
| `make test` | runs the unit tests, then `signoff run` on each configuration |

CI calls `.ci/run`, which runs `make test` and prints `signoff/pending`.

## Describing a primitive

```python
import pathlib

from geode.device import MosUnit
from geode.mirror import mirror
from geode import netlist, tiler

unit = MosUnit("nmos", w=3.0, l=4.0, fingers=2)
cell = mirror("nmirror", "sky130", unit, [1, 2, 2, 1])
netlist.write(cell, pathlib.Path("build/nmirror.spice"))
tiler.write(cell, pathlib.Path("build/nmirror.gds"))
```

Each ratio unit of a mirror takes one slot in each of two rows. The second row is the first reversed, so every device's centroid lies at the array's centre for any ratio list, and a dummy closes both ends of each row. Dummies are in the netlist too, with every terminal on the rail. Units are repeated as instances and never carry `m=`. A kit name that does not exist, a unit with a negative or off-grid size, and an empty or zero ratio each stop with an error that says why.

## Layout

A slot is one MOS unit with its source strap below the diffusion and its drain and gate straps above it, all on met1 across the slot. The second row is mirrored, so both rows face a channel of met1 tracks, one for each net. Each strap reaches its track through a met2 drop in a lane of its own, so no two drops can meet. The tie ring (p+ in the substrate around NMOS, n+ in an n-well around PMOS) is the cell's only bulk tie, and the rail's track joins it on both sides. Every port is labelled on its met1 track in the top cell.

## Results

The figures below come from `signoff run signoff/tau_lpf_sky130.toml` on the cells that `make` builds. That run ends SIGNOFF OPEN, with drc, lvs and pex passing on all three cells and the filter's rows open.

| cell | devices (fingers) | area (um²) | wiring capacitance (fF) |
|---|---|---|---|
| `nmirror` | 32, of which 8 dummies | 1040.8 | 119.0 |
| `pmirror` | 20, of which 8 dummies | 643.8 | 133.6 |
| `quad` | 24, of which 8 dummies | 247.5 | 45.7 |

The design review of the plan and the cases it found are in `doc/design_review.rst`.
