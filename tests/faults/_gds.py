"""Helpers the layout damages share: read and write a copy of the built GDS, find a device's gate
and a net's track in it.  They only find and edit shapes; what each damage breaks is said in its
own file."""
from __future__ import annotations

import klayout.db as db

from agquar.array import slice as slice_mod
from agquar.process import sky130 as P

GRID_NM = int(round(P.GRID / P.DBU))          # 5 nm: every damage moves an edge by whole steps


class DamageError(RuntimeError):
    """A damage could not be applied (its target is not in the view): a run error, never a pass."""


def read(path, top=slice_mod.TOP):
    """(layout, top cell) of a GDS whose one top cell is `top`; a file that is missing or not
    a GDS is a DamageError too (a view the damage cannot read is no view)."""
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise DamageError(f"{path}: not a readable GDS ({str(e).splitlines()[0]})") from None
    tops = ly.top_cells()
    if len(tops) != 1 or tops[0].name != top:
        raise DamageError(f"{path}: one top cell {top} expected, "
                          f"found {[c.name for c in tops]}")
    return ly, tops[0]


def write(ly, path):
    ly.write(str(path))


def layer(ly, name, table=P.DRAWING):
    return ly.layer(*table[name])


def region(ly, cell, name):
    return db.Region(cell.begin_shapes_rec(layer(ly, name)))


def gates(ly, cell):
    """Every gate (poly AND diff) of the flat slice, left to right."""
    g = region(ly, cell, "poly") & region(ly, cell, "diff")
    return sorted((p.bbox() for p in g.each()), key=lambda b: (b.left, b.bottom))


def device_gates(ly, cell, flow):
    """Gate box of each device of the slice, by device name.  The row engine draws each device
    as one gate, left to right in the slice's placement order (array/channel.py); the map is
    only returned when every gate's drawn W and L equal its device's, so a layout drawn some
    other way stops the damage rather than hitting the wrong device."""
    devs = slice_mod.devices(flow.image(), flow.sizes)
    order = slice_mod.placement_order(devs)
    by_name = {d.name: d for d in devs}
    found = gates(ly, cell)
    if len(found) != len(order):
        raise DamageError(f"{len(found)} gates in the layout, {len(order)} devices in the slice")
    out = {}
    for name, box in zip(order, found):
        d = by_name[name]
        if (box.height(), box.width()) != (nm(d.w), nm(d.l)):
            raise DamageError(f"gate at x {box.left} nm is {box.width()}x{box.height()} nm, "
                              f"device {name} is W {d.w} L {d.l}: not the slice's order")
        out[name] = box
    return out


def nm(um):
    return int(round(um / P.DBU))


def shape_over(ly, cell, name, box):
    """The one shape of layer `name` that holds `box` (a device's diff or poly around its gate)."""
    hits = [s for s in cell.shapes(layer(ly, name)).each()
            if s.polygon.bbox().contains(box.p1) and s.polygon.bbox().contains(box.p2)]
    if len(hits) != 1:
        raise DamageError(f"{len(hits)} {name} shapes hold {box}, one expected")
    return hits[0]


def track(ly, cell, net):
    """The met1 track of `net`: the merged met1 polygon under its label (array/channel.py
    labels every track at its left end, ports with a pin too)."""
    labels = [t.text for t in cell.shapes(layer(ly, "met1", P.LABEL)).each()
              if t.text.string == net]
    if len(labels) != 1:
        raise DamageError(f"{len(labels)} met1 labels {net!r}, one expected")
    at = labels[0].trans.disp
    m1 = region(ly, cell, "met1").merged()
    hits = [p.bbox() for p in m1.each() if p.bbox().contains(at)]
    if len(hits) != 1:
        raise DamageError(f"no single met1 track under the label {net!r}")
    return hits[0]


def vias_on(ly, cell, box):
    """The via1 cuts inside `box` (a track), as shapes."""
    return [s for s in cell.shapes(layer(ly, "via1")).each() if box.contains(s.box.center())]


def labelled(ly, cell, net, name):
    """The merged polygon of layer `name` under the one label `net` on that layer (a pin's
    shape and whatever of the layer touches it), as a Region, and the label's point."""
    labels = [t.text for t in cell.shapes(layer(ly, name, P.LABEL)).each()
              if t.text.string == net]
    if len(labels) != 1:
        raise DamageError(f"{len(labels)} {name} labels {net!r}, one expected")
    at = labels[0].trans.disp
    hits = [p for p in region(ly, cell, name).merged().each() if p.inside(at)]
    if len(hits) != 1:
        raise DamageError(f"no single {name} shape under the label {net!r}")
    return db.Region(hits[0]), at
