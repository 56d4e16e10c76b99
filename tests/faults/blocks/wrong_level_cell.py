"""Deliberate test bug: one level-2 cell of the cell array drawn at the level-1 width, in the
layout only.

It breaks the array's image: the cell's diff box is drawn again W 0.42 um wide instead of its
1.01 um, a level-1 device where the schematic (the image) holds the level-2 one.
The cell is the first level-2 cell in row order whose two neighbours along the bitline are level
2 or 3: every contact row it shares then sits over a neighbour at least as wide, so the damaged
view is the layout the array draws for the image with that cell at level 1 (DRC clean).
Caught by LVS, as a property error on that device's W.  Twin: the same cell redrawn at its own
width (the level-2 box erased and drawn again), which LVS passes.
"""
from . import _array

ROW = "fault_wrong_level_cell"
ON = ("cell_array",)
CHECK = "lvs"
EXPECT = "w"                 # LVS must fail on a W property error, with DRC clean
DRC_CLEAN = True
LEVEL, WRONG = 2, 1


def wide_neighbours(lv, r, c):
    return 0 < r < len(lv) - 1 and lv[r - 1][c] >= LEVEL and lv[r + 1][c] >= LEVEL


def target(view):
    return _array.first_cell(_array.levels(view), LEVEL, wide_neighbours)


def damage(view, twin, flow):
    from .. import _gds
    ly, cell = _gds.read(view.gds, view.top)
    lv = _array.levels(view)
    r, c = target(view)
    shape = _array.cell_diff(ly, cell, flow, lv, r, c)
    level = LEVEL if twin else WRONG
    new = _array.diff_box(flow, level, r, c)
    cell.shapes(_gds.layer(ly, "diff")).erase(shape)
    cell.shapes(_gds.layer(ly, "diff")).insert(new)
    _gds.write(ly, view.gds)
    return f"cell_r{r}_c{c} (level {LEVEL}) diff drawn at level {level}: W {new.width()} nm"
