"""Deliberate test bug: two ports swapped on the schematic's .subckt line.

It breaks the slice's interface: q1 and q0 change places in the port list while every device
keeps its nets, so anything that instantiates the subcircuit by position (the benches, the
array) gets the two output bits the wrong way round.  netgen matches pins by name and passes
it; LVS must fail it by the port order check against the interface (slice.PORTS).  The GDS is
untouched, so DRC stays clean.  Twin just inside: the same ports in the same order, the
.subckt line written over continuation lines, which LVS passes.
"""
from . import _gds

CHECK = "lvs"
VIEW = "schematic"
EXPECT = "port_order"        # LVS must fail on the port order, with DRC clean
DRC_CLEAN = True
SWAP = ("q1", "q0")


def damage(out, twin, flow):
    return swap_ports(out / "spine.spice", "spine", SWAP, twin)


def swap_ports(path, top, swap, twin):
    """Ports `swap` exchanged on the .subckt line of `top` in the netlist at `path` (twin: the
    line kept in order, split over a continuation line); says what it did."""
    lines = path.read_text().splitlines(keepends=True)
    heads = [i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {top} ")]
    if len(heads) != 1:
        raise _gds.DamageError(f"{path}: {len(heads)} .subckt {top} lines, one expected")
    i = heads[0]
    toks = lines[i].split()
    if any(t not in toks for t in swap):
        raise _gds.DamageError(f"{path}: the .subckt line has no port {swap}")
    a, b = (toks.index(t) for t in swap)
    if twin:
        k = len(toks) // 2
        lines[i] = " ".join(toks[:k]) + "\n+ " + " ".join(toks[k:]) + "\n"
        what = "the .subckt line split over a continuation line"
    else:
        toks[a], toks[b] = toks[b], toks[a]
        lines[i] = " ".join(toks) + "\n"
        what = f"ports {swap[0]} and {swap[1]} swapped on the .subckt line"
    path.write_text("".join(lines))
    return what
