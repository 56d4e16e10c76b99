"""The ROM cell: level 0 is no transistor, levels 1..3 an nfet_01v8_lvt of three widths.

Netlist: drain on the bitline, gate on the word line, source on vss.  Layout: the cells of one
bitline sit side by side in the array segment of the row, word line order.
"""
from .device import Device


def width(level, sizes):
    """Drawn W of a level (None for level 0: no transistor)."""
    return None if level == 0 else sizes["cell"]["w"][level]


def device(level, row, col, sizes):
    if level == 0:
        return None
    return Device(f"cell_r{row}_c{col}", "nfet_01v8_lvt", width(level, sizes), sizes["cell"]["l"],
                  d=f"bl{col}", g=f"wl{row}", s="vss", b="vss")


def array(levels, sizes):
    """All cells of a level map levels[row][col]."""
    out = []
    for col in range(len(levels[0])):
        for row in range(len(levels)):
            dev = device(levels[row][col], row, col, sizes)
            if dev:
                out.append(dev)
    return out
