"""Deliberate test bug: a poly bar one grid step closer to word line wl0's end than poly.2
allows, in the cell array.

It breaks the poly spacing rule (poly.2, 0.21 um): the bar, as tall as wl0's strap pad at the
array's left edge, sits 0.205 um left of it, end face to end face; nothing else is near it.
Caught by DRC: each deck reports poly.2 and nothing else (KLayout counts two edge pairs, one for
the pad's box and one for the word line's box, which ends at the same edge; Magic three error
boxes).  Twin
just inside: the same bar at exactly 0.21 um, clean.
"""
from agquar.array import cell_array
from agquar.cells import bitcell

from .. import _gds
from .. import poly_spacing as slice_fault

ROW = "fault_poly_spacing"
ON = ("cell_array",)
CHECK = "drc"
RULE = slice_fault.RULE
WORDLINE = 0


def end_pad(ly, cell):
    """The poly box at the left end of word line WORDLINE (its strap pad)."""
    y = bitcell.wordline_y(WORDLINE)
    line = [p for p in _gds.region(ly, cell, "poly").merged().each()
            if p.bbox().bottom <= y <= p.bbox().top and p.bbox().width() > cell_array.EDGE]
    if len(line) != 1:
        raise _gds.DamageError(f"{len(line)} poly lines at word line {WORDLINE}'s y, one expected")
    left = line[0].bbox().left
    ends = [s.box for s in cell.shapes(_gds.layer(ly, "poly")).each()
            if s.is_box() and s.box.left == left and s.box.bottom <= y <= s.box.top]
    if not ends:
        raise _gds.DamageError(f"no poly box ends word line {WORDLINE}")
    pad = max(ends, key=lambda b: b.height())         # the line itself ends inside its pad
    if any(not (pad.bottom <= b.bottom and b.top <= pad.top) for b in ends):
        raise _gds.DamageError(f"word line {WORDLINE}'s end is not one straight face")
    return pad


def damage(view, twin, flow):
    ly, cell = _gds.read(view.gds, view.top)
    gap = slice_fault.pr.nm(slice_fault.P.POLY_SP) if twin else slice_fault.POLY_CUT
    bar = slice_fault.bar_beside(ly, cell, end_pad(ly, cell), "left", gap)
    _gds.write(ly, view.gds)
    return f"poly bar {gap} nm left of wl{WORDLINE}'s end (x {bar.left}..{bar.right} nm)"
