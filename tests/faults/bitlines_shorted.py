"""Deliberate test bug: bitlines bl0 and bl1 shorted in the layout.

It breaks the array's columns: a via1 where a met2 stub of one bitline crosses the other's met1
track joins the two nets, so the cells of both columns drive one line.  Caught by LVS (one net
fewer in the layout than in the schematic).  Twin just inside: the same via1 on the same stub
moved off the track into the gap beside it, where it touches no met1 and joins nothing.
"""
import klayout.db as db

from agquar.array import channel
from agquar.cells import primitives as pr

from . import _gds

CHECK = "lvs"
VIEW = "gds"
NETS = ("bl0", "bl1")


def damage(out, twin, flow):
    ly, cell = _gds.read(out / "spine.gds")
    ta, tb = (_gds.track(ly, cell, n) for n in NETS)
    upper, lower = (ta, tb) if ta.bottom > tb.top else (tb, ta)
    # the lower track's stubs rise past the upper track on their way to the devices
    xs = sorted({s.box.center().x for s in _gds.vias_on(ly, cell, lower)})
    xs = [x for x in xs if upper.left + pr.PAD_HW < x < upper.right - pr.PAD_HW]
    if not xs:
        raise _gds.DamageError(f"no stub of one of {NETS} crosses the other's track")
    h = pr.VIA // 2
    yc = upper.center().y
    if twin:                                  # half-way across the gap above the upper track
        yc = upper.top + channel.TRACK_SP // 2
    cell.shapes(_gds.layer(ly, "via1")).insert(db.Box(xs[0] - h, yc - h, xs[0] + h, yc + h))
    _gds.write(ly, out / "spine.gds")
    return f"via1 at x {xs[0]} nm, y {yc} nm ({'off' if twin else 'on'} the upper bitline track)"
