"""Deliberate test bug: bitlines bl0 and bl1 of the cell array shorted in the layout.

It breaks the array's columns: a met2 bar joins the met2 pin pads of bl0 and bl1 below the
array, so the cells of both columns drive one line.  Caught by LVS (one net fewer in the layout
than in the schematic, and pin matching fails).  Twin just inside: the same bar from bl0's pad stopping m2.2's spacing
short of bl1's pad, where it joins nothing.
"""
import klayout.db as db

from agquar.process import sky130 as P

from .. import _gds

ROW = "fault_bitlines_shorted"
ON = ("cell_array",)
CHECK = "lvs"
EXPECT = "fewer_nets"
NETS = ("bl0", "bl1")
GAP = int(round(P.MET2_SP / P.DBU))


def damage(view, twin, flow):
    ly, cell = _gds.read(view.gds, view.top)
    a, b = sorted((_gds.labelled(ly, cell, n, "met2")[0].bbox() for n in NETS),
                  key=lambda box: box.left)
    if (a.bottom, a.top) != (b.bottom, b.top) or a.right >= b.left:
        raise _gds.DamageError(f"the met2 pads of {NETS} are not side by side")
    x1 = b.left - (GAP if twin else 0)
    bar = db.Box(a.right, a.bottom, x1, a.top)
    cell.shapes(_gds.layer(ly, "met2")).insert(bar)
    _gds.write(ly, view.gds)
    return (f"met2 bar x {bar.left}..{bar.right} nm at y {bar.center().y} nm "
            f"({f'{GAP} nm short of' if twin else 'onto'} the other pad)")
