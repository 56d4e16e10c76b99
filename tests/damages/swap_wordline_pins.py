"""Deliberate test bug: two word-line pins of the row decoder swapped (wl3 and wl4).

On a copy of the decoder's built GDS the texts of the met2 labels wl3 and wl4 trade places: the
label at row 3's pin (y = wordline_y(3), the decoder's right edge) now says wl4 and the one at
row 4's pin says wl3.  The pin shapes stay where they are; each label still sits on a pin
shape, so Magic makes both ports, with the names swapped.  The layout then drives port wl3
from row 4's NAND2 (pa0 and pb1) and wl4 from row 3's (pa3 and pb0): LVS against the
schematic must fail on its pins, while the undamaged copy passes.

    python3 tests/damages/swap_wordline_pins.py IN.gds OUT.gds
"""
import sys

import klayout.db as db

from agquar.process import sky130 as P

PAIR = ("wl3", "wl4")


class DamageError(RuntimeError):
    """The damage found no single label for each of the pair: a run error, never a pass."""


def swap(gds_in, gds_out, pair=PAIR):
    """Write gds_out: gds_in with the texts of the met2 labels `pair` exchanged."""
    ly = db.Layout()
    ly.read(str(gds_in))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise DamageError(f"{gds_in}: one top cell expected, found {[c.name for c in tops]}")
    cell = tops[0]
    layer = ly.layer(*P.LABEL["met2"])
    found = {name: [s for s in cell.shapes(layer).each()
                    if s.is_text() and s.text.string == name] for name in pair}
    for name, shapes in found.items():
        if len(shapes) != 1:
            raise DamageError(f"{gds_in}: {len(shapes)} met2 labels {name!r}, one expected")
    a, b = (found[n][0] for n in pair)
    ta, tb = a.text, b.text
    ta.string, tb.string = pair[1], pair[0]
    a.text, b.text = ta, tb
    ly.write(str(gds_out))
    return (f"label {pair[0]} at y {a.text.trans.disp.y} nm now reads {pair[1]}, "
            f"{pair[1]} at y {b.text.trans.disp.y} nm reads {pair[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1].strip())
    print(swap(sys.argv[1], sys.argv[2]))
