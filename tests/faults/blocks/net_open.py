"""Deliberate test bug: bitline bl0 of the cell array cut open in the layout.

It breaks that column: the met1 bitline is cut across its whole width (m1.2's spacing tall)
between its pin's via and its lowest contact, so every cell's drain is parted from the pin.
Caught by LVS: the pin bl0 is left on a net with no device (netgen calls it disconnected), the
cells' drains on a net with no pin, and pin matching fails.  Twin just inside: the same cut
leaving m1.1's width of the line standing, so the line stays one net.
"""
import klayout.db as db

from agquar.process import sky130 as P

from .. import _gds

ROW = "fault_net_open"
ON = ("cell_array",)
CHECK = "lvs"
EXPECT = "pins"
NET = "bl0"
CUT = int(round(P.MET1_SP / P.DBU))
NECK = int(round(P.MET1_W / P.DBU))


def damage(view, twin, flow):
    ly, cell = _gds.read(view.gds, view.top)
    _pad, at = _gds.labelled(ly, cell, NET, "met2")
    m1 = _gds.region(ly, cell, "met1").merged()
    line = [p for p in m1.each() if p.inside(at)]
    if len(line) != 1:
        raise _gds.DamageError(f"no single met1 line under {NET}'s pin")
    line = db.Region(line[0])
    mcons = [s.bbox() for s in _gds.region(ly, cell, "mcon").each()
             if line.bbox().contains(s.bbox().center()) and
             not (line & db.Region(s.bbox())).is_empty()]
    if not mcons:
        raise _gds.DamageError(f"no contact on {NET}'s met1 line")
    lowest = min(m.bottom for m in mcons)
    # half-way between the pin's met1 pad and the lowest contact's met1
    y0 = at.y + (lowest - at.y) // 2 // _gds.GRID_NM * _gds.GRID_NM
    rail = (line & db.Region(db.Box(line.bbox().left, y0, line.bbox().right, y0 + CUT))).bbox()
    cut = db.Box(rail.left, rail.bottom, rail.right - (NECK if twin else 0), rail.top)
    shapes = cell.shapes(_gds.layer(ly, "met1"))
    hit = [s for s in shapes.each() if s.bbox().overlaps(cut)]
    rest = db.Region([s.polygon for s in hit]) - db.Region(cut)
    for s in hit:
        shapes.erase(s)
    shapes.insert(rest)
    _gds.write(ly, view.gds)
    return (f"{NET} met1 line cut {cut.width()} of {rail.width()} nm wide, {cut.height()} nm "
            f"tall at y {cut.bottom} nm")
