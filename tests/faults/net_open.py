"""Deliberate test bug: the column-select line csel1 opened in the layout.

It breaks the mux: the via1 joining the first (leftmost) met2 stub of csel1 to its met1 track
is removed, so that terminal floats.  Caught by LVS (the floating terminal is a net of its own).
Twin just inside: one via1 removed where a stub lands on the vss track with more than one
via1, so every terminal stays joined.
"""
from . import _gds

CHECK = "lvs"
VIEW = "gds"
NET = "csel1"
TWIN_NET = "vss"


def damage(out, twin, flow):
    ly, cell = _gds.read(out / "spine.gds")
    net = TWIN_NET if twin else NET
    by_x = {}
    for s in _gds.vias_on(ly, cell, _gds.track(ly, cell, net)):
        by_x.setdefault(s.box.center().x, []).append(s)
    if twin:
        many = [x for x in sorted(by_x) if len(by_x[x]) > 1]
        if not many:
            raise _gds.DamageError(f"no stub lands on the {net} track with two via1s")
        x, doomed = many[0], by_x[many[0]][:1]
    else:
        if not by_x:
            raise _gds.DamageError(f"no via1 on the {net} track")
        x = min(by_x)
        doomed = by_x[x]
    shapes = cell.shapes(_gds.layer(ly, "via1"))
    for s in doomed:
        shapes.erase(s)
    _gds.write(ly, out / "spine.gds")
    return f"{len(doomed)} of {len(by_x[x])} via1s removed at x {x} nm on the {net} track"
