"""SKY130 (sky130A) process as data: GDS layers, the layout rules our primitives use, models.

This is the only module in the repository that names a GDS layer number or a rule value.
Distances are in um. Rule ids in the comments follow the SkyWater periphery rules as quoted by
the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc) and Magic tech file
(libs.tech/magic/sky130A.tech); "(magic)" marks a value taken from the Magic deck only (the
KLayout deck does not check it). Values marked "ours" are design choices, not foundry rules.
"""
from __future__ import annotations

import os
from pathlib import Path

KIT = "sky130A"

# ---------------------------------------------------------------- GDS layers (layer, datatype)
DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),      # licon1: diff/tap/poly -> li1
    "li1": (67, 20),
    "mcon": (67, 44),       # li1 -> met1
    "met1": (68, 20),
    "via1": (68, 44),       # met1 -> met2
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),       # n+ implant
    "psdm": (94, 20),       # p+ implant
    "npc": (95, 20),        # nitride poly cut, needed around poly contacts
    "lvtn": (125, 44),      # low-Vt implant (lvt devices and the native device)
    "hvtp": (78, 44),
    "hvi": (75, 20),        # thick oxide (3.3 V / 5 V devices)
    "hvntm": (125, 20),     # tip implant over thick-oxide n-diff (Magic writes it, ignores it)
    "lvnative": (81, 60),   # areaid.lvNative: with hvi + lvtn makes nfet_03v3_nvt
}
PIN = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "pwell": (122, 16)}
LABEL = {"poly": (66, 5), "li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "pwell": (64, 59)}

GRID = 0.005            # x.1 manufacturing grid; every coordinate is a multiple
DBU = 0.001             # GDS database unit (1 nm)

# ---------------------------------------------------------------- diffusion / tap
DIFF_W = 0.15           # difftap.1 min diff/tap width
DIFF_SP = 0.27          # difftap.3 min diff/tap spacing (thin oxide)
FET_W_MIN = 0.42        # difftap.2 min transistor width (magic)
DIFF_EXT = 0.25         # poly.7 diff extension past the gate (magic)
TAP_AREA = 0.07011      # nsd.10b / psd.10b min tap area (magic)

# thick oxide (hvi) diffusion
MV_DIFF_W = 0.29        # difftap.14 min MV diff width (magic)
MV_DIFF_SP = 0.30       # difftap.15a min MV diff spacing (magic)
MV_NDIFF_PTAP_SP = 0.37  # difftap.15b MV n-diff to MV p-tap (magic)
LV_MV_DIFF_SP = 0.36    # difftap.22 + difftap.23 LV diff to MV diff (magic)
HVI_ENC_DIFF = 0.18     # difftap.22 hvi enclosure of MV diff/tap
HVI_W = 0.60            # hvi.1 / thkox.1 min hvi width
HVI_SP = 0.70           # hvi.2 min hvi spacing; hvi.5 hvi to (LV) nwell (magic)
MV_DIFF_LVNWELL_SP = 0.825  # hvi.5 + nsd/psd.5: MV diff to LV nwell (magic)
HVNTM_W = 0.70          # hvntm.1 min hvntm width
HVNTM_SP = 0.70         # hvntm.2 min hvntm spacing
HVNTM_ENC = 0.185       # hvntm.3 hvntm enclosure of MV n-diff (Magic grows the diff by this)
HVNTM_PTAP_SP = 0.185   # hvntm.4 hvntm to MV p-tap (Magic: and-not p-tap grown 0.185)

# ---------------------------------------------------------------- wells and implants
NWELL_W = 0.84          # nwell.1
NWELL_SP = 1.27         # nwell.2a
NWELL_ENC_PDIFF = 0.18  # difftap.8 nwell enclosure of p-diff
NWELL_ENC_NTAP = 0.18   # difftap.10 nwell enclosure of n-tap
NDIFF_NWELL_SP = 0.34   # difftap.9 n-diff to nwell
PTAP_NWELL_SP = 0.13    # difftap.11 p-tap to nwell
SDM_W = 0.38            # nsdm.2 / psdm.2 min implant width
SDM_SP = 0.38           # nsdm.1 / psdm.1 min implant spacing
SDM_ENC_DIFF = 0.125    # nsd.5a/psd.5a implant enclosure of diff/tap (magic)
LVTN_W = 0.38           # lvtn.1a
LVTN_SP = 0.38          # lvtn.2
LVTN_ENC_GATE = 0.18    # lvtn.4b lvtn enclosure of gate
LVTN_FET_SP = 0.36      # lvtn.3a lvt FET to non-lvt FET (the native counts as non-lvt) (magic)
LATCHUP_TAP_REACH = 15.0  # LU.2 / LU.3 max diff distance to a tap licon (magic)

# ---------------------------------------------------------------- poly
POLY_W = 0.15           # poly.1a
POLY_SP = 0.21          # poly.2
POLY_DIFF_SP = 0.075    # poly.4 poly (not gate) to diff
POLY_TAP_SP = 0.055     # poly.5 poly to tap
POLY_ENDCAP = 0.13      # poly.8 poly extension past the gate (magic)
PFET_LVT_L_MIN = 0.35   # poly.1b min pfet_01v8_lvt gate length (magic)
MV_L_MIN = 0.50         # poly.13 min MV gate length (magic); also the nvt model's smallest bin

# ---------------------------------------------------------------- licon (contact to li1)
LICON_W = 0.17          # licon.1 licon is exactly 0.17 square
LICON_SP = 0.17         # licon.2
LICON_ENC_DIFF = 0.04   # licon.5a diff enclosure of licon
LICON_ENC_DIFF_1D = 0.06  # licon.5c diff enclosure of licon in one direction
LICON_ENC_TAP_1D = 0.12   # licon.7 tap enclosure of licon in one direction
LICON_ENC_POLY = 0.05   # licon.8 poly enclosure of poly licon
LICON_ENC_POLY_1D = 0.08  # licon.8a poly enclosure of poly licon in one direction
LICON_GATE_SP = 0.055   # licon.11 diff licon to gate
POLY_LICON_DIFF_SP = 0.19    # licon.14 poly licon to diff
POLY_LICON_PDIFF_SP = 0.235  # licon.9 + psdm.5a poly licon to p-diff
POLY_LICON_PSDM_SP = 0.11    # licon.9 poly licon to psdm
NPC_ENC_LICON = 0.10    # licon.6 npc enclosure of poly licon (0.1 per the toolchain note)
NPC_W = 0.27            # npc.1
NPC_SP = 0.27           # npc.2
NPC_DIFF_LICON_SP = 0.09  # licon.4 diff licon to npc

# ---------------------------------------------------------------- li1, mcon
LI_W = 0.17             # li.1
LI_SP = 0.17            # li.3
LI_ENC_LICON_1D = 0.08  # li.5 li1 enclosure of licon on two opposite sides
LI_AREA = 0.0561        # li.6 min li1 area
MCON_W = 0.17           # ct.1 mcon is exactly 0.17 square
MCON_SP = 0.19          # ct.2
# ct.4: mcon must lie inside li1 (no enclosure value)

# ---------------------------------------------------------------- met1, via1, met2
MET1_W = 0.14           # m1.1
MET1_SP = 0.14          # m1.2
MET1_WIDE = 3.0         # m1.3ab: met1 wider than this needs MET1_WIDE_SP
MET1_WIDE_SP = 0.28     # m1.3ab
MET1_ENC_MCON = 0.03    # m1.4
MET1_ENC_MCON_1D = 0.06  # m1.5 (on one of every two adjacent sides)
MET1_AREA = 0.083       # m1.6
VIA1_W = 0.15           # via.1a via1 is exactly 0.15 square
VIA1_SP = 0.17          # via.2
MET1_ENC_VIA1 = 0.055   # via.4a
MET1_ENC_VIA1_1D = 0.085  # via.5a (on one of every two adjacent sides)
MET2_W = 0.14           # m2.1
MET2_SP = 0.14          # m2.2
MET2_ENC_VIA1 = 0.055   # m2.4
MET2_ENC_VIA1_1D = 0.085  # m2.5 (on one of every two adjacent sides)
MET2_AREA = 0.0676      # m2.6

# ---------------------------------------------------------------- wire capacitance
# met1 over field, from the kit's Magic extraction tables (sky130A.tech, "#metal1":
# defaultareacap 25.78 aF/um2, defaultperimeter 40.57 aF/um per edge, defaultsidewall 44 aF/um
# to a neighbour 0.25 um away).  Used only for lines not drawn yet (the 16x16 array's control
# lines in the bench); drawn wires get their C from extraction.
MET1_C_AREA = 25.78e-18     # F/um2
MET1_C_FRINGE = 40.57e-18   # F/um, each edge
MET1_C_SIDE = 44e-18        # F/um to one neighbour at MET1_C_SIDE_SP
MET1_C_SIDE_SP = 0.25       # um


def met1_c_per_um(width, neighbours=2):
    """C per um (F) of a met1 line of `width` um over field with `neighbours` lines beside it at
    MET1_C_SIDE_SP (a neighbour's C counted as if it were ground: the worst case for a driver)."""
    return MET1_C_AREA * width + 2 * MET1_C_FRINGE + neighbours * MET1_C_SIDE


# ---------------------------------------------------------------- models
MODEL_PREFIX = "sky130_fd_pr__"
# Per model: polarity, the marker layers Magic reads the device type from, and size limits
# (W per finger, L) of the ngspice bins (see the toolchain note).
MODELS = {
    "nfet_01v8_lvt": {"pol": "n", "markers": ("nsdm", "lvtn"),
                      "l_min": 0.15, "l_max": 20.0, "thick": False},
    "pfet_01v8_lvt": {"pol": "p", "markers": ("psdm", "lvtn", "nwell"),
                      "l_min": PFET_LVT_L_MIN, "l_max": 20.0, "thick": False},
    "nfet_03v3_nvt": {"pol": "n", "markers": ("nsdm", "lvtn", "hvi", "lvnative"),
                      "l_min": MV_L_MIN, "l_max": 0.905, "thick": True},
}
W_MIN = FET_W_MIN

# ---------------------------------------------------------------- kit files and corners
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KIT_FILES = {
    "spice_lib": f"{KIT}/libs.tech/combined/sky130.lib.spice",
    "klayout_drc": f"{KIT}/libs.tech/klayout/drc/{KIT}_mr.drc",
    "magicrc": f"{KIT}/libs.tech/magic/{KIT}.magicrc",
    "netgen_setup": f"{KIT}/libs.tech/netgen/{KIT}_setup.tcl",
    "xschemrc": f"{KIT}/libs.tech/xschem/xschemrc",
}


def kit_file(key: str) -> Path:
    """Absolute path of a kit file; a missing $PDK_ROOT or file raises with "nokit"."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise FileNotFoundError("nokit: PDK_ROOT is not set")
    path = Path(root) / KIT_FILES[key]
    if not path.is_file():
        raise FileNotFoundError(f"nokit: {path} missing (PDK_ROOT={root})")
    return path


# ---------------------------------------------------------------- row decoder (agquar/array/row_decoder.py)
# A text on the diff drawing layer names a net that lives on diffusion alone (the node between
# two series gates), so Magic's extracted netlists keep its schematic name (extresist drops the
# '#' of a net named by position: the C-only and R+C netlists would name it two ways).  Magic
# attaches a 65/20 text to the n- or p-diffusion under it; a 65/6 text it did not attach to
# n-diffusion (it made a separate empty node).
LABEL["diff"] = (65, 20)
