"""Deliberate test bug: one device's drawn L just past netgen's L tolerance, in a block's layout
only.

It breaks the layout's agreement with the schematic; LVS catches it as a property error on L.

On the cell array every gate is L 0.15 um, where one 5 nm grid step is already 3.28 % against
the kit's 1 % (../_tolerance.py): the word line's poly over the first level-2 cell in row order
whose upper neighbour is no wider (so no diff lies above the widened poly; poly.4 holds) is
widened by that one step towards the next contact row, across the gate and poly.8's endcap past
it on both sides (a jog in a gate's edge is a poly.8 error in Magic); the licon beside it keeps
licon.11, so DRC stays clean and only LVS sees it.  No drawn L lies inside the tolerance there:
the twin is the same widening moved off the gate into the word line's field poly to the right of
the cell, which changes no device's L and which LVS passes.

On the row decoder every gate is at its model's least L (0.15 nfet, 0.35 pfet_01v8_lvt) with a
contact column at licon.11 or its series partner at poly.2 on both sides, so no gate's L moves
a grid step either way with DRC clean: this fault is not one LVS alone must catch there (DRC
is not asked to pass it).  The poly of pa0's NAND2 pB (pfet, L 0.35) is cut on its drain side,
across the gate and poly.8 past it, by the one step that is past the tolerance (0.345 um, 1.44 %;
Magic also reports poly.1b); twin: no step lies inside either, so the same 5 nm cut is made on the
gate's poly riser above its diff (from poly.8 up to the riser's top), which changes no L, DRC
clean, and which LVS passes.
"""
import klayout.db as db

from agquar.array import cell_array
from agquar.process import sky130 as P

from .. import _gds, _tolerance
from . import _array

ROW = "fault_l_past_tolerance"
ON = ("cell_array", "row_decoder")
CHECK = "lvs"
EXPECT = "l"                 # LVS must fail on an L property error
DRC_CLEAN = {"cell_array": True, "row_decoder": False}     # why: the module's doc
LEVEL = 2
ENDCAP = int(round(P.POLY_ENDCAP / P.DBU))


def fits(lv, r, c):
    """An upper neighbour no wider, a next column to the right, no strap column between."""
    g = cell_array.GEOMETRY
    return (r < g.rows - 1 and lv[r + 1][c] <= lv[r][c] and 0 < c < g.cols - 1
            and c not in cell_array.STRAP_AFTER)


def on_array(view, twin, flow):
    ly, cell = _gds.read(view.gds, view.top)
    lv = _array.levels(view)
    r, c = _array.first_cell(lv, LEVEL, fits)
    _array.cell_diff(ly, cell, flow, lv, r, c)           # the view is drawn as the array draws
    gate = _array.gate(flow, lv, r, c)
    steps = _tolerance.first_past(gate.height(), _tolerance.tolerance("l", _array.MODEL), +1)
    rise = steps * _gds.GRID_NM
    span = gate.width() + 2 * ENDCAP
    if twin:          # off the gate: centred in the field between this diff and the next column
        fp = _array.floorplan(flow)
        x0 = (gate.right + fp.x_col[c + 1] - span) // 2 // _gds.GRID_NM * _gds.GRID_NM
        if x0 < gate.right + ENDCAP or x0 + span > fp.x_col[c + 1] - ENDCAP:
            raise _gds.DamageError(f"cell_r{r}_c{c}: no field poly beside it for the twin")
        bump = db.Box(x0, gate.top, x0 + span, gate.top + rise)
    else:
        bump = db.Box(gate.left - ENDCAP, gate.top, gate.right + ENDCAP, gate.top + rise)
    cell.shapes(_gds.layer(ly, "poly")).insert(bump)
    _gds.write(ly, view.gds)
    if twin:
        return (f"wl{r} poly widened {rise} nm at x {bump.left}..{bump.right} nm, beside "
                f"cell_r{r}_c{c} (its L stays {gate.height()} nm)")
    return f"cell_r{r}_c{c} L {gate.height()} -> {gate.height() + rise} nm"


def on_decoder(view, twin, flow):
    from . import _decoder
    return _decoder.cut_l(view, twin, flow)


def damage(view, twin, flow):
    return {"cell_array": on_array, "row_decoder": on_decoder}[view.on](view, twin, flow)
