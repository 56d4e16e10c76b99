"""Planted layout faults (Use case 4): each is a drawing error a real layout could carry, and each
must be caught by its named check.  The schematic is left as it was."""
import klayout.db as db

from ..cells import primitives as pr
from ..process import sky130 as P

POLY_CUT = pr.nm(P.POLY_SP) - 40        # 40 nm short of poly.2: one spacing error


def _layer(layout, name):
    return layout.layer(*P.DRAWING[name])


def short_nets(layout, cell, tracks, a, b):
    """A via1 where a stub of net b crosses net a's track: the two nets become one."""
    ta, tb = tracks[a], tracks[b]
    upper, lower = (ta, tb) if ta["box"][1] > tb["box"][3] else (tb, ta)
    x0, yb, x1, yt = upper["box"]
    xs = [x for x in lower["stubs"] if x0 + pr.PAD_HW < x < x1 - pr.PAD_HW]
    if not xs:
        raise ValueError(f"no stub of {b} crosses the track of {a}")
    h, yc = pr.VIA // 2, (yb + yt) // 2
    cell.shapes(_layer(layout, "via1")).insert(db.Box(xs[0] - h, yc - h, xs[0] + h, yc + h))


def open_net(layout, cell, tracks, net):
    """Remove the via1 cuts joining the first stub of `net` to its track: that terminal floats."""
    t, h = tracks[net], pr.VIA // 2
    x = t["stubs"][0]
    shapes = cell.shapes(_layer(layout, "via1"))
    doomed = [s for s in shapes.each() if s.box.center().x == x and
              any(abs(s.box.center().y - y) <= h for y in t["vias"])]
    if not doomed:
        raise ValueError(f"no track via found for {net}")
    for s in doomed:
        shapes.erase(s)


def poly_spacing(layout, cell):
    """A poly bar POLY_CUT beside the gate of the narrowest device, above its diff."""
    poly = db.Region(cell.begin_shapes_rec(_layer(layout, "poly")))
    diff = db.Region(cell.begin_shapes_rec(_layer(layout, "diff")))
    gate = min((g.bbox() for g in (poly & diff).each()), key=lambda b: (b.height(), b.left))
    x0 = gate.right + POLY_CUT
    y0 = gate.top + pr.nm(P.POLY_DIFF_SP) + 50
    cell.shapes(_layer(layout, "poly")).insert(db.Box(x0, y0, x0 + gate.width(), y0 + 300))
