"""Deliberate test bug: one device's drawn L just past netgen's L tolerance, in the layout only.

It breaks the layout's agreement with the schematic: the poly gate of ref_r01_cell (L 1.10 um,
the slice's longest gate) is cut on its drain side, from the endcap up to the gate contact's
pad (a shape of its own, left whole), by the fewest grid steps whose L differs from the
schematic's by more than the kit's tolerance
(three steps: 1.085 um, delta 1.37 % against 1 %; see _tolerance.py).  A narrower gate moves
away from the contacts beside it, so DRC stays clean; only LVS sees it, as a property error.
Twin just inside: one step fewer (1.09 um, delta 0.91 %), which LVS passes.
"""
import klayout.db as db

from . import _gds, _tolerance

CHECK = "lvs"
VIEW = "gds"
EXPECT = "property"          # LVS must fail on a property error, with DRC clean
DRC_CLEAN = True
DEVICE = "ref_r01_cell"
MODEL = "nfet_01v8_lvt"


def damage(out, twin, flow):
    ly, cell = _gds.read(out / "spine.gds")
    gate = _gds.device_gates(ly, cell, flow)[DEVICE]
    inside, past = _tolerance.steps_around(gate.width(), _tolerance.tolerance("l", MODEL), -1)
    cut = -(inside if twin else past) * _gds.GRID_NM
    shape = _gds.shape_over(ly, cell, "poly", gate)
    stripe = shape.polygon.bbox()
    if (stripe.left, stripe.right) != (gate.left, gate.right):
        raise _gds.DamageError(f"{DEVICE}: its poly is wider than its gate; the cut would "
                               f"notch the contact pad")
    rest = db.Region(shape.polygon) - db.Region(db.Box(gate.right - cut, stripe.bottom,
                                                       gate.right, stripe.top))
    shapes = cell.shapes(_gds.layer(ly, "poly"))
    shapes.erase(shape)
    shapes.insert(rest)
    _gds.write(ly, out / "spine.gds")
    return f"{DEVICE} L {gate.width()} -> {gate.width() - cut} nm"
