"""Deliberate test bug: the middle reference cell (ref_r12_cell) at twice its W, in both views.

It breaks the read margin: ref_r12 sits between levels 1 and 2, and a cell twice as wide pulls
its line down towards level 2, so the gap to that level shrinks below the margin row's limit.
Caught by the margin row (the in-situ trip points on the extracted copy, with the design's
Monte Carlo offset statistics at the same corner).  The damage doubles the W in a copy of the
loaded sizes and draws both views again from it; agquar/design/sizes.py would refuse such a
file (ref.r12 must lie between the level-1 and level-2 cells), and the margin row must catch
the design all the same.  Twin just inside: the same cell one grid step wider, inside the margin.
"""
import copy

from agquar.array import slice as slice_mod

from . import _gds

CHECK = "margin"
VIEW = "sizes"


def damage(out, twin, flow):
    sizes = copy.deepcopy(flow.sizes)
    w = sizes["ref"]["r12"]["w"]
    sizes["ref"]["r12"]["w"] = round(w + _gds.GRID_NM * 1e-3 if twin else 2 * w, 3)
    slice_mod.build(flow.image_path, out, sizes=sizes)     # both views from the damaged copy
    return f"ref_r12_cell W {w} -> {sizes['ref']['r12']['w']} um in both views"
