"""IHP SG13G2 (ihp-sg13g2)"""

NAME = "sg13g2"
PDK = "ihp-sg13g2"
SIGNOFF = "ihp-sg13g2"
SUPPLY = 1.2

# The drawing roles of this kit are not written yet, so its cells are netlisted only
LAYERS = {}
LAYER_ROLES = {}
LABELS = {}
PINS = {}
UNDER_MIM = ()

# Design rules in um, under the names of the kit's rule manual
RULES = {
    "grid": 0.005,
    "Act_a": 0.15,            # Activ width
    "Act_c": 0.23,            # Activ extension past GatPoly, drain and source
    "Cnt_a": 0.16,            # Cont size
    "Cnt_c": 0.07,            # Activ enclosure of Cont
    "Cnt_f": 0.11,            # Cont on Activ to GatPoly
    "Gat_a": 0.13,            # GatPoly width over Activ
    "Gat_a3": 0.45,           # GatPoly width over Activ, thick-oxide NMOS
    "Gat_a4": 0.4,            # GatPoly width over Activ, thick-oxide PMOS
    "nmosHV_minW": 0.3,       # thick-oxide NMOS width, from the kit's PCell table
    "pmosHV_minW": 0.3,       # thick-oxide PMOS width, from the kit's PCell table
    "Mim_a": 1.14,            # MIM width
    "Mim_g": 5625.0,          # MIM area, at most, in um2
}

# Drawing roles, each the name of a rule above
ROLES = {
    "contact": "Cnt_a",
    "contact_to_gate": "Cnt_f",
    "diffusion_enclosure": "Cnt_c",
    "diffusion_past_gate": "Act_c",
}

# Devices and their models. The MOS models are subcircuits whose sizes are in metres and whose fingers are ng.
# The models compute junctions of their own only where as is 0, so every instance gives all four.
MOS_SIZES = "w={w}u l={l}u ng=1 ad={drain_area}p as={source_area}p pd={drain_perimeter}u ps={source_perimeter}u"
DEVICES = {
    "nmos": {"family": "mos", "model": "sg13_lv_nmos", "prefix": "X", "well": None,
             "sizes": MOS_SIZES, "wmin": RULES["Act_a"], "lmin": RULES["Gat_a"]},
    "pmos": {"family": "mos", "model": "sg13_lv_pmos", "prefix": "X", "well": "nwell",
             "sizes": MOS_SIZES, "wmin": RULES["Act_a"], "lmin": RULES["Gat_a"]},
    "nmos_hv": {"family": "mos", "model": "sg13_hv_nmos", "prefix": "X", "well": None, "oxide": "ThickGateOx",
                "sizes": MOS_SIZES, "wmin": RULES["nmosHV_minW"], "lmin": RULES["Gat_a3"]},
    "pmos_hv": {"family": "mos", "model": "sg13_hv_pmos", "prefix": "X", "well": "nwell", "oxide": "ThickGateOx",
                "sizes": MOS_SIZES, "wmin": RULES["pmosHV_minW"], "lmin": RULES["Gat_a4"]},
    "mim": {"family": "mim", "model": "cap_cmim", "prefix": "X", "sizes": "w={w}u l={l}u",
            "wmin": RULES["Mim_a"], "lmin": RULES["Mim_a"], "wmax": None, "lmax": None, "amax": RULES["Mim_g"]},
}

STRAP = None
DROP = None
CUT = None

# Small-signal parameters of a MOS at an operating point, as ngspice names them for the kit's PSP models (OSDI).
# The off-diagonal terms of the capacitance matrix are written as -dQi/dVj, and the gate overlaps stand apart.
OPERATING_POINT = {
    "device": "n.{path}.n{model}",
    "parameters": {"gm": "gm", "gmbs": "gmb", "gds": "gds", "vds": "vds", "drain_junction": "cjd",
                   "source_junction": "cjs", "gate_source_overlap": "cgsol", "gate_drain_overlap": "cgdol",
                   **{f"c{row}{column}": f"c{row}{column}" for row in "gdsb" for column in "gdsb"}},
    "matrix_sign": -1,
    "reversed_frame": False,
}
