"""Deliberate test bug: two word-line pins of the row decoder swapped in the layout (wl3 and wl4).

It breaks the decoder's outputs: the damage is tests/damages/swap_wordline_pins.py's (imported,
not copied): on the copy of the decoder's GDS the met2 labels wl3 and wl4 trade texts, so port
wl3 is driven by row 4's gates and wl4 by row 3's while the schematic keeps them in order.
Caught by LVS, on its pins.  The GDS's shapes are unchanged, so DRC stays clean.  Twin just
inside: the same two labels with their own texts, each moved along its own pin shape to one
grid step inside that shape's far (left) end: still on its pin, so Magic makes the same ports
and LVS passes.
"""
import importlib.util
from pathlib import Path

import klayout.db as db

from agquar.process import sky130 as P

from .. import _gds

ROW = "fault_wordline_pins_swapped"
ON = ("row_decoder",)
CHECK = "lvs"
EXPECT = "pins"
DRC_CLEAN = True
DAMAGE = Path(__file__).resolve().parents[2] / "damages" / "swap_wordline_pins.py"


def swapper():
    """tests/damages/swap_wordline_pins.py, loaded by path (tests/ is no package)."""
    if not DAMAGE.is_file():
        raise _gds.DamageError(f"no {DAMAGE}: the word-line pin damage is not there")
    spec = importlib.util.spec_from_file_location("agquar_damage_swap_wordline_pins", DAMAGE)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def move_labels(view, pair):
    """Each label of `pair` moved to one grid step inside the far end of its own pin shape."""
    ly, cell = _gds.read(view.gds, view.top)
    labels = cell.shapes(_gds.layer(ly, "met2", P.LABEL))
    pins = [s.box for s in cell.shapes(_gds.layer(ly, "met2", P.PIN)).each() if s.is_box()]
    said = []
    for name in pair:
        found = [s for s in labels.each() if s.is_text() and s.text.string == name]
        if len(found) != 1:
            raise _gds.DamageError(f"{view.gds}: {len(found)} met2 labels {name!r}, one expected")
        t = found[0].text
        under = [b for b in pins if b.contains(t.trans.disp)]
        if len(under) != 1:
            raise _gds.DamageError(f"{view.gds}: label {name} is not on one met2 pin shape")
        to = db.Point(under[0].left + _gds.GRID_NM, t.trans.disp.y)
        t.trans = db.Trans(to - db.Point(0, 0))
        found[0].text = t
        said.append(f"{name} to x {to.x} nm")
    _gds.write(ly, view.gds)
    return "labels moved along their own pins: " + ", ".join(said)


def damage(view, twin, flow):
    mod = swapper()
    if twin:
        return move_labels(view, mod.PAIR)
    try:
        return mod.swap(view.gds, view.gds)
    except mod.DamageError as e:
        raise _gds.DamageError(str(e)) from None
