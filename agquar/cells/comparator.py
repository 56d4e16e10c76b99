"""Read-path comparators: a static preamp in front of an NMOS StrongARM latch with a NAND SR latch
(schematics cmp_lvt.sch and cmp_nvt.sch beside this file, symbols cmp_lvt.sym and cmp_nvt.sym;
drawings in docs/comparators.md).

Ports of both: vdd vss en sae inp inn t tb.  t = 1 when inn (the data line) is below inp (the
reference), i.e. the cell conducts at least the level just below that reference.  en biases the
preamp; in the slice it is the reference word line rwl, so the preamp draws current only while a
read is on.  The comparators' pfet sources sit on their own supply pin, vdd_cmp (bodies on vdd),
so the bench counts their energy once per data column of the array.
The input pair follows the reference's common mode: lvt for ref_r01 (0.95-1.2 V), native
nfet_03v3_nvt for ref_r12 and ref_r23 (0.3-0.9 V), where an lvt pair would starve the tail.
"""
from dataclasses import replace
from pathlib import Path

from . import schematic, spice

HERE = Path(__file__).resolve().parent
KIND_OF_REF = {"r01": "cmp_lvt", "r12": "cmp_nvt", "r23": "cmp_nvt"}
KINDS = ("cmp_lvt", "cmp_nvt")
SUPPLY = "vdd_cmp"
ENABLE = "rwl"
# Differential node pairs inside each comparator.  The layout routes each pair in neighbouring
# tracks between vss shields (array/channel.py), so both nodes of a pair see the same wire C:
# routed freely, the gate stub of one latch input ran beside its drain stub three times as far
# as its mirror did (3.3 against 0.5 fF, extracted), and the in-situ trip points moved 20-40 mV.
PAIRS = (("an", "ap"), ("dn", "dp"), ("ln", "lp"), ("xb", "x"), ("xbm", "xm"))


def block(kind, sizes):
    """(ports, devices) of one comparator kind, netlisted from its xschem schematic."""
    return spice.parse_subckt(schematic.netlist(HERE / f"{kind}.sch", sizes), kind)


def devices(ref, index, sizes):
    """The comparator of reference `ref`, giving thermometer bit t<index> and its complement."""
    ports, devs = block(KIND_OF_REF[ref], sizes)
    placed = spice.instantiate(devs, ports, f"cmp_{ref}", dict(
        vdd=SUPPLY, vss="vss", en=ENABLE, sae="sae", inp=f"ref_{ref}", inn="dl",
        t=f"t{index}", tb=f"t{index}b"))
    # the pfet bodies stay on vdd (one nwell with the rest); only their sources move to vdd_cmp
    return [replace(d, b="vdd") if d.b == SUPPLY else d for d in placed]


def pairs(ref):
    """The differential net pairs of the comparator of `ref`, as the slice names them."""
    return [(f"cmp_{ref}_{a}", f"cmp_{ref}_{b}") for a, b in PAIRS]
