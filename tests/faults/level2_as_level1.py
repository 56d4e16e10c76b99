"""Deliberate test bug: one level-2 ROM cell drawn at the level-1 width, in the layout only.

It breaks the read of that cell's word: the cell's current is a level-1 current, so the word
reads one Gray step low.  Caught by the pattern test (the read bench on the extracted copy).
The damage cuts the diff out of the gate's top (a notch as wide as the gate), so the gate -
and the W that Magic extracts - is the level-1 width; the schematic is left as it was.
Twin just inside: the same notch one grid step deep, which still reads every word right.
"""
from . import _gds

CHECK = "pattern"
VIEW = "gds"


def first_cell_of_level(levels, level):
    """(row, col) of the first cell of `level` in row order."""
    for r, row in enumerate(levels):
        for c, lvl in enumerate(row):
            if lvl == level:
                return r, c
    raise _gds.DamageError(f"image has no level-{level} cell")


def target(flow):
    r, c = first_cell_of_level(flow.image().levels(), 2)
    return f"cell_r{r}_c{c}"


def damage(out, twin, flow):
    ly, cell = _gds.read(out / "spine.gds")
    name = target(flow)
    gate = _gds.device_gates(ly, cell, flow)[name]
    w1 = _gds.nm(flow.sizes["cell"]["w"][1])
    if gate.height() != _gds.nm(flow.sizes["cell"]["w"][2]):
        raise _gds.DamageError(f"{name}: gate {gate.height()} nm tall, not level 2")
    cut = _gds.GRID_NM if twin else gate.height() - w1
    notch = _gds.db.Box(gate.left, gate.top - cut, gate.right, gate.top)
    shape = _gds.shape_over(ly, cell, "diff", gate)
    left = _gds.db.Region(shape.polygon) - _gds.db.Region(notch)
    shapes = cell.shapes(_gds.layer(ly, "diff"))
    shapes.erase(shape)
    shapes.insert(left)
    _gds.write(ly, out / "spine.gds")
    return f"{name} gate cut from W {gate.height()} to {gate.height() - cut} nm"
