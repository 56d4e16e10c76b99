"""Where the row decoder's damages find their targets: one device's gate, located with the
decoder's own placement (agquar/array/row_decoder.py instances and place, the cell's drawing
in agquar/cells/fingers.py) and checked against the view, so that a view drawn some other way
stops the damage rather than hitting the wrong shape.  The damages' own files say what each
one breaks."""
import klayout.db as db

from agquar.array import row_decoder
from agquar.cells import fingers as fg
from agquar.cells import primitives as pr
from agquar.process import sky130 as P

from .. import _gds, _tolerance

# The device both size damages change: pB of the first NAND2 (pa0's predecoder, tile 0), a pfet
# alone on its gate (no parallel finger netgen would add it to), in the parallel strip
# [out | pA | S | pB | out] whose top lies well below its tile's band.
SLOT, TILE, ROLE = "Q_nand", 0, "pB"
SDM = pr.nm(P.SDM_ENC_DIFF)
POLY_DIFF = pr.nm(P.POLY_DIFF_SP)


def target(flow):
    """(device, its strip, its gate box, the gate box of the strip's other gate), in the view's
    coordinates (the decoder's right edge at x = 0)."""
    insts = row_decoder.instances(flow.sizes)
    x_of, x_right = row_decoder.place(insts)
    found = [i for i in insts if (i.slot, i.tile) == (SLOT, TILE)]
    if len(found) != 1 or ROLE not in getattr(found[0].cell, "d", {}):
        raise _gds.DamageError(f"row decoder: no single {SLOT} cell with a {ROLE} device in "
                               f"tile {TILE} (agquar/array/row_decoder.py instances)")
    inst = found[0]
    scratch = db.Layout()
    scratch.dbu = P.DBU
    d0 = row_decoder.d0(TILE)
    pins = inst.cell.draw(pr.Canvas(scratch, scratch.create_cell("scratch")), x_of[SLOT], d0,
                          d0 + row_decoder.H)
    strip = next(s for s in pins.strips if any(g[0] == ROLE for g in s.gates))
    boxes = {name: db.Box(xl - x_right, strip.y0, xr - x_right, strip.y1)
             for name, xl, xr in strip.gates}
    other = next(n for n in boxes if n != ROLE)
    moved = db.Box(strip.x0 - x_right, strip.y0, strip.x1 - x_right, strip.y1)
    return inst.cell.d[ROLE], moved, boxes[ROLE], boxes[other]


def gate_in_view(ly, cell, box):
    if box not in _gds.gates(ly, cell):
        raise _gds.DamageError(f"no gate {box} in the view: not drawn as "
                               f"agquar/array/row_decoder.py places it")
    return box


def grow_w(view, twin, flow):
    """The device's diff grown at its top by the steps its W needs (w_past_tolerance.py)."""
    ly, cell = _gds.read(view.gds, view.top)
    dev, strip, gate, other = target(flow)
    gate_in_view(ly, cell, gate)
    inside, past = _tolerance.steps_around(gate.height(), _tolerance.tolerance("w", dev.model),
                                           +1)
    grow = (inside if twin else past) * _gds.GRID_NM
    # from poly.4 right of the other gate's endcap to the strip's right end
    x0 = pr.up(other.right + POLY_DIFF)
    bump = db.Box(x0, strip.top, strip.right, strip.top + grow)
    cell.shapes(_gds.layer(ly, "diff")).insert(bump)
    # its implant, as the strip's: psdm past the new edge by SDM
    imp = "psdm" if dev.model.startswith("pfet") else "nsdm"
    cell.shapes(_gds.layer(ly, imp)).insert(db.Box(bump.left - SDM, bump.bottom,
                                                   bump.right + SDM, bump.top + SDM))
    _gds.write(ly, view.gds)
    return f"{dev.name} W {gate.height()} -> {gate.height() + grow} nm"


def cut_l(view, twin, flow):
    """The device's poly narrowed on its drain side by the steps its L needs
    (l_past_tolerance.py); twin: the same cut on the gate's riser above its diff."""
    ly, cell = _gds.read(view.gds, view.top)
    dev, strip, gate, _other = target(flow)
    gate_in_view(ly, cell, gate)
    steps = _tolerance.first_past(gate.width(), _tolerance.tolerance("l", dev.model), -1)
    cut = -steps * _gds.GRID_NM
    if twin:          # the riser from poly.8 above the diff to its top (the pad's row)
        risers = [s.box for s in cell.shapes(_gds.layer(ly, "poly")).each()
                  if s.is_box() and (s.box.left, s.box.right, s.box.bottom) ==
                  (gate.left, gate.right, gate.top)]
        if len(risers) != 1:
            raise _gds.DamageError(f"{len(risers)} poly risers above {dev.name}, one expected")
        y0, y1 = gate.top + fg.ENDCAP, risers[0].top
        box = db.Box(gate.right - cut, y0, gate.right, y1)
    else:
        box = db.Box(gate.right - cut, gate.bottom - fg.ENDCAP, gate.right, gate.top + fg.ENDCAP)
    shapes = cell.shapes(_gds.layer(ly, "poly"))
    hit = [s for s in shapes.each() if s.bbox().overlaps(box)]
    if not hit:
        raise _gds.DamageError(f"no poly over {dev.name}'s gate")
    rest = db.Region([s.polygon for s in hit]) - db.Region(box)
    for s in hit:
        shapes.erase(s)
    shapes.insert(rest)
    _gds.write(ly, view.gds)
    if twin:
        return (f"{dev.name}'s poly narrowed {cut} nm at y {y0}..{y1} nm, above its diff "
                f"(its L stays {gate.width()} nm)")
    return f"{dev.name} L {gate.width()} -> {gate.width() - cut} nm"
