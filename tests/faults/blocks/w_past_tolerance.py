"""Deliberate test bug: one device's drawn W just past netgen's W tolerance, in a block's layout
only.

It breaks the layout's agreement with the schematic.  On the cell array: the diff of the first
level-2 cell in row order (W 1.01 um) is grown on its right side, over its whole box, by the
fewest grid steps whose W differs from the schematic's by more than the kit's tolerance (three
steps: 1.025 um, delta 1.47 % against 1 %; see ../_tolerance.py); the next column's diff stays
far past difftap.3 and the word lines keep poly.4, so DRC stays clean; twin just inside: one
step fewer (1.02 um, delta 0.99 %).  On the row decoder: pa0's NAND2 pB (pfet W 0.84 um, alone on
its gate; _decoder.py) grown at the top of its diff, from poly.4 right of pA's endcap to the
strip's end, with its psdm (the gate's poly runs on up to its pad, so poly.8 holds), by two
steps (0.85 um, delta 1.18 %); twin one step (0.845 um, delta 0.59 %).  Only LVS sees it, as a
property error on W; the twin LVS passes.
"""
import klayout.db as db

from .. import _gds, _tolerance
from . import _array

ROW = "fault_w_past_tolerance"
ON = ("cell_array", "row_decoder")
CHECK = "lvs"
EXPECT = "w"                 # LVS must fail on a W property error, with DRC clean
DRC_CLEAN = True
LEVEL = 2


def on_array(view, twin, flow):
    ly, cell = _gds.read(view.gds, view.top)
    lv = _array.levels(view)
    r, c = _array.first_cell(lv, LEVEL)
    box = _array.cell_diff(ly, cell, flow, lv, r, c).box
    inside, past = _tolerance.steps_around(box.width(), _tolerance.tolerance("w", _array.MODEL),
                                           +1)
    grow = (inside if twin else past) * _gds.GRID_NM
    cell.shapes(_gds.layer(ly, "diff")).insert(db.Box(box.right, box.bottom, box.right + grow,
                                                      box.top))
    _gds.write(ly, view.gds)
    return f"cell_r{r}_c{c} W {box.width()} -> {box.width() + grow} nm"


def on_decoder(view, twin, flow):
    from . import _decoder
    return _decoder.grow_w(view, twin, flow)


def damage(view, twin, flow):
    return {"cell_array": on_array, "row_decoder": on_decoder}[view.on](view, twin, flow)
