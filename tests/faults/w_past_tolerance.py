"""Deliberate test bug: one device's drawn W just past netgen's W tolerance, in the layout only.

It breaks the layout's agreement with the schematic: the diff of ref_r12_cell (W 0.68 um) is
grown upward by the fewest grid steps whose W differs from the schematic's by more than the
kit's tolerance (two steps: 0.69 um, delta 1.46 % against 1 %; see _tolerance.py).  The
device is not the tallest of its row segment and its gate contact keeps its spacing, so DRC
stays clean; only LVS sees it, as a property error.  Twin just inside: one step fewer (0.685
um, delta 0.73 %), which LVS passes.
"""
import klayout.db as db

from . import _gds, _tolerance

CHECK = "lvs"
VIEW = "gds"
EXPECT = "property"          # LVS must fail on a property error, with DRC clean
DRC_CLEAN = True
DEVICE = "ref_r12_cell"
MODEL = "nfet_01v8_lvt"


def damage(out, twin, flow):
    ly, cell = _gds.read(out / "spine.gds")
    gate = _gds.device_gates(ly, cell, flow)[DEVICE]
    inside, past = _tolerance.steps_around(gate.height(), _tolerance.tolerance("w", MODEL), +1)
    grow = (inside if twin else past) * _gds.GRID_NM
    diff = _gds.shape_over(ly, cell, "diff", gate).polygon.bbox()
    cell.shapes(_gds.layer(ly, "diff")).insert(db.Box(diff.left, diff.top, diff.right,
                                                      diff.top + grow))
    _gds.write(ly, out / "spine.gds")
    return f"{DEVICE} W {gate.height()} -> {gate.height() + grow} nm"
