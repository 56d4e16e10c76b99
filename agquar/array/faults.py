"""Planted layout faults (Use case 4): each is a drawing error a real layout could carry, and each
must be caught by its named check.  The schematic is left as it was."""
import klayout.db as db

from ..cells import primitives as pr
from ..process import sky130 as P

# One grid step short of poly.2: the smallest drawable spacing error, so DRC must catch the
# error right at its limit, not only a gross one.
POLY_CUT = pr.nm(P.POLY_SP) - pr.nm(P.GRID)
BAR_LEN = 2 * pr.nm(P.POLY_W)           # ours: any bar at least poly.1a wide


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


def poly_spacing(layout, cell, gap_nm=POLY_CUT):
    """A poly bar gap_nm below the endcap of the narrowest device's gate, as wide as the gate.

    End faces end: one edge pair, so each deck counts exactly one poly.2 error (a bar beside
    the gate also faces the gate pad or gets Magic corner boxes: 2-6 counts for one error).
    Below the endcap nothing else is near: the diff is gap + endcap away (poly.4 holds) and
    the routing channel below has no poly. gap_nm = POLY_SP gives the clean twin."""
    if gap_nm % pr.G:
        raise ValueError(f"gap {gap_nm} nm is off the {P.GRID} um grid")
    poly = db.Region(cell.begin_shapes_rec(_layer(layout, "poly"))).merged()
    diff = db.Region(cell.begin_shapes_rec(_layer(layout, "diff")))
    gate = min((g.bbox() for g in (poly & diff).each()), key=lambda b: (b.height(), b.left))
    stripe = poly.interacting(db.Region(gate)).bbox()     # gate, endcap, contact pad
    y1 = stripe.bottom - gap_nm
    cell.shapes(_layer(layout, "poly")).insert(db.Box(gate.left, y1 - BAR_LEN, gate.right, y1))
