"""The spine slice: a 4x2 four-level array with 2:1 column mux, three reference branches, three
comparators, the Gray decoder and the drivers of its control lines, from a hex image to one
netlist and one layout.

Both views come from one flat device list, so the layout is drawn from the same devices that the
schematic netlist lists.
"""
import sys
from pathlib import Path

from ..cells import bitcell, column, comparator, driver, gray_dec, spice
from . import channel
from .image import SPINE, generator_main, read_or_clear

TOP = "spine"
CONTROL = [f"wl{r}" for r in range(SPINE.rows)] + [f"csel{c}" for c in range(SPINE.mux)] + \
          ["pre_b", "rwl", "sae"]
# Each control line is driven by its drawn inverter chain (cells/driver.py) from a logic input
# <line>_in and a supply pin of its own, so a bench measures every supply's energy.
INPUTS = [driver.input_pin(c) for c in CONTROL]
DRIVER_SUPPLIES = driver.supplies(CONTROL)
# The control lines stay pins: the bench hangs the rest of the 16x16 array's load on them and
# times the read from them.  dl and the reference lines are analog test pins (level voltages).
# The comparators' supply is a pin of its own (comparator.SUPPLY): their energy counts once for
# each data column of the array.
PORTS = ["vdd", "vss", comparator.SUPPLY] + DRIVER_SUPPLIES + INPUTS + CONTROL + ["q1", "q0", "dl"] + \
        [f"ref_{r}" for r in column.REFS]

# Nets routed between vss shields (array/channel.py): each comparator's differential pairs, and
# the data and reference lines, which a switching track beside them kicked by tens of mV
# (extracted: t1 to ref_r23 9.5 fF, wl0 to dl 13 fF, dl to ref_r23 15 fF on 40-70 fF lines).
SHIELDED = [comparator.pairs(r) for r in column.REFS] + \
    [[("dl",)] + [(f"ref_{r}",) for r in column.REFS]]

def devices(image, sizes):
    """Flat device list of the slice, grouped by block in layout order."""
    devs = bitcell.array(image.levels(), sizes)
    devs += column.data_column(image.geometry.cols, sizes)
    for ref in column.REFS:
        devs += column.reference(ref, sizes)
    for i, ref in enumerate(column.REFS, start=1):
        devs += comparator.devices(ref, i, sizes)
    devs += gray_dec.devices(sizes)
    devs += driver.devices(CONTROL, sizes)
    return devs


def netlist(image, sizes):
    return f"* {TOP}: slice of image {image.path}\n" + spice.subckt(TOP, PORTS,
                                                                    devices(image, sizes))


def layout(image, sizes):
    """klayout.db Layout of the slice (devices in one row, nets in the channel below)."""
    devs = devices(image, sizes)
    return channel.draw(devs, placement_order(devs), PORTS, TOP, pairs=SHIELDED)


def placement_order(devs):
    """Block by block, so each block's nets stay short: the loads (one hvi region), the
    precharge pfets, the array with its mux and reference cells, then each comparator and the
    decoder with their nfets beside their pfets, ordered inside to shorten their own nets, and
    the control-line drivers chain by chain (driver.chain gives their order)."""
    def block(d):
        head = d.name.split("_")[0]
        if head == "cmp":
            return d.name.rsplit("_", 1)[0]
        if head in ("dec", "drv"):
            return head
        return {"nfet_03v3_nvt": "0load", "pfet_01v8_lvt": "1pre"}.get(d.model, "2array")
    blocks = {}
    for d in devs:
        blocks.setdefault(block(d), []).append(d)
    order = []
    for name in sorted(blocks, key=lambda b: (not b[0].isdigit(), b if b[0].isdigit() else "")):
        group = blocks[name]
        if name.startswith(("cmp", "dec")):      # the drivers come in their drawing order
            group = shorten_nets(group)
        order += [d.name for d in group]
    return order


def shorten_nets(group, passes=12):
    """Barycentre ordering of one block: nfets left, pfets right, each device moved towards the
    mean position of the devices it shares a net with (supplies excluded), so the internal
    nodes of a comparator (regenerating, with no time for wire C) get short tracks."""
    # Nets in sorted order, never set order: a float sum over a set depends on the string hash
    # seed, which made two builds of one image route differently.
    def signal_nets(d):
        return sorted({d.d, d.g, d.s} - {"vdd", "vss"})
    pos = {d.name: i for i, d in enumerate(group)}
    nets = {}
    for d in group:
        for n in signal_nets(d):
            nets.setdefault(n, []).append(d.name)
    for _ in range(passes):
        centre = {n: sum(pos[m] for m in ms) / len(ms) for n, ms in nets.items()}
        def bary(d):
            own = [centre[n] for n in signal_nets(d)]
            return sum(own) / len(own) if own else pos[d.name]
        ranked = sorted(group, key=lambda d: (d.model != "nfet_01v8_lvt", bary(d)))
        pos = {d.name: i for i, d in enumerate(ranked)}
    return sorted(group, key=lambda d: pos[d.name])


def build(image_path, rundir, sizes=None):
    """Write rundir/spine.spice (schematic) and rundir/spine.gds; nothing on a bad image."""
    rundir = Path(rundir)
    # the whole image is validated first
    image = read_or_clear(image_path, SPINE, (rundir / f"{TOP}.spice", rundir / f"{TOP}.gds"))
    if sizes is None:
        from ..design import sizes as sizes_mod
        sizes = sizes_mod.load()
    schematic_text = netlist(image, sizes)
    lay = layout(image, sizes)
    rundir.mkdir(parents=True, exist_ok=True)
    _atomic_write(rundir / f"{TOP}.spice", schematic_text)
    tmp = rundir / f".{TOP}.tmp.gds"
    channel.write_gds(lay, tmp)
    tmp.replace(rundir / f"{TOP}.gds")
    return rundir / f"{TOP}.spice", rundir / f"{TOP}.gds"


def _atomic_write(path, text):
    tmp = path.with_name(f".{path.name}.tmp")
    tmp.write_text(text)
    tmp.replace(path)


def main(argv=None):
    return generator_main(build, "Draw the spine slice from a hex image.", argv)


if __name__ == "__main__":
    sys.exit(main())
