"""The ROM cell: level 0 is no transistor, levels 1..3 an nfet_01v8_lvt of three widths.

Netlist: drain on the bitline, gate on the word line, source on vss.

Layout (the dense NOR cell the array tiles; agquar/array/cell_array.py): the word line is a
horizontal poly line, and a programmed cell is the diff under it, W along the word line, at the
left edge of its bitline column.  Cells along a bitline alternate their contact rows: contact row
k (between word lines k-1 and k, at y = k * ROW_PITCH) is a drain row (bitline) for odd k and a
source row (vss) for even k, so two neighbours share each contact row.  A cell's diff runs from
the contact row below its gate to the one above; the array draws the contacts, which depend on
both neighbours.

Row pitch: poly, then a gap holding one licon centred between two gates.  The licon keeps
licon.11 from its own gate, and, where the neighbour is level 0 (field poly, no diff), its diff
enclosure licon.5a plus poly.4 from that neighbour's poly: 0.15 + 0.17 + 2 x 0.115 = 0.55 um
(the toolchain notes' dense array, contacts centred).  Column pitch: the level-3 W plus difftap.3.
"""
from agquar.process import sky130 as P

from .device import Device
from .primitives import nm

# ---- geometry in nm (every value from the process module and the cell widths)
POLY = nm(P.POLY_W)
LICON = nm(P.LICON_W)
# licon edge to the nearer gate: its own gate (licon.11) or a level-0 neighbour's field poly
# (licon.5a diff enclosure + poly.4)
LICON_TO_POLY = max(nm(P.LICON_GATE_SP), nm(P.LICON_ENC_DIFF) + nm(P.POLY_DIFF_SP))
ROW_PITCH = POLY + LICON + 2 * LICON_TO_POLY                 # 550
POLY_Y0 = (ROW_PITCH - POLY) // 2                            # gate bottom above its contact row
DIFF_PAST_ROW = LICON // 2 + nm(P.LICON_ENC_DIFF)            # diff past a contact row's centre


def width(level, sizes):
    """Drawn W of a level (None for level 0: no transistor)."""
    return None if level == 0 else sizes["cell"]["w"][level]


def column_pitch(sizes):
    """Bitline pitch (nm): the widest cell and difftap.3 to the next column's diff."""
    return nm(sizes["cell"]["w"][3]) + nm(P.DIFF_SP)


def wordline_y(row):
    """Centre (nm) of word line `row` (its poly and its met2 strap), contact row 0 at y = 0."""
    return row * ROW_PITCH + ROW_PITCH // 2


def contact_y(k):
    """Centre (nm) of contact row k (0..rows): drain (bitline) rows odd, source (vss) rows even."""
    return k * ROW_PITCH


def is_drain_row(k):
    return k % 2 == 1


def device(level, row, col, sizes):
    if level == 0:
        return None
    return Device(f"cell_r{row}_c{col}", "nfet_01v8_lvt", width(level, sizes), sizes["cell"]["l"],
                  d=f"bl{col}", g=f"wl{row}", s="vss", b="vss")


def array(levels, sizes):
    """All cells of a level map levels[row][col]."""
    out = []
    for col in range(len(levels[0])):
        for row in range(len(levels)):
            dev = device(levels[row][col], row, col, sizes)
            if dev:
                out.append(dev)
    return out


def diff_box(level, row, x0, sizes):
    """The diff of a programmed cell in nm (None for level 0): W from the column's left edge x0,
    from the contact row below its gate to the one above, each licon enclosed (licon.5a)."""
    if level == 0:
        return None
    return (x0, contact_y(row) - DIFF_PAST_ROW, x0 + nm(width(level, sizes)),
            contact_y(row + 1) + DIFF_PAST_ROW)


def draw(cv, level, row, x0, sizes):
    """Draw one cell's diff into canvas cv; the word line, contacts and implants are the
    array's.  Returns the diff box or None."""
    box = diff_box(level, row, x0, sizes)
    if box:
        cv.box("diff", *box)
    return box
