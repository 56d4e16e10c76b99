"""Clocked StrongARM comparators with SR-latched outputs (schematics cmp_n.sch, cmp_p.sch beside
this file).  Both are the same NMOS StrongARM; cmp_n has an nfet_01v8_lvt input pair for the high
references (ref_r01, ref_r12), cmp_p a native nfet_03v3_nvt pair for ref_r23, whose common mode
(~0.4 V) leaves an lvt pair off and a PMOS pair too slow at ss -40 C (the name is historical).
Ports of both: vdd vss sae inp inn t tb; t = 1 when inn (the data line) is below inp (the
reference), i.e. the cell conducts at least the level just below that reference.
"""
from pathlib import Path

from . import schematic, spice

HERE = Path(__file__).resolve().parent
KIND_OF_REF = {"r01": "cmp_n", "r12": "cmp_n", "r23": "cmp_p"}


def block(kind, sizes):
    """(ports, devices) of one comparator kind, netlisted from its xschem schematic."""
    return spice.parse_subckt(schematic.netlist(HERE / f"{kind}.sch", sizes), kind)


def devices(ref, index, sizes):
    """The comparator of reference `ref`, giving thermometer bit t<index> and its complement."""
    ports, devs = block(KIND_OF_REF[ref], sizes)
    return spice.instantiate(devs, ports, f"cmp_{ref}", dict(
        vdd="vdd", vss="vss", sae="sae", inp=f"ref_{ref}", inn="dl",
        t=f"t{index}", tb=f"t{index}b"))
