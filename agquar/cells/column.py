"""Column periphery and reference branches.

A data column is a native nfet_03v3_nvt load (gate and drain at vdd: the level 0 line still
reaches vdd, which a pfet load's crowding would not give), a pfet precharge (the native load
alone creeps up for ~100 ns from a discharged line), and nfet passgates of the column mux.
A reference branch is built the same way (same load, same precharge, a mux replica with its gate
at vdd) with a reference cell whose current sits between two data levels, so it tracks the data
cells over process and temperature.  ref_r01 sits below the smallest cell: same W, longer L.
"""
from .device import Device

REFS = ("r01", "r12", "r23")


def load(name, line, sizes):
    s = sizes["load"]
    return Device(f"{name}_load", "nfet_03v3_nvt", s["w"], s["l"], d="vdd", g="vdd", s=line, b="vss")


def precharge(name, line, sizes):
    s = sizes["precharge"]
    return Device(f"{name}_pre", "pfet_01v8_lvt", s["w"], s["l"], d=line, g="pre_b", s="vdd", b="vdd")


def mux(name, line, bitline, select, sizes):
    s = sizes["mux"]
    return Device(f"{name}_mux", "nfet_01v8_lvt", s["w"], s["l"], d=line, g=select, s=bitline, b="vss")


def data_column(cols, sizes, line="dl"):
    """Load and precharge on the data line, one mux passgate per bitline."""
    devs = [load("dcol", line, sizes), precharge("dcol", line, sizes)]
    devs += [mux(f"dcol_c{c}", line, f"bl{c}", f"csel{c}", sizes) for c in range(cols)]
    return devs


def reference(ref, sizes):
    """One reference branch: its line is ref_<ref>."""
    line, rbl, s = f"ref_{ref}", f"rbl_{ref}", sizes["ref"][ref]
    cell = Device(f"ref_{ref}_cell", "nfet_01v8_lvt", s["w"], s["l"],
                  d=rbl, g="rwl", s="vss", b="vss")
    return [load(f"ref_{ref}", line, sizes), precharge(f"ref_{ref}", line, sizes),
            mux(f"ref_{ref}", line, rbl, "vdd", sizes), cell]
