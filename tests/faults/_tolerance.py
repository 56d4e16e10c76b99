"""netgen's property tolerance for a MOS model, read from the kit's netgen setup, and the grid
steps that sit just inside and just past it.

Where it comes from: $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl, the `foreach dev
$devices` block whose `lappend devices` list names the model, sets for both circuits
`property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` (and the same for -circuit2).  netgen
compares |a - b| against the tolerance times the mean of the two (its report prints 0.84
against 0.8485 as delta=1.01%), so a step of k grid units on a size s has the delta
2 k g / (2 s + k g) when it grows and 2 k g / (2 s - k g) when it shrinks.
"""
import re

from agquar.signoff.kit import kit_paths

from ._gds import GRID_NM, DamageError


def tolerance(prop, model):
    """The kit's netgen tolerance of property `prop` ("w" or "l") for `model` (no prefix)."""
    setup = kit_paths(("netgen_setup",))["netgen_setup"]
    blocks = re.split(r"^set devices \{\}$", setup.read_text(), flags=re.M)
    mine = [b for b in blocks if re.search(rf"lappend devices .*\bsky130_fd_pr__{model}\b", b)]
    if len(mine) != 1:
        raise DamageError(f"{setup}: {len(mine)} device blocks name {model}, one expected")
    tols = {float(x) for x in re.findall(rf"tolerance .*\{{{prop} ([0-9.eE+-]+)\}}", mine[0])}
    if len(tols) != 1:
        raise DamageError(f"{setup}: {model} has {prop} tolerances {sorted(tols)}, one expected")
    return tols.pop()


def delta(size_nm, steps):
    """netgen's relative difference between size_nm and size_nm + steps grid units."""
    d = steps * GRID_NM
    return 2 * abs(d) / (2 * size_nm + d)


def steps_around(size_nm, tol, sign):
    """(steps just inside, steps just past) the tolerance, growing (sign +1) or shrinking (-1)
    the size by whole grid steps; a size too small to have a step inside is refused."""
    k = 1
    while delta(size_nm, sign * k) <= tol:
        k += 1
    if k == 1:
        raise DamageError(f"{size_nm} nm: even one grid step is past the tolerance {tol}")
    return sign * (k - 1), sign * k


def first_past(size_nm, tol, sign):
    """The fewest whole grid steps (signed) past the tolerance, growing (+1) or shrinking (-1);
    for a size whose one step is already past (L 0.15: 3.3 %) that is one step."""
    k = 1
    while delta(size_nm, sign * k) <= tol:
        k += 1
    return sign * k
