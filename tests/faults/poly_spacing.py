"""Deliberate test bug: a poly bar one grid step closer to a gate's endcap than poly.2 allows.

It breaks the poly spacing rule (poly.2, 0.21 um): the bar sits 0.205 um below the endcap of
the narrowest device's gate, so each DRC deck counts exactly one poly.2 error.  Caught by DRC
(the KLayout and the Magic deck).  Twin just inside: the same bar at exactly 0.21 um, clean.
"""
import klayout.db as db

from agquar.cells import primitives as pr
from agquar.process import sky130 as P

from . import _gds

CHECK = "drc"
VIEW = "gds"
RULE = "poly.2"
POLY_CUT = pr.nm(P.POLY_SP) - pr.nm(P.GRID)      # one grid step short of poly.2
BAR_LEN = 2 * pr.nm(P.POLY_W)                    # any bar at least poly.1a wide


def poly_bar(layout, cell, gap_nm=POLY_CUT):
    """A poly bar gap_nm below the endcap of the narrowest device's gate, as wide as the gate.

    End faces end: one edge pair, so each deck counts exactly one poly.2 error (a bar beside
    the gate also faces the gate pad or gets Magic corner boxes: 2-6 counts for one error).
    Below the endcap nothing else is near: the diff is gap + endcap away (poly.4 holds) and
    the routing channel below has no poly."""
    if gap_nm % pr.G:
        raise _gds.DamageError(f"gap {gap_nm} nm is off the {P.GRID} um grid")
    poly = db.Region(cell.begin_shapes_rec(_gds.layer(layout, "poly"))).merged()
    diff = db.Region(cell.begin_shapes_rec(_gds.layer(layout, "diff")))
    gate = min((g.bbox() for g in (poly & diff).each()), key=lambda b: (b.height(), b.left))
    stripe = poly.interacting(db.Region(gate)).bbox()     # gate, endcap, contact pad
    bar_beside(layout, cell, db.Box(gate.left, stripe.bottom, gate.right, stripe.top), "below",
               gap_nm)


def bar_beside(layout, cell, face, side, gap_nm):
    """A poly bar BAR_LEN deep, gap_nm from the `side` ("below" or "left") edge of the box
    `face` and as long as that edge: the two end faces make one edge pair; returns the bar."""
    if gap_nm % pr.G:
        raise _gds.DamageError(f"gap {gap_nm} nm is off the {P.GRID} um grid")
    if side == "below":
        y1 = face.bottom - gap_nm
        bar = db.Box(face.left, y1 - BAR_LEN, face.right, y1)
    elif side == "left":
        x1 = face.left - gap_nm
        bar = db.Box(x1 - BAR_LEN, face.bottom, x1, face.top)
    else:
        raise _gds.DamageError(f"side {side!r}: below or left")
    cell.shapes(_gds.layer(layout, "poly")).insert(bar)
    return bar


def damage(out, twin, flow):
    ly, cell = _gds.read(out / "spine.gds")
    gap = pr.nm(P.POLY_SP) if twin else POLY_CUT
    poly_bar(ly, cell, gap)
    _gds.write(ly, out / "spine.gds")
    return f"poly bar {gap} nm below the narrowest gate's endcap"
