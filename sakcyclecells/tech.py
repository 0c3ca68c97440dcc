"""SKY130 technology values"""

import math

# Layer numbers (GDS layer, datatype) from the SKY130 layer map
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "poly_res": (66, 13),
}

# Drawing grid and database unit (um)
GRID = 0.005
DBU = 0.001

# Rule values (um) from the SKY130 periphery rules, thick-oxide forms where they differ
RULES = {
    # diffusion and tap
    "diff_width_hv": 0.29,
    "diff_space_hv": 0.30,
    "tap_width": 0.15,
    "diff_tap_space_hv": 0.37,
    "pdiff_ptap_space_in_nwell": 0.76,
    "tap_area": 0.07011,
    # poly
    "poly_width": 0.15,
    "poly_space": 0.21,
    "poly_endcap": 0.13,
    "diff_past_gate": 0.25,
    "gate_length_hv": 0.50,
    "gate_width_hv": 0.42,
    # local contact
    "licon_size": 0.17,
    "licon_space": 0.17,
    "licon_diff_enclosure": 0.04,
    "licon_diff_enclosure_one_way": 0.06,
    "licon_tap_enclosure_one_way": 0.12,
    "licon_gate_space": 0.055,
    "licon_poly_enclosure": 0.05,
    "licon_poly_enclosure_one_way": 0.08,
    "poly_contact_diff_space": 0.235,
    "npc_licon_enclosure": 0.10,
    "npc_width": 0.27,
    "npc_space": 0.27,
    # local interconnect
    "li_width": 0.17,
    "li_space": 0.17,
    "li_licon_enclosure_one_way": 0.08,
    "li_area": 0.0561,
    # mcon and metal 1
    "mcon_size": 0.17,
    "mcon_space": 0.19,
    "met1_width": 0.14,
    "met1_space": 0.14,
    "met1_mcon_enclosure": 0.03,
    "met1_mcon_enclosure_one_way": 0.06,
    "met1_area": 0.083,
    # via 1 and metal 2
    "via1_size": 0.15,
    "via1_space": 0.17,
    "met1_via1_enclosure": 0.055,
    "met1_via1_enclosure_one_way": 0.085,
    "met2_width": 0.14,
    "met2_space": 0.14,
    "met2_via1_enclosure": 0.055,
    "met2_via1_enclosure_one_way": 0.085,
    "met2_area": 0.0676,
    # via 2 and metal 3
    "via2_size": 0.20,
    "via2_space": 0.20,
    "met2_via2_enclosure": 0.04,
    "met2_via2_enclosure_one_way": 0.085,
    "met3_via2_enclosure": 0.065,
    "met3_via2_enclosure_one_way": 0.085,
    "met3_width": 0.30,
    "met3_space": 0.30,
    "met3_wide_space": 0.40,
    "met3_area": 0.24,
    # via 3 and metal 4
    "via3_size": 0.20,
    "via3_space": 0.20,
    "met3_via3_enclosure": 0.06,
    "met3_via3_enclosure_one_way": 0.09,
    "met4_via3_enclosure": 0.065,
    "met4_width": 0.30,
    "met4_space": 0.30,
    "met4_wide_space": 0.40,
    "met4_area": 0.24,
    # MiM capacitor, capm.2b measured between bottom plates grown 0.14 past the capm
    "capm_width": 1.0,
    "capm_space": 0.84,
    "capm_plate_space": 1.2,
    "met3_capm_enclosure": 0.14,
    "capm_via3_enclosure": 0.14,
    "capm_via3_space": 0.14,
    "capm_via2_space": 0.14,
    "capm_met3_space": 1.34,
    # implants
    "implant_diff_enclosure": 0.125,
    "implant_width": 0.38,
    "implant_space": 0.38,
    # thick oxide and its tip implant
    "hvi_diff_enclosure": 0.18,
    "hvi_width": 0.60,
    "hvi_space": 0.70,
    "hvntm_diff_enclosure": 0.185,
    "hvntm_width": 0.70,
    "hvntm_space": 0.70,
    "hvntm_ptap_space": 0.37,
    # n-well
    "nwell_width": 0.84,
    "nwell_space_hv": 2.0,
    "nwell_pdiff_enclosure_hv": 0.33,
    "nwell_ntap_enclosure_hv": 0.33,
    "nwell_ndiff_space_hv": 0.34,
    "nwell_ptap_space": 0.13,
    # res_xhigh_po body and heads
    "xhigh_po_width": 0.35,
    "xhigh_po_length": 0.50,
    "poly_res_space": 0.21,
    "poly_res_diff_space": 0.48,
    "poly_res_slot_width": 0.19,
    "poly_res_slot_length": 2.0,
    "poly_res_slot_space": 0.52,
    "poly_res_slot_enclosure": 0.08,
    "npc_poly_res_enclosure": 0.095,
    "psdm_poly_res_enclosure": 0.11,
    # poly resistor implant of res_xhigh_po
    "urpm_poly_res_enclosure": 0.20,
    "urpm_width": 1.27,
    "urpm_space": 0.84,
}

# Device names this library draws
DEVICES = {
    "nfet_g5v0d10v5": {"polarity": "n", "model": "sky130_fd_pr__nfet_g5v0d10v5"},
    "pfet_g5v0d10v5": {"polarity": "p", "model": "sky130_fd_pr__pfet_g5v0d10v5"},
}


def layer(layout, name):
    """Return the layer index of a named SKY130 layer in a layout."""
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def snap(value):
    """Round a length in um to the drawing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    """Round a length in um up to the drawing grid."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round(math.ceil(steps) * GRID, 6)
