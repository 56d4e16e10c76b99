"""The row decoder with its word-line drivers, drawn at the array's row pitch: the 4-bit row
address to 16 word lines, static CMOS, one netlist and one layout from one instance list.

    python3 -m agquar.array.row_decoder RUNDIR        # writes row_decoder.spice / .gds

Logic.  Two 2->4 predecoders with their own address inverters: pa<j> = ra1'.ra0' (j = ra1 ra0)
as NAND2 + inverter; pb<k> = wl_en.ra3'.ra2' (k = ra3 ra2) as a NOR2 of the opposite address
lines (dec<k>), then a NAND2 with wl_en and an inverter, so every pb line is low while wl_en is
low whatever the address does.  Row r = 4k + j: a NAND2 of pa<j> and pb<k> (wlb<r>), then the
word-line inverter, its pfets from vdd_wl.  wl_en reaches a word line through four gates.
Predecoders and NAND2s source from vdd_dec; every pfet body on vdd, every nfet body and source
on vss.

Floor plan (nm).  The array's word line r is at y = wordline_y(r); four rows make a tile
(TILE = 4 x ROW_PITCH), drawn with agquar.cells.fingers (fingers with W along y, gate
contacts in the band between tiles).  The tiles of one row group k hold, left to right:
- rails R1: ra0..ra3 from their pins at the bottom edge;
- column Q, tile j: pa<j>'s NAND2 and inverter, and ra<j>'s address inverter;
- rails: ra0_b, ra1_b; ra2, ra3 again (R3); ra2_b, ra3_b; pa0..pa3 down to the bottom bus;
- column P, tile k: pb<k>'s NOR2, NAND2 (its inner input wl_en: a rail through the gaps from
  its pin) and inverter;
- four chains j = 0..3, each the row NAND2 (inner input the pa<j> rail, outer input pb<k>)
  and the word-line inverter.
Each tile has four met2 tracks at the word lines' y (track t of tile k at wordline_y(4k + t)).
pb<k> runs on track 3 from column P to chain 3; chain j's wlb on track WLB_TRACK[j], its word
line on track j from its inverter to the right edge (pin wl<r>, met2, 0.26 um wide).  A stub
that comes down from the top band lands on track 1 or higher (a stub down to track 0 would
meet the same stub of the tile below).  Below tile 0 a met2 bus joins pa<j> to chain j's rail
and the two copies of ra2, ra3; above tile 3 the supply buses (vdd_wl, vdd_dec, vss) and a
tap row (p-taps on vss, n-taps on vdd: every diff within LU.2's 15 um) with the vdd bus.
The block's right edge is at x = 0 (the array's left edge when both are placed at one origin);
supply pins at the left edge, address and wl_en pins at the bottom edge.
"""
from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from agquar.array.cell_array import ROW_PITCH, wordline_y
from agquar.cells import fingers as fg
from agquar.cells import primitives as pr
from agquar.cells import spice
from agquar.cells.device import Device
from agquar.process import sky130 as P

TOP = "row_decoder"
ROWS = 16
ROWS_PER_TILE = 4
TILES = ROWS // ROWS_PER_TILE
ADDR = [f"ra{i}" for i in range(4)]
PORTS = ["vdd", "vss", "vdd_dec", "vdd_wl"] + ADDR + ["wl_en"] + [f"wl{r}" for r in range(ROWS)]
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# ---- vertical geometry (nm)
TILE = ROWS_PER_TILE * ROW_PITCH                        # 2200
H = TILE - fg.band_height()                             # tallest diff a tile holds (1375)
D0 = pr.up((TILE - H) / 2)  # diff bottom in a tile, centred on its tracks
WLB_TRACK = (1, 1, 2, 3)    # chain j's wlb (chain 0 on track 1: no stub lands on track 0)
VIA_H = pr.VIA // 2
PAD = pr.PAD_END                                        # via centre to its met1/met2 pad end
RAIL_PITCH = 2 * fg.M1_HW + fg.M1_SP                    # 400: met1 lines side by side
UNIT_GAP = fg.STUB_TO_DIFF                              # last diff to the next stub (same well)
WELL_STUB = fg.WELL_GAP - fg.STUB_TO_DIFF               # ... across a well edge
EDGE = 600      # last diff to the right edge: implants and lvtn stay clear of the array (ours)
PIN_LEN = 400
SDM = pr.nm(P.SDM_ENC_DIFF)
NW_ENC = pr.nm(P.NWELL_ENC_PDIFF)
LVTN = pr.nm(P.LVTN_ENC_GATE)
PTAP_NW = pr.nm(P.PTAP_NWELL_SP)
TAP_ENC = pr.nm(P.LICON_ENC_TAP_1D)


def track_y(k, t):
    """Centre of track t of tile k: word line 4k + t's y."""
    return wordline_y(ROWS_PER_TILE * k + t)


def d0(k):
    """Diff bottom of tile k."""
    return k * TILE + D0


# ------------------------------------------------------------------ the instance graph
@dataclass
class Inst:
    slot: str          # column position, the same in every tile
    tile: int
    cell: object       # fingers.Gate2 or fingers.Inv
    devices: list


def _nand(prefix, a, b, out, s):
    x = f"{prefix}_x"
    wn, wp, ln, lp = s
    return {"sB": Device(f"{prefix}_nb", NFET, wn, ln, x, b, "vss", "vss"),
            "sA": Device(f"{prefix}_na", NFET, wn, ln, out, a, x, "vss"),
            "pA": Device(f"{prefix}_pa", PFET, wp, lp, out, a, "vdd_dec", "vdd"),
            "pB": Device(f"{prefix}_pb", PFET, wp, lp, out, b, "vdd_dec", "vdd")}


def _nor(prefix, a, b, out, s):
    x = f"{prefix}_x"
    wp, wn, ln, lp = s
    return {"sB": Device(f"{prefix}_pb", PFET, wp, lp, x, b, "vdd_dec", "vdd"),
            "sA": Device(f"{prefix}_pa", PFET, wp, lp, out, a, x, "vdd"),
            "pA": Device(f"{prefix}_na", NFET, wn, ln, out, a, "vss", "vss"),
            "pB": Device(f"{prefix}_nb", NFET, wn, ln, out, b, "vss", "vss")}


def _inv(prefix, a, out, vdd_x, s, key):
    pw, pnf, nw, nnf = (s[f"{key}_p_w"], s[f"{key}_p_nf"], s[f"{key}_n_w"], s[f"{key}_n_nf"])
    ps = [Device(f"{prefix}_p{f}", PFET, pw, s["l_p"], out, a, vdd_x, "vdd") for f in range(pnf)]
    ns = [Device(f"{prefix}_n{f}", NFET, nw, s["l_n"], out, a, "vss", "vss") for f in range(nnf)]
    return ps, ns


def _gate2(slot, tile, kind, devs):
    order = ("sB", "sA", "pA", "pB")
    return Inst(slot, tile, fg.Gate2(kind, devs), [devs[r] for r in order])


def _inverter(slot, tile, ps, ns):
    return Inst(slot, tile, fg.Inv(ps, ns), ps + ns)


def _sel(bit, name):
    """The address line a predecoder input takes: the true line where the output's bit is 1."""
    return name if bit else f"{name}_b"


def instances(sizes):
    """Every cell of the decoder with its devices, tile by tile, slots left to right."""
    s = check_sizes(sizes)
    ln, lp = s["l_n"], s["l_p"]
    pre = (s["pre_n_w"], s["pre_p_w"], ln, lp)
    out = []
    for t in range(TILES):
        j = k = t
        # column Q: pa<j> = ra1'.ra0' and ra<j>'s inverter
        out.append(_gate2("Q_nand", t, "nand",
                          _nand(f"pa{j}_nand", _sel(j & 1, "ra0"), _sel(j & 2, "ra1"),
                                f"pa{j}_b", pre)))
        out.append(_inverter("Q_inv_pa", t, *_inv(f"pa{j}_inv", f"pa{j}_b", f"pa{j}",
                                                  "vdd_dec", s, "pa")))
        out.append(_inverter("Q_inv_addr", t, *_inv(f"ra{j}_inv", f"ra{j}", f"ra{j}_b",
                                                    "vdd_dec", s, "addr")))
        # column P: dec<k> = ra3'.ra2' as a NOR2 of the opposite lines; pb<k> = wl_en.dec<k>
        out.append(_gate2("P_nor", t, "nor",
                          _nor(f"dec{k}_nor", _sel(not k & 1, "ra2"), _sel(not k & 2, "ra3"),
                               f"dec{k}", (s["dec_p_w"], s["dec_n_w"], ln, lp))))
        out.append(_gate2("P_nand", t, "nand",
                          _nand(f"pb{k}_nand", "wl_en", f"dec{k}", f"pb{k}_b", pre)))
        out.append(_inverter("P_inv", t, *_inv(f"pb{k}_inv", f"pb{k}_b", f"pb{k}", "vdd_dec",
                                               s, "pb")))
        for c in range(ROWS_PER_TILE):
            r = ROWS_PER_TILE * t + c
            out.append(_gate2(f"C{c}_nand", t, "nand",
                              _nand(f"row{r}_nand", f"pa{c}", f"pb{t}", f"wlb{r}",
                                    (s["row_n_w"], s["row_p_w"], ln, lp))))
            out.append(_inverter(f"C{c}_inv", t, *_inv(f"row{r}_drv", f"wlb{r}", f"wl{r}",
                                                       "vdd_wl", s, "wl")))
    return out


def devices(sizes):
    return [d for inst in instances(sizes) for d in inst.devices]


def netlist(sizes):
    return f"* {TOP}: 16-row decoder with word-line drivers\n" + \
        spice.subckt(TOP, PORTS, devices(sizes))


# ------------------------------------------------------------------ sizes
W_KEYS = ("row_n_w", "row_p_w", "pre_n_w", "pre_p_w", "dec_p_w", "dec_n_w", "wl_p_w", "wl_n_w",
          "pa_p_w", "pa_n_w", "pb_p_w", "pb_n_w", "addr_p_w", "addr_n_w")


def check_sizes(sizes):
    """The row_decoder section (agquar.design.sizes validates its numbers and bins); here what
    the pitch adds: every finger on the grid and no taller than the diff a tile holds."""
    from agquar.design.sizes import SizesError
    s = sizes.get("row_decoder") if isinstance(sizes, dict) else None
    if not isinstance(s, dict):
        raise SizesError("sizes.yaml: no row_decoder section")
    for k in W_KEYS:
        w = s.get(k)
        if isinstance(w, bool) or not isinstance(w, (int, float)):
            raise SizesError(f"sizes.yaml: row_decoder.{k} = {w!r} is not a number")
        try:
            wn = pr.nm(w)
        except ValueError:
            raise SizesError(f"sizes.yaml: row_decoder.{k} = {w} um is off the {P.GRID} um "
                             "grid") from None
        if wn > H:
            raise SizesError(f"sizes.yaml: row_decoder.{k} = {w} um: a finger is at most "
                             f"{H / 1000} um, the diff a tile of {ROWS_PER_TILE} rows at "
                             f"{ROW_PITCH / 1000} um holds")
    return s


# ------------------------------------------------------------------ layout
# vertical plan outside the tiles (nm)
# bottom bus: its first line m2.2 plus 10 nm (ours) below track 0 of tile 0
BUS_Y0 = track_y(0, 0) - 2 * pr.PAD_HW - fg.M1_SP - 10
# bottom bus line of each net: pa<j> (its rail R2_pa<j> to chain j's) on line j; the second
# copies of ra2 and ra3 (R1 to R3, left of every R2_pa) share lines 0 and 1 (Router checks)
BUS = {**{f"pa{j}": j for j in range(4)}, "ra2": 0, "ra3": 1}
Y_BOTTOM = BUS_Y0 - max(BUS.values()) * RAIL_PITCH - PAD     # bottom edge: the input pins
SUP_Y0 = track_y(TILES - 1, 3) + 2 * pr.PAD_HW + fg.M1_SP   # supply buses above the last track
SUPPLY_BUS = ("vdd_wl", "vdd_dec", "vss")
TAP_H = pr.TAP_W
Y_TAP = SUP_Y0 + len(SUPPLY_BUS) * RAIL_PITCH - TAP_H // 2   # tap row; the vdd bus over it
NW_TOP = Y_TAP + TAP_H + NW_ENC


def slot_order():
    """Rails and cell slots left to right: ("rail", name) or ("cell", slot)."""
    order = [("rail", f"R1_{a}") for a in ADDR]
    order += [("cell", "Q_nand"), ("cell", "Q_inv_pa"), ("cell", "Q_inv_addr")]
    # column Q's complement rails first, then the true and complement rails of column P, then
    # pa<j> going down: column Q's jumpers run left, column P's right, on the same tracks
    order += [("rail", "R2_ra0_b"), ("rail", "R2_ra1_b"), ("rail", "R3_ra2"), ("rail", "R3_ra3"),
              ("rail", "R2_ra2_b"), ("rail", "R2_ra3_b")]
    order += [("rail", f"R2_pa{j}") for j in range(4)]
    order += [("cell", "P_nor"), ("cell", "P_nand"), ("cell", "P_inv")]
    for c in range(ROWS_PER_TILE):
        order += [("cell", f"C{c}_nand"), ("cell", f"C{c}_inv")]
    return order


def _first_pol(cell):
    return cell.ser_pol if isinstance(cell, fg.Gate2) else "p"


def _last_pol(cell):
    return cell.par_pol if isinstance(cell, fg.Gate2) else "n"


def place(insts):
    """x (nm) of every rail and of every slot's stub, and the right edge (left edge at 0):
    rails RAIL_PITCH apart, a cell's stub RAIL_PITCH right of a rail, a rail or the next
    stub UNIT_GAP (WELL_STUB across a well edge) right of a cell's last diff."""
    cells = {}
    for i in insts:
        cells.setdefault(i.slot, i.cell)
    x_of, x, prev = {}, PIN_LEN + RAIL_PITCH // 2, None      # prev: (kind, x or right, pol)
    for kind, name in slot_order():
        if prev is None:
            pass
        elif prev[0] == "rail":
            x = prev[1] + RAIL_PITCH
        elif kind == "rail":
            x = prev[1] + UNIT_GAP
        else:
            x = prev[1] + (UNIT_GAP if prev[2] == _first_pol(cells[name]) else WELL_STUB)
        x_of[name] = x
        prev = ("rail", x, None) if kind == "rail" else \
            ("cell", x + cells[name].width(), _last_pol(cells[name]))
    return x_of, prev[1] + EDGE


class Router:
    """met1 verticals by key (x, lowest, highest y) and met2 segments on a y with via1s."""

    def __init__(self, cv):
        self.cv = cv
        self.v = {}          # key -> [x, y0, y1]
        self.segs = []       # (net, y, x0, x1, via xs)

    def vline(self, key, x, y0, y1):
        if key in self.v:
            if self.v[key][0] != x:
                raise AssertionError(f"met1 line {key} at two x")            # layout bug
            self.v[key][1] = min(self.v[key][1], y0)
            self.v[key][2] = max(self.v[key][2], y1)
        else:
            self.v[key] = [x, y0, y1]

    def seg(self, net, y, points, reach=()):
        """met2 on y over points [(key, x)] with a via1 at each (key None: the met1 there is
        already wide enough) and out to the xs in `reach` (no via)."""
        for key, x in points:
            if key is not None:
                self.vline(key, x, y - PAD, y + PAD)
        xs = [x for _, x in points]
        self.segs.append((net, y, min(xs + list(reach)), max(xs + list(reach)), xs))

    def draw(self):
        """met1, met2 and via1; a met2 label (no pin) names each internal net once, so the
        extracted netlists keep the schematic's names (ports are named by their pins)."""
        h = fg.M1_HW
        for x, y0, y1 in self.v.values():
            self.cv.box("met1", x - h, y0, x + h, y1)
        by_y, named = {}, set(PORTS)
        for net, y, x0, x1, xs in self.segs:
            if net not in named:
                named.add(net)
                self.cv.label("met2", net, xs[0] - VIA_H, y - VIA_H, xs[0] + VIA_H, y + VIA_H)
            for other, ox0, ox1 in by_y.get(y, []):
                if other != net and x0 < ox1 + 2 * PAD + fg.M1_SP and ox0 < x1 + 2 * PAD + fg.M1_SP:
                    raise AssertionError(f"met2 {net} and {other} too close on y {y}")   # bug
            by_y.setdefault(y, []).append((net, x0, x1))
            self.cv.box("met2", x0 - PAD, y - pr.PAD_HW, x1 + PAD, y + pr.PAD_HW)
            for x in xs:
                self.cv.box("via1", x - VIA_H, y - VIA_H, x + VIA_H, y + VIA_H)


def layout(sizes):
    """klayout.db Layout with one flat cell TOP; its right edge at x = 0."""
    insts = instances(sizes)
    x_of, x_right = place(insts)
    ly = db.Layout()
    ly.dbu = P.DBU
    cell = ly.create_cell(TOP)
    cv = pr.Canvas(ly, cell)
    rt = Router(cv)
    pins = {}                                    # (slot, tile) -> fingers.Pins
    for i in insts:
        pins[(i.slot, i.tile)] = i.cell.draw(cv, x_of[i.slot], d0(i.tile), d0(i.tile) + H)
    nwells = _wells_and_implants(cv, pins)
    _route(rt, pins, x_of, x_right)
    _supplies_and_taps(cv, rt, pins, nwells, x_right)
    rt.draw()
    cell.transform(db.Trans(db.Vector(-x_right, 0)))
    return ly


def _key(slot, t, kind, i=0):
    return f"{slot}.{t}.{kind}{i}"


def _outs(pins, slot, t):
    """(key, x) of a cell's output columns."""
    return [(_key(slot, t, "o", n), o.x) for n, o in enumerate(pins[(slot, t)].outs)]


def _stub(pins, slot, t):
    return (_key(slot, t, "stub"), pins[(slot, t)].stub)


def _gap(pins, slot, t, key=None):
    """(key, x) of a cell's A line: its own in each tile, or one line `key` through all."""
    return (key or _key(slot, t, "gap"), pins[(slot, t)].gap)


def _route(rt, pins, x_of, x_right):
    """Tracks inside the tiles, the rails, the bottom bus and the input pins."""
    ends = fg.MCON_H + fg.M1_END
    through = {"P_nand": "wl_en"} | {f"C{c}_nand": f"pa{c}" for c in range(ROWS_PER_TILE)}
    for (slot, t), p in pins.items():
        for n, o in enumerate(p.outs):
            rt.vline(_key(slot, t, "o", n), o.x, min(o.ys) - PAD, max(o.ys) + PAD)
        rt.vline(_key(slot, t, "stub"), p.stub, p.stub_y - ends, p.stub_y + ends)
        if p.gap is not None:
            rt.vline(through.get(slot) or _key(slot, t, "gap"), p.gap, p.gap_y - ends,
                     p.gap_y + ends)
    rail = {name: (name, x) for name, x in x_of.items() if name.startswith("R")}
    r1 = {a: rail[f"R1_{a}"] for a in ADDR}
    r3 = {"ra2": rail["R3_ra2"], "ra3": rail["R3_ra3"]}

    def line(name, true_rails):
        """The rail of address line `name` (ra<i> or ra<i>_b) nearest the cell."""
        return true_rails[name] if name in true_rails else rail[f"R2_{name}"]
    for t in range(TILES):
        j = k = t
        y = [track_y(t, n) for n in range(4)]
        # column Q: pa<j> and ra<j>_b
        u0, u1 = _sel(j & 1, "ra0"), _sel(j & 2, "ra1")
        rt.seg(u0, y[0], [line(u0, r1), _gap(pins, "Q_nand", t)])
        rt.seg(u1, y[1], [line(u1, r1), _stub(pins, "Q_nand", t)])
        rt.seg(f"pa{j}_b", y[2], _outs(pins, "Q_nand", t) + [_stub(pins, "Q_inv_pa", t)])
        rt.seg(f"pa{j}", y[2], _outs(pins, "Q_inv_pa", t) + [rail[f"R2_pa{j}"]])
        rt.seg(f"ra{j}", y[3], [r1[f"ra{j}"], _stub(pins, "Q_inv_addr", t)])
        rt.seg(f"ra{j}_b", y[3], _outs(pins, "Q_inv_addr", t) + [rail[f"R2_ra{j}_b"]])
        # column P: dec<k>, then pb<k> on track 3 to every chain's outer input
        v2, v3 = _sel(not k & 1, "ra2"), _sel(not k & 2, "ra3")
        rt.seg(v2, y[0], [line(v2, r3), _gap(pins, "P_nor", t)])
        rt.seg(v3, y[1], [line(v3, r3), _stub(pins, "P_nor", t)])
        rt.seg(f"dec{k}", y[2], _outs(pins, "P_nor", t) + [_stub(pins, "P_nand", t)])
        rt.seg(f"pb{k}_b", y[2], _outs(pins, "P_nand", t) + [_stub(pins, "P_inv", t)])
        rt.seg(f"pb{k}", y[3], _outs(pins, "P_inv", t) +
               [_stub(pins, f"C{c}_nand", t) for c in range(ROWS_PER_TILE)])
        # chains: wlb on its track to the driver, the word line on its own to the right edge
        for c in range(ROWS_PER_TILE):
            r = ROWS_PER_TILE * t + c
            rt.seg(f"wlb{r}", track_y(t, WLB_TRACK[c]),
                   _outs(pins, f"C{c}_nand", t) + [_stub(pins, f"C{c}_inv", t)])
            rt.seg(f"wl{r}", y[c], _outs(pins, f"C{c}_inv", t), reach=(x_right - PAD,))
            rt.cv.pin("met2", f"wl{r}", x_right - PIN_LEN, y[c] - pr.PAD_HW, x_right,
                      y[c] + pr.PAD_HW)
    # bottom bus
    ybus = {n: BUS_Y0 - i * RAIL_PITCH for n, i in BUS.items()}
    for c in range(ROWS_PER_TILE):
        rt.seg(f"pa{c}", ybus[f"pa{c}"], [rail[f"R2_pa{c}"], _gap(pins, f"C{c}_nand", 0,
                                                                    f"pa{c}")])
    for a in ("ra2", "ra3"):
        rt.seg(a, ybus[a], [r1[a], r3[a]])
    for a in ADDR:
        _pin_down(rt, r1[a], a)
    _pin_down(rt, _gap(pins, "P_nand", 0, "wl_en"), "wl_en")


def _pin_down(rt, point, net):
    key, x = point
    rt.vline(key, x, Y_BOTTOM, Y_BOTTOM + PIN_LEN)
    rt.cv.pin("met1", net, x - fg.M1_HW, Y_BOTTOM, x + fg.M1_HW, Y_BOTTOM + PIN_LEN)


def _wells_and_implants(cv, pins):
    """Implants per strip (same polarity merged across gaps under nsdm.1/psdm.1), one lvtn
    box over every gate, nwell columns from tile 0 to the tap row, npc over each top band's
    pads and each gap pad.  Returns the nwell columns' x spans."""
    reg = {"n": db.Region(), "p": db.Region()}
    nw = db.Region()
    xs = []
    for p in pins.values():
        for s in p.strips:
            reg[s.pol].insert(db.Box(s.x0 - SDM, s.y0 - SDM, s.x1 + SDM, s.y1 + SDM))
            xs += [s.x0, s.x1]
            if s.pol == "p":
                nw.insert(db.Box(s.x0 - NW_ENC, d0(0) - NW_ENC, s.x1 + NW_ENC, NW_TOP))

    def closed(region, gap):
        half = gap // 2
        return region.merged().sized(half).merged().sized(-half).merged()
    for pol, name in (("n", "nsdm"), ("p", "psdm")):
        cv.cell.shapes(cv.layout.layer(*P.DRAWING[name])).insert(
            closed(reg[pol], pr.nm(P.SDM_SP)))
    wells = closed(nw, pr.nm(P.NWELL_SP))
    cv.cell.shapes(cv.layout.layer(*P.DRAWING["nwell"])).insert(wells)
    cv.box("lvtn", min(xs) - LVTN, d0(0) - LVTN, max(xs) + LVTN, d0(TILES - 1) + H + LVTN)
    for t in range(TILES):
        yp = d0(t) + H + fg.PAD_Y
        cv.box("npc", min(xs) - 2 * fg.NPC_H, yp - fg.NPC_H, max(xs), yp + fg.NPC_H)
    for p in pins.values():
        if p.gap is not None:
            cv.box("npc", p.gap - fg.NPC_H, p.gap_y - fg.NPC_H, p.gap + fg.NPC_H,
                   p.gap_y + fg.NPC_H)
    return sorted((b.left, b.right) for b in (poly.bbox() for poly in wells.each()))


def _supplies_and_taps(cv, rt, pins, nwells, x_right):
    """Every source column as a met1 line up to its supply bus (vss on to the p-taps); the
    tap row (a p-tap under the vss lines of each p-well stretch, an n-tap in each nwell) with
    the vdd bus over it; supply pins at the left edge."""
    sup = {}                                         # x -> net (one line per column x)
    for p in pins.values():
        for net, term in p.supplies:
            if sup.setdefault(term.x, net) != net:
                raise AssertionError(f"two supplies on the column at x {term.x}")     # bug
            rt.vline(f"sup.{term.x}", term.x, min(term.ys) - PAD, max(term.ys) + PAD)
    bus_y = {n: SUP_Y0 + i * RAIL_PITCH for i, n in enumerate(SUPPLY_BUS)}
    for net in SUPPLY_BUS:
        pts = [(f"sup.{x}", x) for x in sorted(sup) if sup[x] == net]
        rt.seg(net, bus_y[net], pts, reach=(PAD,))
        cv.pin("met2", net, 0, bus_y[net] - pr.PAD_HW, PIN_LEN, bus_y[net] + pr.PAD_HW)
    vss_x = sorted(x for x, n in sup.items() if n == "vss")
    edges = [0] + [e for w in nwells for e in w] + [x_right - EDGE]
    for i in range(0, len(edges), 2):                # the p-well stretches between nwells
        lo, hi = edges[i] + (PTAP_NW if i else 0), edges[i + 1] - PTAP_NW
        inside = [x for x in vss_x if lo < x < hi]
        if inside:
            _tap(cv, "p", pr.up(max(lo, inside[0] - RAIL_PITCH)),
                 pr.down(min(hi, inside[-1] + RAIL_PITCH)))
            for x in inside:
                rt.vline(f"sup.{x}", x, Y_TAP, Y_TAP + TAP_H)
    yv = Y_TAP + TAP_H // 2
    vias = []
    for lo, hi in nwells:
        vias += _tap(cv, "n", pr.up(lo + NW_ENC), pr.down(hi - NW_ENC))
    rt.seg("vdd", yv, [(None, x) for x in vias], reach=(PAD,))
    cv.pin("met2", "vdd", 0, yv - pr.PAD_HW, PIN_LEN, yv + pr.PAD_HW)


def _tap(cv, pol, x0, x1):
    """A tap strip [x0, x1] x [Y_TAP, Y_TAP + TAP_H]: licons, li1, mcons, a met1 strip as wide
    as a via pad, its implant.  Returns the x of via1 landings on its met1."""
    y0 = Y_TAP
    cv.box("tap", x0, y0, x1, y0 + TAP_H)
    cv.box("psdm" if pol == "p" else "nsdm", x0 - SDM, y0 - SDM, x1 + SDM, y0 + TAP_H + SDM)
    ly0, ly1 = y0 + TAP_ENC, y0 + TAP_ENC + pr.LICON
    lic = pr.centred(x0, x1, pr.LICON, pr.LICON_PITCH, TAP_ENC)
    for x in lic:
        cv.box("licon", x, ly0, x + pr.LICON, ly1)
    li0, li1 = lic[0] - fg.LI_END, lic[-1] + pr.LICON + fg.LI_END
    cv.box("li1", li0, ly0, li1, ly1)
    mc = pr.centred(li0, li1, pr.MCON, pr.MCON_PITCH, 0)
    for x in mc:
        cv.box("mcon", x, ly0, x + pr.MCON, ly1)
    m0, m1 = mc[0] - fg.M1_END, mc[-1] + pr.MCON + fg.M1_END
    yc = y0 + TAP_H // 2
    cv.box("met1", m0, yc - pr.PAD_HW, m1, yc + pr.PAD_HW)
    return [v + VIA_H for v in pr.centred(m0, m1, pr.VIA, pr.VIA_PITCH, PAD - VIA_H)]


# ------------------------------------------------------------------ build
def build(rundir, sizes=None):
    """Write rundir/row_decoder.spice and rundir/row_decoder.gds, each to a temporary file
    renamed into place, so nothing half-written ever carries the final name; on bad sizes
    nothing is written and an earlier result is removed (it is not this one)."""
    from ..design.sizes import SizesError
    rundir = Path(rundir)
    outs = (rundir / f"{TOP}.spice", rundir / f"{TOP}.gds")
    try:
        if sizes is None:
            from ..design import sizes as sizes_mod
            sizes = sizes_mod.load()
        text = netlist(sizes)
        ly = layout(sizes)
    except SizesError:
        for old in outs:
            old.unlink(missing_ok=True)
        raise
    rundir.mkdir(parents=True, exist_ok=True)
    tmps = (rundir / f".{TOP}.tmp.spice", rundir / f".{TOP}.tmp.gds")
    tmps[0].write_text(text)
    ly.write(str(tmps[1]))
    for tmp, out in zip(tmps, outs):
        os.replace(tmp, out)
    return outs


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw the row decoder (netlist and layout).")
    ap.add_argument("rundir")
    a = ap.parse_args(argv)
    from agquar.design.sizes import SizesError
    try:
        sp, gds = build(a.rundir)
    except SizesError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"wrote {sp} and {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
