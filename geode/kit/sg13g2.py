"""IHP SG13G2 (ihp-sg13g2)"""

NAME = "sg13g2"
PDK = "ihp-sg13g2"
SIGNOFF = "ihp-sg13g2"
SUPPLY = 1.2

# The drawing roles of this kit are not written yet, so its cells are netlisted only
LAYERS = {}
LABELS = {}
PINS = {}

# Design rules in um, under the names of the kit's rule manual
RULES = {
    "grid": 0.005,
    "Act_a": 0.15,            # Activ width
    "Gat_a": 0.13,            # GatPoly width over Activ
    "Gat_a3": 0.45,           # GatPoly width over Activ, thick-oxide NMOS
    "Gat_a4": 0.4,            # GatPoly width over Activ, thick-oxide PMOS
    "nmosHV_minW": 0.3,       # thick-oxide NMOS width, from the kit's PCell table
    "pmosHV_minW": 0.3,       # thick-oxide PMOS width, from the kit's PCell table
    "Mim_a": 1.14,            # MIM width
    "Mim_g": 5625.0,          # MIM area, at most, in um2
}

# Devices and their models. The MOS models are subcircuits whose sizes are in metres and whose fingers are ng.
DEVICES = {
    "nmos": {"family": "mos", "model": "sg13_lv_nmos", "prefix": "X", "well": None,
             "sizes": "w={w}u l={l}u ng=1", "wmin": RULES["Act_a"], "lmin": RULES["Gat_a"]},
    "pmos": {"family": "mos", "model": "sg13_lv_pmos", "prefix": "X", "well": "nwell",
             "sizes": "w={w}u l={l}u ng=1", "wmin": RULES["Act_a"], "lmin": RULES["Gat_a"]},
    "nmos_hv": {"family": "mos", "model": "sg13_hv_nmos", "prefix": "X", "well": None, "oxide": "ThickGateOx",
                "sizes": "w={w}u l={l}u ng=1", "wmin": RULES["nmosHV_minW"], "lmin": RULES["Gat_a3"]},
    "pmos_hv": {"family": "mos", "model": "sg13_hv_pmos", "prefix": "X", "well": "nwell", "oxide": "ThickGateOx",
                "sizes": "w={w}u l={l}u ng=1", "wmin": RULES["pmosHV_minW"], "lmin": RULES["Gat_a4"]},
    "mim": {"family": "mim", "model": "cap_cmim", "prefix": "X", "sizes": "w={w}u l={l}u",
            "wmin": RULES["Mim_a"], "lmin": RULES["Mim_a"], "wmax": None, "lmax": None, "amax": RULES["Mim_g"]},
}

STRAP = None
DROP = None
CUT = None
