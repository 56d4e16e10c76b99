"""Deliberate test bug: two ports swapped on a block's schematic .subckt line.

It breaks the block's interface: its first two interface ports (bl0 and bl1 on the cell array,
vdd and vss on the row decoder) change places in the port list while every device keeps its
nets, so anything that instantiates the block by position gets the two the wrong way round.
netgen matches pins by name and passes it; LVS must fail it by the port order check against
the interface (the block's PORTS).  The GDS is untouched, so DRC stays clean.  Twin just
inside: the same ports in the same order, the .subckt line written over continuation lines,
which LVS passes.
"""
from .. import ports_swapped as slice_fault

ROW = "fault_ports_swapped"
ON = ("cell_array", "row_decoder")
CHECK = "lvs"
EXPECT = "port_order"        # LVS must fail on the port order, with DRC clean
DRC_CLEAN = True


def damage(view, twin, flow):
    return slice_fault.swap_ports(view.spice, view.top, tuple(view.ports[:2]), twin)
