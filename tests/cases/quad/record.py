"""Record the default quad's shapes"""

import pathlib
import sys

import klayout.db as db

HERE = pathlib.Path(__file__).parent
sys.path.insert(0, str(HERE.parents[2]))

from geode import tiler  # noqa: E402
from geode.device import MosUnit  # noqa: E402
from geode.quad import quad  # noqa: E402

HEADER = "# merged shapes of the default quad, written by tests/cases/quad/record.py"

if __name__ == "__main__":
    # tile the quad of tests/test_quad.py and list its merged shapes by layer
    layout, cell, _ = tiler.tile(quad("quad", "sky130", MosUnit("nmos", w=1.5, l=1.0, fingers=2)))
    found = []
    for info in layout.layer_infos():
        region = db.Region(cell.begin_shapes_rec(layout.layer(info))).merged()
        found += [f"{info.layer}/{info.datatype} {polygon.to_dtype(layout.dbu)}" for polygon in region.each()]
    (HERE / "quad.shapes").write_text("\n".join([HEADER, *sorted(found)]) + "\n")
    print(f"wrote {len(found)} shapes to {HERE / 'quad.shapes'}")
