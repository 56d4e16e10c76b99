"""Deliberate test bug: the read column bench's middle reference cell (ref_r12_cell) at twice its
W, in a copy of the sizes the bench is given (agquar/benches/column_dc.py).

It breaks the gap between ref_r12 and level 2: a reference cell twice as wide pulls ref_r12 down
towards level 2, so the smallest level-to-reference gap of the column falls below the margin
row's limit.  Caught by tests/test_column.py (the column's smallest gap at the short corners).
Not a fault of the flow's `faults` stage: the column bench is a schematic bench of the read
column, not of the built slice.  agquar/design/sizes.py would refuse such a sizes file
(ref.r12 must lie between the level-1 and level-2 cells); the damage edits the loaded copy.
Twin just inside: the same cell one grid step (5 nm) wider, whose gap stays above the limit.
"""
import copy

CHECK = "column_gap"
VIEW = "column_sizes"
GRID_UM = 0.005


def sizes_copy(sizes, twin=False):
    """A deep copy of `sizes` with ref.r12's W doubled (twin: one grid step wider)."""
    out = copy.deepcopy(sizes)
    w = out["ref"]["r12"]["w"]
    out["ref"]["r12"]["w"] = round(w + GRID_UM if twin else 2 * w, 3)
    return out
