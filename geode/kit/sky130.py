"""SkyWater SKY130 (sky130A)"""

NAME = "sky130"
PDK = "sky130A"
SIGNOFF = "sky130"
SUPPLY = 1.8

# GDS layers as (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "lvtn": (125, 44),
    "areaid.diode": (81, 23),
    "boundary": (235, 4),
}

# Layers by the part they play in the tiler and the project's checks
LAYER_ROLES = {
    "diffusion": "diff",      # MOS source and drain
    "tap": "tap",             # bulk ties
    "gate": "poly",
    "contact": "licon",       # from diffusion, tap and poly to the first metal
    "local": "li",            # the first metal, under the strap metal
    "local_contact": "mcon",  # from li to met1
    "gate_contact_implant": "npc",
    "well": "nwell",
    "p_implant": "psdm",
    "n_implant": "nsdm",
    "mim": "capm",            # MIM top plate
    "diode_marker": "areaid.diode",  # over the diffusion of a junction diode
    "boundary": "boundary",   # cell outline (prBoundary)
}

# capm.10: the layers that capm may not overlap. Neither deck that signoff runs holds this rule.
UNDER_MIM = ("nwell", "diff", "tap", "poly", "li", "met1")

# Text layers for port labels, by the metal they name
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Design rules in um, under the names of the kit's rule manual
RULES = {
    "grid": 0.005,
    "nwell.1": 0.84,          # nwell width
    "nwell.2a": 1.27,         # nwell spacing
    "difftap.1": 0.15,        # diff and tap width
    "difftap.3": 0.27,        # diff and tap spacing
    "difftap.8": 0.18,        # nwell enclosure of p+ diffusion
    "difftap.9": 0.34,        # nwell spacing to n+ diffusion
    "difftap.10": 0.18,       # nwell enclosure of n+ tap
    "difftap.11": 0.13,       # p+ tap spacing to nwell
    "poly.1a": 0.15,          # poly width
    "poly.2": 0.21,           # poly spacing
    "poly.4": 0.075,          # poly spacing to diffusion
    "poly.7": 0.25,           # diffusion extension past the gate
    "poly.8": 0.13,           # poly extension past diffusion
    "licon.1": 0.17,          # contact size
    "licon.2": 0.17,          # contact spacing
    "licon.5a": 0.04,         # diffusion enclosure of contact
    "licon.5c": 0.06,         # diffusion enclosure of contact, one direction
    "licon.7": 0.12,          # tap enclosure of contact, one direction
    "licon.8": 0.05,          # poly enclosure of contact
    "licon.8a": 0.08,         # poly enclosure of contact, one direction
    "licon.11": 0.055,        # diffusion contact to gate
    "licon.14": 0.19,         # poly contact to diffusion
    "licon.15": 0.1,          # npc enclosure of poly contact
    "npc.1": 0.27,            # npc width
    "nsd.1": 0.38,            # implant width and spacing
    "nsd.5": 0.125,           # implant enclosure of diffusion
    "li.1": 0.17,             # li width
    "li.3": 0.17,             # li spacing
    "li.5": 0.08,             # li enclosure of contact, one direction
    "li.6": 0.0561,           # li minimum area, in um2
    "ct.1": 0.17,             # mcon size
    "ct.2": 0.19,             # mcon spacing
    "m1.1": 0.14,             # met1 width
    "m1.2": 0.14,             # met1 spacing
    "m1.4": 0.03,             # met1 enclosure of mcon
    "m1.5": 0.06,             # met1 enclosure of mcon, adjacent edges
    "via.1a": 0.15,           # via1 size
    "via.2": 0.17,            # via1 spacing
    "via.5a": 0.085,          # met1 enclosure of via1, adjacent edges
    "m2.1": 0.14,             # met2 width
    "m2.2": 0.14,             # met2 spacing
    "m2.5": 0.085,            # met2 enclosure of via1, adjacent edges
    "m2.6": 0.0676,           # met2 minimum area, in um2
    "via2.1a": 0.2,           # via2 size
    "via2.2": 0.2,            # via2 spacing
    "via2.4": 0.04,           # met2 enclosure of via2
    "via2.5": 0.085,          # met2 enclosure of via2, adjacent edges
    "m3.1": 0.3,              # met3 width
    "m3.2": 0.3,              # met3 spacing
    "m3.3cd": 0.4,            # met3 spacing to met3 wider than 3 um
    "m3.4": 0.065,            # met3 enclosure of via2
    "m3.6": 0.24,             # met3 minimum area, in um2
    "via3.1": 0.2,            # via3 size
    "via3.2": 0.2,            # via3 spacing
    "via3.4": 0.06,           # met3 enclosure of via3
    "via3.5": 0.09,           # met3 enclosure of via3, adjacent edges
    "m4.1": 0.3,              # met4 width
    "m4.2": 0.3,              # met4 spacing
    "m4.3": 0.065,            # met4 enclosure of via3
    "m4.4a": 0.24,            # met4 minimum area, in um2
    "capm.1": 1.0,            # capm width
    "capm.2a": 0.84,          # capm spacing
    "capm.2b": 1.2,           # spacing of the met3 bottom plates
    "capm.3": 0.14,           # met3 enclosure of capm
    "capm.4": 0.14,           # capm enclosure of via3
    "capm.5": 0.14,           # capm spacing to via3
    "capm.8": 0.1,            # capm spacing to via2
    # capm spacing to met3 that it does not overlap. The KLayout deck asks 0.5 um and Magic's rules 1.34 um, and
    # both run at sign-off, so the larger holds.
    "capm.11": 1.34,
    "lvtn.1a": 0.38,          # lvtn width
    "lvtn.2": 0.38,           # lvtn spacing
    "lvtn.4b": 0.18,          # lvtn enclosure of a gate; neither deck checks it
    "lu.2": 15.0,             # diffusion to a tap contact of the other type, at most (Magic's LU.2 and LU.3)
}

# Drawing roles, each the name of a rule above
ROLES = {
    # MOS unit and tap ring
    "contact": "licon.1",
    "contact_space": "licon.2",
    "contact_to_gate": "licon.11",
    "diffusion_enclosure": "licon.5a",
    "diffusion_end_enclosure": "licon.5c",
    "diffusion_past_gate": "poly.7",
    "diffusion_space": "difftap.3",
    "gate_to_diffusion": "poly.4",
    "gate_endcap": "poly.8",
    "gate_contact_enclosure": "licon.8a",
    "gate_contact_implant_enclosure": "licon.15",
    "tap_enclosure": "licon.7",
    "implant_enclosure": "nsd.5",
    "well_tap_enclosure": "difftap.10",
    "local_end_enclosure": "li.5",
    "local_area": "li.6",
    "local_space": "li.3",
    # straps, drops and channels
    "strap_contact": "ct.1",
    "strap_contact_space": "ct.2",
    "strap_contact_enclosure": "m1.4",
    "strap_contact_end_enclosure": "m1.5",
    "strap_width": "m1.1",
    "strap_space": "m1.2",
    "strap_cut": "via.1a",
    "strap_cut_enclosure": "via.5a",
    "drop_cut_enclosure": "m2.5",
    "drop_cut_side_enclosure": "m2.5",
    "drop_width": "m2.1",
    "drop_space": "m2.2",
    "drop_area": "m2.6",
    "well_space": "nwell.2a",
    "cell_space": "nwell.2a",
    "tap_reach": "lu.2",
    # low-threshold implant and MIM array
    "threshold_width": "lvtn.1a",
    "threshold_space": "lvtn.2",
    "threshold_gate_enclosure": "lvtn.4b",
    "mim_width": "capm.1",
    "mim_space": "capm.2a",
    "mim_bottom_enclosure": "capm.3",
    "mim_cut_enclosure": "capm.4",
    "mim_to_cut": "capm.5",
    "mim_to_lower_cut": "capm.8",
    "mim_to_metal": "capm.11",
    "bottom_metal_width": "m3.1",
    "bottom_metal_space": "m3.2",
    "bottom_metal_wide_space": "m3.3cd",
    "bottom_metal_lower_cut_enclosure": "m3.4",
    "bottom_metal_area": "m3.6",
    "top_cut": "via3.1",
    "top_cut_space": "via3.2",
    "top_cut_enclosure": "via3.5",
    "top_metal_width": "m4.1",
    "top_metal_space": "m4.2",
    "top_metal_cut_enclosure": "m4.3",
    "top_metal_area": "m4.4a",
    "lower_cut": "via2.1a",
    "lower_cut_space": "via2.2",
    "drop_lower_cut_enclosure": "via2.5",
}

# Devices and their models. Junction areas and perimeters are in um2 and um, as Magic writes them.
MOS_SIZES = "W={w} L={l} nf=1 ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}"
DEVICES = {
    "nmos": {"family": "mos", "model": "sky130_fd_pr__nfet_01v8", "prefix": "X", "sizes": MOS_SIZES, "implant": "nsdm",
             "well": None, "tap_implant": "psdm", "wmin": 0.42, "lmin": 0.15},
    "pmos": {"family": "mos", "model": "sky130_fd_pr__pfet_01v8", "prefix": "X", "sizes": MOS_SIZES, "implant": "psdm",
             "well": "nwell", "tap_implant": "nsdm", "wmin": 0.42, "lmin": 0.15},
    # Low-threshold devices for the cascodes of the Tau Cell, drawn under one lvtn shape an array
    "nmos_lvt": {"family": "mos", "model": "sky130_fd_pr__nfet_01v8_lvt", "prefix": "X", "sizes": MOS_SIZES,
                 "implant": "nsdm", "well": None, "tap_implant": "psdm", "threshold": "lvtn", "wmin": 0.42, "lmin": 0.15},
    "pmos_lvt": {"family": "mos", "model": "sky130_fd_pr__pfet_01v8_lvt", "prefix": "X", "sizes": MOS_SIZES,
                 "implant": "psdm", "well": "nwell", "tap_implant": "nsdm", "threshold": "lvtn", "wmin": 0.42, "lmin": 0.35},
    # n+ diffusion in the p-well, under the diode marker. The model's subcircuit takes the anode first and its
    # area and perimeter in um2 and um, as Magic writes them.
    "ndiode": {"family": "diode", "model": "sky130_fd_pr__diode_pw2nd_05v5", "prefix": "X",
               "sizes": "area={area} perim={perimeter}", "order": ("A", "K"), "implant": "nsdm", "well": None,
               "tap_implant": "psdm"},
    # The model's first terminal (c0) is the top plate, capm reached from met4 through via3, and the second
    # (c1) the met3 bottom plate, as Magic extracts them. No maximum side is set, because the rule manual
    # gives capm.6 (an aspect ratio) no value and neither Magic's deck nor sky130A_mr.drc checks it.
    "mim": {"family": "mim", "model": "sky130_fd_pr__cap_mim_m3_1", "prefix": "X", "sizes": "W={w} L={l}", "plate": "capm",
            "top": "met4", "cut": "via3", "bottom": "met3", "lower_cut": "via2", "wmin": RULES["capm.1"], "lmin": RULES["capm.1"],
            "wmax": None, "lmax": None, "amax": None},
}

# Wiring roles: the metal of straps and channel tracks, the metal of drops, and the cut between them
STRAP = "met1"
DROP = "met2"
CUT = "via1"

# Small-signal parameters of a MOS at an operating point, as ngspice names them for the kit's BSIM4 models. The
# capacitance matrix is written as dQi/dVj, and a device that runs with drain and source exchanged reports its
# conductances and matrix in that exchanged frame, while its junctions stay with their terminals. The matrix holds
# no gate overlap, so the overlaps come from the model's parameters per width (cf, the outer fringe, is added to
# each side as BSIM4 does) times the instance's width.
OPERATING_POINT = {
    "device": "m.{path}.m{model}",
    "parameters": {"gm": "gm", "gmbs": "gmbs", "gds": "gds", "vds": "vds", "drain_junction": "capbd",
                   "source_junction": "capbs", "width": "w", **{f"c{row}{column}": f"c{row}{column}" for row in "gdsb" for column in "gdsb"}},
    "matrix_sign": 1,
    "reversed_frame": True,
    "overlaps_per_width": {"gate_source_overlap": ("cgso", "cf"), "gate_drain_overlap": ("cgdo", "cf")},
}
