"""Control-line drivers: one inverter chain per control line of the read path, drawn in the slice.

Each chain takes a logic input `<line>_in` and drives `<line>` (wl0.., csel0.., pre_b, rwl, sae)
without inverting (an even number of stages).  The pfet sources of a chain sit on a supply pin of
their own, vdd_<group> (vdd_wl, vdd_csel, vdd_pre, vdd_rwl, vdd_sae), so that the bench measures
each driver's energy apart from the array's vdd; their bodies stay on vdd (one nwell), and at
one supply voltage no junction current flows between the two.  Sizes: sizes.yaml `drivers`,
sized for the line each chain will drive in the 16x16 array (the bench hangs that load on the
slice's pins).  A device wider than `finger` is drawn as equal parallel fingers.
"""
import math

from .device import Device

# control line -> the driver group (its size entry and its supply pin)
GROUPS = {"wl": "wl", "csel": "csel", "pre_b": "pre", "rwl": "rwl", "sae": "sae"}


def group_of(line):
    """'wl3' -> 'wl', 'csel0' -> 'csel', 'pre_b' -> 'pre_b' (the sizes key)."""
    for key in sorted(GROUPS, key=len, reverse=True):
        if line == key or (line.startswith(key) and line[len(key):].isdigit()):
            return key
    raise ValueError(f"no driver group for control line {line}")


def supply(line):
    return f"vdd_{GROUPS[group_of(line)]}"


def supplies(lines):
    """Driver supply pins of `lines`, in first-use order."""
    return list(dict.fromkeys(supply(x) for x in lines))


def input_pin(line):
    return f"{line}_in"


def fingers(name, model, w, l, d, g, s, b, finger):
    """One device of total width w, drawn as n equal fingers of at most `finger` um."""
    n = max(1, math.ceil(w / finger - 1e-9))
    wf = round(w / n, 3)
    if n == 1:
        return [Device(name, model, wf, l, d=d, g=g, s=s, b=b)]
    return [Device(f"{name}_f{k}", model, wf, l, d=d, g=g, s=s, b=b) for k in range(n)]


def chain(line, sizes):
    """Devices of the chain driving `line`: stage k output is drv_<line>_s<k>, the last is `line`.

    Listed in drawing order: the nfets from the last stage to the first, then the pfets from the
    first stage to the last.  Drawn in one row, the small early stages then sit in the middle of
    the chain and their nodes get short tracks; only the output spans the chain, and it is the
    line itself, driven by the largest stage.  (All nfets of all chains to one side, as the
    comparators are drawn, gave 20-30 fF of track on each inner node: 1.3 ns through sae's chain.)
    """
    s = sizes["drivers"]
    stages = s[group_of(line)]
    if len(stages) % 2:
        raise ValueError(f"drivers.{group_of(line)}: {len(stages)} stages would invert {line}")
    vdd_x, nfets, pfets, node = supply(line), [], [], input_pin(line)
    for k, (wp, wn) in enumerate(stages):
        out = line if k == len(stages) - 1 else f"drv_{line}_s{k}"
        base = f"drv_{line}_s{k}"
        pfets += fingers(f"{base}p", "pfet_01v8_lvt", wp, s["l_p"], out, node, vdd_x, "vdd",
                         s["finger"])
        nfets = fingers(f"{base}n", "nfet_01v8_lvt", wn, s["l_n"], out, node, "vss", "vss",
                        s["finger"]) + nfets
        node = out
    return nfets + pfets


def devices(lines, sizes):
    """Every chain, in the order of `lines`."""
    return [d for line in lines for d in chain(line, sizes)]
