"""The rest of the 16x16 array on the slice's control lines: a bench element, not a drawn block.

The slice holds 4 word lines of 2 cells, one data column and 3 comparators; the drivers are sized
for the 16x16 array (sizes.yaml `drivers`, `array16`).  So that each driver sees, and each supply
pays for, the line it will drive there, the bench hangs on every control line the gates the
slice lacks, as real devices of the kit (their gate C follows the corner and the bias), and the
line's wire:
  word line  : cells up to array16.cols, at the level-3 W (every cell level 3: the worst line);
  csel, pre_b, sae: the slice's data-column devices on the line, once more for each data column
               the array has beyond the slice's (8 data columns against 1);
  rwl        : the comparators' preamp tails (en), once more for each data column; the reference
               cells are all in the slice already;
  every line : met1 wire across (cols + ref_cols) x pitch, as grounded C (sky130.met1_c_per_um).
A dummy gate's drain and source sit on its body rail (nfet: vss, pfet: vdd), so it draws no DC.
Identical dummies on one line are written as one instance with m = their count: the same gate C
and charge as separate instances (exactly, at nominal; every .meas result of the R+C read bench
at tt 27 C agreed within 0.001 %), at a fraction of the device evaluations (205 instances become
10; the C-only Monte Carlo read ran 1.7x faster, and with mismatch on, the slice's own devices
draw the same values: seed 1's line voltages moved at most 16 uV).
"""
from ..array.image import SPINE
from ..cells import bitcell
from ..cells.device import Device
from ..process import sky130

SUBCKT = "array_load"


def data_columns(sizes):
    return sizes["array16"]["cols"] // SPINE.mux


def wire_c(sizes):
    """Grounded C (F) of one horizontal control line across the 16x16 array."""
    a = sizes["array16"]
    length = (a["cols"] + a["ref_cols"]) * a["pitch"]
    return length * sky130.met1_c_per_um(a["wire_w"])


def dummy(d, line, k):
    rail = "vss" if d.model.startswith("nfet") else "vdd"
    return Device(f"ld_{line}_{d.name}_{k}", d.model, d.w, d.l, d=rail, g=line, s=rail, b=rail)


def extra_gates(line, slice_devices, sizes):
    """Dummy devices that bring `line`'s gate load up to the 16x16 array's."""
    gated = [d for d in slice_devices if d.g == line and not d.name.startswith("drv_")]
    if line.startswith("wl"):
        cells = [d for d in gated if d.name.startswith("cell_")]
        lvl3 = bitcell.device(3, 0, 0, sizes)
        return [dummy(lvl3, line, k) for k in range(sizes["array16"]["cols"] - len(cells))]
    per_column = [d for d in gated if not d.name.startswith("ref_")]   # references are shared
    copies = data_columns(sizes) - SPINE.outputs
    return [dummy(d, line, k) for k in range(copies) for d in per_column]


def merged(devices):
    """SPICE lines of `devices` with identical ones (same model, size and nets) as one instance
    with m = their count, in first-seen order."""
    groups = {}
    for d in devices:
        groups.setdefault((d.model, d.w, d.l, d.d, d.g, d.s, d.b), []).append(d)
    return [same[0].spice(m=len(same)) for same in groups.values()]


def subckt(lines, slice_devices, sizes):
    """.subckt array_load vdd vss <lines...>: dummy gates and wire C of the 16x16 array."""
    out = [f"* the 16x16 array's load beyond the slice (agquar/benches/array_load.py)",
           f".subckt {SUBCKT} vdd vss {' '.join(lines)}"]
    c = wire_c(sizes)
    for line in lines:
        out += merged(extra_gates(line, slice_devices, sizes))
        out.append(f"Cw_{line} {line} vss {c * 1e15:.4g}f")
    out.append(f".ends {SUBCKT}")
    return "\n".join(out) + "\n"
