"""Thermometer to Gray decoder (schematic gray_dec.sch beside this file).

t1 = level >= 1, t2 = level >= 2, t3 = level >= 3; q1 = t2, q0 = t1 AND NOT t3, so levels 0..3
read 00, 01, 11, 10 and a one-level slip flips one bit.
"""
from pathlib import Path

from . import schematic, spice

HERE = Path(__file__).resolve().parent


def block(sizes):
    return spice.parse_subckt(schematic.netlist(HERE / "gray_dec.sch", sizes), "gray_dec")


def devices(sizes):
    ports, devs = block(sizes)
    connect = {p: p for p in ports}      # its ports carry the slice's own net names
    return spice.instantiate(devs, ports, "dec", connect)
