"""IHP SG13G2 (ihp-sg13g2)"""

NAME = "sg13g2"
PDK = "ihp-sg13g2"
SIGNOFF = "ihp-sg13g2"
SUPPLY = 1.2

# GDS layers as (layer, datatype), under their names in the kit's KLayout layer properties (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "MIM": (36, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
    "prBoundary": (189, 4),
}

# Layers by the part they play in the tiler and the project's checks. N+ has no layer of its own: it is Activ
# outside pSD.
LAYER_ROLES = {
    "diffusion": "Activ",
    "tap": "Activ",
    "gate": "GatPoly",
    "contact": "Cont",        # from Activ and GatPoly straight to Metal1
    "well": "NWell",
    "p_implant": "pSD",
    "oxide": "ThickGateOx",
    "mim": "MIM",             # MIM top plate, over its Metal5 bottom plate
    "boundary": "prBoundary",
}
UNDER_MIM = ()

# Text and pin layers for port labels, by the metal they name
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25)}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2)}

# Design rules in um, under the names of the kit's PCell tech table (sg13g2_tech.json), which writes the layout
# rules' NW.c as NW_c. Mn_ rules hold for Metal2 to Metal5.
RULES = {
    "grid": 0.005,
    "NW_b1": 1.8,             # PWell width between NWell regions of different nets
    "NW_c": 0.31,             # NWell enclosure of P+Activ
    "NW_c1": 0.62,            # NWell enclosure of P+Activ inside ThickGateOx
    "NW_e": 0.24,             # NWell enclosure of an NWell tie
    "NW_e1": 0.62,            # NWell enclosure of an NWell tie inside ThickGateOx
    "Act_a": 0.15,            # Activ width
    "Act_b": 0.21,            # Activ space
    "Act_c": 0.23,            # Activ extension past GatPoly, drain and source
    "TGO_a": 0.27,            # ThickGateOx extension over Activ
    "TGO_b": 0.27,            # ThickGateOx space to Activ outside it
    "TGO_c": 0.34,            # ThickGateOx extension over GatPoly over Activ
    "TGO_d": 0.34,            # ThickGateOx space to GatPoly over Activ outside it
    "TGO_e": 0.86,            # ThickGateOx space
    "TGO_f": 0.86,            # ThickGateOx width
    "Gat_a": 0.13,            # GatPoly width over Activ
    "Gat_a3": 0.45,           # GatPoly width over Activ, thick-oxide NMOS
    "Gat_a4": 0.4,            # GatPoly width over Activ, thick-oxide PMOS
    "Gat_b": 0.18,            # GatPoly space
    "Gat_c": 0.18,            # GatPoly extension past Activ (end cap)
    "Gat_d": 0.07,            # GatPoly space to Activ
    "pSD_c": 0.18,            # pSD enclosure of P+Activ in NWell
    "pSD_c1": 0.03,           # pSD enclosure of P+Activ in PWell
    "pSD_d": 0.18,            # pSD space to N+Activ in PWell
    "pSD_i": 0.3,             # pSD enclosure of a PMOS gate
    "pSD_i1": 0.4,            # pSD enclosure of a PMOS gate inside ThickGateOx
    "pSD_j": 0.3,             # pSD space to an NMOS gate
    "pSD_j1": 0.4,            # pSD space to an NMOS gate inside ThickGateOx
    "Cnt_a": 0.16,            # Cont size
    "Cnt_b": 0.18,            # Cont space
    "Cnt_c": 0.07,            # Activ enclosure of Cont
    "Cnt_d": 0.07,            # GatPoly enclosure of Cont
    "Cnt_e": 0.14,            # Cont on GatPoly to Activ
    "Cnt_f": 0.11,            # Cont on Activ to GatPoly
    "Cnt_g1": 0.09,           # pSD space to Cont on N+Activ
    "Cnt_g2": 0.09,           # pSD overlap of Cont on P+Activ
    "M1_e": 0.22,             # Metal1 space beside a line wider than M1_e_w over a run above M1_e_cr
    "M1_e_w": 0.3,
    "M1_e_cr": 1.0,
    "M1_f": 0.6,              # Metal1 space beside a line wider than M1_f_w over a run above M1_f_cr
    "M1_f_w": 10.0,
    "M1_f_cr": 10.0,
    "M1_a": 0.16,             # Metal1 width
    "M1_b": 0.18,             # Metal1 space
    "M1_c": 0.0,              # Metal1 enclosure of Cont
    "M1_c1": 0.05,            # Metal1 enclosure of Cont, at an end
    "V1_a": 0.19,             # Via1 size
    "V1_b": 0.22,             # Via1 space
    "V1_c1": 0.05,            # Metal1 enclosure of Via1, at an end
    "Mn_a": 0.2,              # Metal2 width
    "Mn_b": 0.21,             # Metal2 space
    "Mn_c": 0.005,            # Metal2 enclosure of Via1
    "Mn_c1": 0.05,            # Metal2 enclosure of Via1, at an end
    "Mn_d": 0.144,            # Metal2 to Metal5 area, in um2
    "Mn_e": 0.24,             # Metal2 to Metal5 space beside a line wider than Mn_e_w over a run above Mn_e_cr
    "Mn_e_w": 0.39,
    "Mn_e_cr": 1.0,
    "Mn_f": 0.6,              # Metal2 to Metal5 space beside a line wider than Mn_f_w over a run above Mn_f_cr
    "Mn_f_w": 10.0,
    "Mn_f_cr": 10.0,
    "Vn_a": 0.19,             # Via2 to Via4 size
    "Vn_b": 0.22,             # Via2 to Via4 space
    "Vn_c1": 0.05,            # enclosure of Via2 to Via4 by the metal below, at an end
    "TV1_a": 0.42,            # TopVia1 size
    "TV1_b": 0.42,            # TopVia1 space
    "TV1_c": 0.1,             # Metal5 enclosure of TopVia1
    "TV1_d": 0.42,            # TopMetal1 enclosure of TopVia1
    "TM1_a": 1.64,            # TopMetal1 width
    "TM1_b": 1.64,            # TopMetal1 space
    "TM2_bR": 5.0,            # TopMetal2 space beside a line wider than TM2_bR_w over a run above TM2_bR_cr
    "TM2_bR_w": 5.0,
    "TM2_bR_cr": 50.0,
    "LU_b": 20.0,             # N+Activ in PWell to a substrate tie, at most
    "nmosHV_minW": 0.3,       # thick-oxide NMOS width, from the kit's PCell table
    "pmosHV_minW": 0.3,       # thick-oxide PMOS width, from the kit's PCell table
    "Mim_a": 1.14,            # MIM width
    "Mim_b": 0.6,             # MIM space
    "Mim_c": 0.6,             # Metal5 enclosure of MIM
    "Mim_d": 0.36,            # MIM enclosure of TopVia1
    "Mim_e": 0.6,             # TopMetal1 space to MIM
    "Mim_g": 5625.0,          # MIM area, at most, in um2
}

# Drawing roles, each the name of a rule above
ROLES = {
    # MOS unit and tap ring
    "contact": "Cnt_a",
    "contact_space": "Cnt_b",
    "contact_to_gate": "Cnt_f",
    "diffusion_enclosure": "Cnt_c",
    "diffusion_end_enclosure": "Cnt_c",
    "diffusion_past_gate": "Act_c",
    "diffusion_space": "Act_b",
    "gate_to_diffusion": "Gat_d",
    "gate_endcap": "Gat_c",
    "gate_contact_enclosure": "Cnt_d",
    "tap_enclosure": "Cnt_c",
    "implant_enclosure": "pSD_c",
    "well_tap_enclosure": "NW_e",
    # straps, drops and channels
    "strap_contact": "Cnt_a",
    "strap_contact_space": "Cnt_b",
    "strap_contact_enclosure": "M1_c",
    "strap_contact_end_enclosure": "M1_c1",
    "strap_width": "M1_a",
    "strap_space": "M1_b",
    "strap_cut": "V1_a",
    "strap_cut_enclosure": "V1_c1",
    "drop_cut_enclosure": "Mn_c1",
    "drop_cut_side_enclosure": "Mn_c",
    "drop_width": "Mn_a",
    "drop_space": "Mn_b",
    "drop_area": "Mn_d",
    # cells side by side: NW_b1 where both hold a well, whose nets the tiler does not compare, and TGO_e otherwise,
    # which also keeps the well-to-tie, pSD and Activ spaces across the gap
    "well_space": "NW_b1",
    "cell_space": "TGO_e",
    "tap_reach": "LU_b",
    # thick-oxide marker
    "oxide_enclosure": "TGO_a",
    "oxide_gate_enclosure": "TGO_c",
    "oxide_space": "TGO_b",
    "oxide_gate_space": "TGO_d",
    # MIM array: cap_cmim from MIM on Metal5, reached from TopMetal1 through TopVia1. The rules give no space from
    # a TopVia1 beside a MIM to it, so it keeps the distance that MIM.d keeps inside one.
    "mim_width": "Mim_a",
    "mim_space": "Mim_b",
    "mim_bottom_enclosure": "Mim_c",
    "mim_cut_enclosure": "Mim_d",
    "mim_to_cut": "Mim_d",
    "mim_to_metal": "Mim_c",
    "bottom_metal_width": "Mn_a",
    "bottom_metal_space": "Mn_e",
    "bottom_metal_wide_space": "Mn_f",
    "top_cut": "TV1_a",
    "top_cut_space": "TV1_b",
    "top_cut_enclosure": "TV1_c",
    "top_metal_width": "TM1_a",
    "top_metal_space": "TM1_b",
    "top_metal_cut_enclosure": "TV1_d",
    "lower_cut": "Vn_a",
    "drop_lower_cut_enclosure": "Vn_c1",
    "stack_cut_enclosure": "Vn_c1",
    "stack_metal_width": "Mn_a",
    "stack_metal_area": "Mn_d",
}

# Roles of the thick-oxide devices where their rules differ
THICK = {"well_tap_enclosure": "NW_e1"}

# Devices and their models. The MOS models are subcircuits whose sizes are in metres and whose fingers are ng.
# The models compute junctions of their own only where as is 0, so every instance gives all four.
MOS_SIZES = "w={w}u l={l}u ng=1 ad={drain_area}p as={source_area}p pd={drain_perimeter}u ps={source_perimeter}u"
DEVICES = {
    "nmos": {"family": "mos", "model": "sg13_lv_nmos", "prefix": "X", "well": None, "implant": None, "tap_implant": "pSD",
             "sizes": MOS_SIZES, "wmin": RULES["Act_a"], "lmin": RULES["Gat_a"]},
    "pmos": {"family": "mos", "model": "sg13_lv_pmos", "prefix": "X", "well": "NWell", "implant": "pSD", "tap_implant": None,
             "sizes": MOS_SIZES, "wmin": RULES["Act_a"], "lmin": RULES["Gat_a"]},
    "nmos_hv": {"family": "mos", "model": "sg13_hv_nmos", "prefix": "X", "well": None, "oxide": "ThickGateOx",
                "implant": None, "tap_implant": "pSD", "roles": THICK,
                "sizes": MOS_SIZES, "wmin": RULES["nmosHV_minW"], "lmin": RULES["Gat_a3"]},
    "pmos_hv": {"family": "mos", "model": "sg13_hv_pmos", "prefix": "X", "well": "NWell", "oxide": "ThickGateOx",
                "implant": "pSD", "tap_implant": None, "roles": THICK,
                "sizes": MOS_SIZES, "wmin": RULES["pmosHV_minW"], "lmin": RULES["Gat_a4"]},
    # The top plate (MIM, reached from TopMetal1 through TopVia1) is the first terminal and the Metal5 bottom plate
    # the second. Exits go down to Metal2 through Via4, Via3 and Via2.
    "mim": {"family": "mim", "model": "cap_cmim", "prefix": "X", "sizes": "w={w}u l={l}u", "plate": "MIM",
            "top": "TopMetal1", "cut": "TopVia1", "bottom": "Metal5", "lower_cut": "Via2",
            "stack": [("Via4", "Metal4"), ("Via3", "Metal3")],
            "wmin": RULES["Mim_a"], "lmin": RULES["Mim_a"], "wmax": None, "lmax": None, "amax": RULES["Mim_g"]},
}

# Wiring roles: the metal of straps and channel tracks, the metal of drops, and the cut between them
STRAP = "Metal1"
DROP = "Metal2"
CUT = "Via1"

# Small-signal parameters of a MOS at an operating point, as ngspice names them for the kit's PSP models (OSDI).
# The off-diagonal terms of the capacitance matrix are written as -dQi/dVj, and the gate overlaps stand apart.
# Every value, the junctions too, is given in the frame where the device runs forward, whichever way its drain and
# source are named.
OPERATING_POINT = {
    "device": "n.{path}.n{model}",
    "parameters": {"gm": "gm", "gmbs": "gmb", "gds": "gds", "vds": "vds", "drain_junction": "cjd",
                   "source_junction": "cjs", "gate_source_overlap": "cgsol", "gate_drain_overlap": "cgdol",
                   **{f"c{row}{column}": f"c{row}{column}" for row in "gdsb" for column in "gdsb"}},
    "matrix_sign": -1,
    "reversed_frame": False,
}
