"""Gate cells drawn at a row pitch: multi-finger transistor strips with vertical gates, their
gate contacts in the bands between tiles.

Periphery beside a memory array must fit the array's row pitch.  One row of transistors does
not fit 0.55 um, so the cells here are drawn in tiles of several rows (the caller's tile
height): inside a tile each device is a strip of fingers (W along y, up to the tile's diff
height `h`; fingers side by side in x, neighbours sharing source/drain contact columns), and
the gate contacts sit in the band between one tile's diffs and the next tile's.  Tiles repeat
by translation, so every vertical line of a cell (a supply column, an input rail) lines up
with the same line in the tiles above and below.

Band (nm above the tile's diff top d1, the tile period `tile` = h + band):
- top band: the outer input's poly pads and the inverter's gate bar, their licons at
  d1 + PAD_Y (clear of n- and p-diff and of the p+ implant), one li1 strip joining the pads;
- bottom band (below the next tile's diffs, d0' = d0 + tile): the inner input's poly bar,
  POLY_DIFF_SP below the diffs.
band = PAD_Y + pad half-height + poly.2 + poly.8: a pad of one tile must clear the endcaps of
the next tile's fingers above it (band_height()).

Cells (all x in nm; `xs` is the cell's input stub, at its left):
- Gate2: NAND2 (series nfets | parallel pfets) or NOR2 (series pfets | parallel nfets).
  Series strip [S | B | A | out], parallel strip [out | A | S | B | out]: the A gates are the
  inner pair (joined by a poly bar in the bottom band, contacted in the gap between the strips:
  input A is a vertical met1 line through the gap), the B gates the outer pair (a poly pad
  over each in the top band, joined by li1 that runs left to the stub: input B is the stub).
  Nesting the pairs this way is what lets both inputs be joined in one poly and one li1 layer.
- Inv: p strip then n strip, fingers alternating S and out columns from an S column; one
  poly bar over all fingers in the top band, its pad at the stub.
Every terminal ends on met1: contact columns as in agquar.cells.primitives.contact_column
(0.26 um met1, via1 landings), stubs and the gap line 0.26 um wide.  Implants, lvtn, nwell,
npc are the caller's (they must merge across cells); each cell reports the boxes to cover.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from agquar.process import sky130 as P

from . import primitives as pr

nm = pr.nm
G = pr.G
LIC = pr.LICON                                   # 170
LIC_H = LIC // 2
ENC_END = nm(P.LICON_ENC_DIFF_1D)                # licon.5c: diff past the end contact column
LIC_GATE = nm(P.LICON_GATE_SP)                   # licon.11
POLY_SP = nm(P.POLY_SP)                          # poly.2
POLY_W = nm(P.POLY_W)
ENDCAP = nm(P.POLY_ENDCAP)                       # poly.8
POLY_DIFF = nm(P.POLY_DIFF_SP)                   # poly.4
PAD_HX = LIC_H + nm(P.LICON_ENC_POLY)            # licon.8: poly pad half width (x)
PAD_HY = LIC_H + nm(P.LICON_ENC_POLY_1D)         # licon.8a: poly pad half height (y)
NPC_H = LIC_H + nm(P.NPC_ENC_LICON)              # licon.6
LI_END = nm(P.LI_ENC_LICON_1D)                   # li.5
LI_SP = nm(P.LI_SP)
M1_HW = pr.PAD_HW                                # 130: half width of every met1 line
M1_SP = nm(P.MET1_SP)
M1_END = nm(P.MET1_ENC_MCON_1D)                  # m1.5
MCON_H = pr.MCON // 2
COL_INSET = ENC_END + LIC_H - M1_HW              # 15: a column's met1 edge inside its diff edge
# poly licon to diff: licon.14 for n-diff; for p-diff licon.9 (0.235) and its p+ implant
LIC_TO_DIFF = {"n": nm(P.POLY_LICON_DIFF_SP),
               "p": nm(max(P.POLY_LICON_PDIFF_SP, P.SDM_ENC_DIFF + P.POLY_LICON_PSDM_SP))}
PAD_Y = max(LIC_TO_DIFF.values()) + LIC_H        # 320: top-band licon centre above d1
BAR_Y0 = POLY_DIFF                               # top gate bar bottom above d1 (poly.4)
A_BAR_TOP = POLY_DIFF                            # bottom bar top below d0 (poly.4)
A_PAD_Y = 200                                    # gap pad licon centre above d0 (ours)
STUB_TO_DIFF = M1_HW + M1_SP + M1_HW - COL_INSET  # 255: stub centre to the first diff
WELL_GAP = nm(P.NDIFF_NWELL_SP + P.NWELL_ENC_PDIFF)  # 520: n-diff to p-diff across a well edge
LI_PAD_HX = LIC_H + LI_END + G                   # li1 pad at a stub: li.5 in x, li.6 area


def band_height() -> int:
    """Smallest band: a top-band pad (licon at PAD_Y, PAD_HY half height) must be poly.2 below
    the next tile's finger endcaps (poly.8 below its diffs)."""
    return PAD_Y + PAD_HY + POLY_SP + ENDCAP


def gap_to_line(pol: str) -> int:
    """Diff edge of a strip of polarity `pol` to the centre of a gap line beside it that
    carries a poly contact: the licon clear of the diff, the line's met1 clear of the
    column's met1."""
    return max(LIC_TO_DIFF[pol] + LIC_H, COL_INSET + M1_SP + M1_HW)


@dataclass
class Strip:
    """One diffusion strip: contact columns and gates, x in nm (absolute once drawn)."""
    pol: str
    x0: int
    x1: int
    y0: int
    y1: int
    cols: list = field(default_factory=list)     # (net, x centre, Terminal)
    gates: list = field(default_factory=list)    # (name, x left, x right)


def strip_offsets(items, L):
    """x offsets (from the diff's left edge) of each item and the diff length.
    items: ("c", net) contact column or ("g", name) gate; starts and ends with a column."""
    if not items or items[0][0] != "c" or items[-1][0] != "c":
        raise ValueError("a strip starts and ends with a contact column")
    x, prev, out = ENC_END, None, []
    for kind, _ in items:
        if kind == "c":
            x += LIC_GATE if prev == "g" else 0
            out.append(x)
            x += LIC
        else:
            x += LIC_GATE if prev == "c" else POLY_SP
            out.append(x)
            x += L
        prev = kind
    return out, x + ENC_END


def draw_strip(cv, pol, x0, y0, w, L, items) -> Strip:
    """Diff, contact columns (licon, li1, mcon, met1) and gate poly over the diff with poly.8
    endcaps; the caller extends gates to their bars and pads."""
    offs, length = strip_offsets(items, L)
    s = Strip(pol, x0, x0 + length, y0, y0 + w)
    cv.box("diff", s.x0, y0, s.x1, s.y1)
    for (kind, tag), off in zip(items, offs):
        if kind == "c":
            xc = x0 + off + LIC_H
            s.cols.append((tag, xc, pr.contact_column(cv, xc, y0, y0 + w, ENC_END)))
        else:
            xl = x0 + off
            cv.box("poly", xl, y0 - ENDCAP, xl + L, y0 + w + ENDCAP)
            s.gates.append((tag, xl, xl + L))
    return s


def poly_contact(cv, xc, yc, li_x=True, mcon=True):
    """licon on a poly pad centred (xc, yc), li1 over it and (mcon) an mcon; npc is the
    caller's.  li_x: the li1 encloses the licon by li.5 in x (else in y).  A pad joined to
    others by li1 alone has no mcon: a supply column's met1 may pass over it."""
    cv.box("poly", xc - PAD_HX, yc - PAD_HY, xc + PAD_HX, yc + PAD_HY)
    cv.box("licon", xc - LIC_H, yc - LIC_H, xc + LIC_H, yc + LIC_H)
    if li_x:
        cv.box("li1", xc - LI_PAD_HX, yc - LIC_H, xc + LI_PAD_HX, yc + LIC_H)
    else:
        cv.box("li1", xc - LIC_H, yc - LI_PAD_HX, xc + LIC_H, yc + LI_PAD_HX)
    if mcon:
        cv.box("mcon", xc - MCON_H, yc - MCON_H, xc + MCON_H, yc + MCON_H)


def stub_pad(cv, xc, yc):
    """mcon on li1 at (xc, yc) and the met1 around it (m1.4 sideways, m1.5 up and down)."""
    cv.box("mcon", xc - MCON_H, yc - MCON_H, xc + MCON_H, yc + MCON_H)
    cv.box("met1", xc - M1_HW, yc - MCON_H - M1_END, xc + M1_HW, yc + MCON_H + M1_END)


@dataclass
class Pins:
    """What a drawn cell offers the router (nm, absolute)."""
    stub: int                                      # x of the input stub (B, or the inverter's)
    stub_y: int                                    # y of its mcon (top band)
    gap: int | None = None                         # x of the A line (Gate2)
    gap_y: int | None = None                       # y of the A pad's mcon
    outs: list = field(default_factory=list)       # Terminals of the output columns
    supplies: list = field(default_factory=list)   # (net, Terminal) of the source columns
    strips: list = field(default_factory=list)     # Strip, for implants and wells
    right: int = 0                                 # rightmost diff edge


class Gate2:
    """NAND2 (kind "nand") or NOR2 ("nor") at a tile pitch; devices by role:
    sB, sA (series, sB at the supply), pA, pB (parallel)."""

    def __init__(self, kind, devs):
        if kind not in ("nand", "nor"):
            raise ValueError(kind)
        self.kind = kind
        self.ser_pol, self.par_pol = ("n", "p") if kind == "nand" else ("p", "n")
        self.d = devs
        for a, b in (("sB", "sA"), ("pA", "pB")):
            if (devs[a].w, devs[a].l) != (devs[b].w, devs[b].l):
                raise ValueError(f"{kind}: {a} and {b} share a strip: equal W and L needed")
        self.ls, self.lp = nm(devs["sA"].l), nm(devs["pA"].l)
        self.ws, self.wp = nm(devs["sA"].w), nm(devs["pA"].w)
        out, x = devs["sA"].d, devs["sB"].d
        self.ser_items = [("c", devs["sB"].s), ("g", "sB"), ("g", "sA"), ("c", out)]
        self.par_items = [("c", out), ("g", "pA"), ("c", devs["pA"].s), ("g", "pB"), ("c", out)]
        if devs["sA"].s != x:
            raise ValueError(f"{kind}: series devices not joined ({devs['sA'].s} vs {x})")
        _, self.ser_len = strip_offsets(self.ser_items, self.ls)
        _, self.par_len = strip_offsets(self.par_items, self.lp)
        self.gap_a = gap_to_line(self.ser_pol)
        self.gap_b = gap_to_line(self.par_pol)

    def width(self):
        """Stub centre to the rightmost diff edge."""
        return STUB_TO_DIFF + self.ser_len + self.gap_a + self.gap_b + self.par_len

    def draw(self, cv, xs, d0, d1) -> Pins:
        ser = draw_strip(cv, self.ser_pol, xs + STUB_TO_DIFF, d0, self.ws, self.ls,
                         self.ser_items)
        xa = ser.x1 + self.gap_a
        par = draw_strip(cv, self.par_pol, xa + self.gap_b, d0, self.wp, self.lp,
                         self.par_items)
        g = {name: (xl, xr) for name, xl, xr in ser.gates + par.gates}
        yp = d1 + PAD_Y
        # the node between the series gates has no contact: a diff label keeps its name
        cv.label("diff", self.d["sA"].s, g["sB"][1], d0, g["sA"][0], d0 + self.ws)
        # inner pair A: down to a bar in the bottom band, a riser to the pad in the gap
        bar_y0 = d0 - A_BAR_TOP - POLY_W
        for name in ("sA", "pA"):
            cv.box("poly", g[name][0], bar_y0, g[name][1], d0)
        cv.box("poly", g["sA"][0], bar_y0, g["pA"][1], d0 - A_BAR_TOP)
        ya = d0 + A_PAD_Y
        cv.box("poly", xa - PAD_HX, bar_y0, xa + PAD_HX, ya)
        poly_contact(cv, xa, ya, li_x=False)
        cv.box("met1", xa - M1_HW, ya - MCON_H - M1_END, xa + M1_HW, ya + MCON_H + M1_END)
        # outer pair B: up to pads in the top band, one li1 strip to the stub
        lic = []
        for name, L in (("sB", self.ls), ("pB", self.lp)):
            xl, xr = g[name]
            if L >= 2 * PAD_HX or name == "pB":
                xc = pr.down((xl + xr) / 2)
            else:                  # a short series gate: the pad flush with its right edge,
                xc = xr - PAD_HX   # poly.2 from the inner gate's endcap
            cv.box("poly", xl, d0 + self.ws if name == "sB" else d0 + self.wp, xr, yp)
            poly_contact(cv, xc, yp, mcon=False)
            lic.append(xc)
        cv.box("li1", xs - LIC_H, yp - LIC_H, max(lic) + LI_PAD_HX, yp + LIC_H)
        stub_pad(cv, xs, yp)
        return Pins(stub=xs, stub_y=yp, gap=xa, gap_y=ya,
                    outs=[t for n, _, t in ser.cols + par.cols if n == self.d["sA"].d],
                    supplies=[(n, t) for n, _, t in ser.cols + par.cols
                              if n != self.d["sA"].d],
                    strips=[ser, par], right=par.x1)


class Inv:
    """Inverter at a tile pitch: its p fingers then its n fingers (two lists of Devices, in
    drawing order), sources on the outer columns, every other column the output."""

    def __init__(self, pfets, nfets):
        self.ps, self.ns = list(pfets), list(nfets)
        for grp in (self.ps, self.ns):
            if not grp or len({(d.w, d.l, d.d, d.g, d.s) for d in grp}) != 1:
                raise ValueError("inverter fingers must be alike")
        self.out = self.ps[0].d
        if self.ns[0].d != self.out or self.ns[0].g != self.ps[0].g:
            raise ValueError("inverter: p and n fingers not joined")
        self.p_items = self._items(self.ps)
        self.n_items = self._items(self.ns)
        self.lp, self.ln = nm(self.ps[0].l), nm(self.ns[0].l)
        _, self.p_len = strip_offsets(self.p_items, self.lp)
        _, self.n_len = strip_offsets(self.n_items, self.ln)

    def _items(self, grp):
        items = [("c", grp[0].s)]
        for k, d in enumerate(grp):
            items += [("g", d.name), ("c", self.out if k % 2 == 0 else d.s)]
        return items

    def width(self):
        return STUB_TO_DIFF + self.p_len + WELL_GAP + self.n_len

    def draw(self, cv, xs, d0, d1) -> Pins:
        pst = draw_strip(cv, "p", xs + STUB_TO_DIFF, d0, nm(self.ps[0].w), self.lp,
                         self.p_items)
        nst = draw_strip(cv, "n", pst.x1 + WELL_GAP, d0, nm(self.ns[0].w), self.ln,
                         self.n_items)
        yp = d1 + PAD_Y
        gates = pst.gates + nst.gates
        for _, xl, xr in gates:                    # fingers up to the bar
            cv.box("poly", xl, d0, xr, d1 + BAR_Y0 + POLY_W)
        cv.box("poly", xs - PAD_HX, d1 + BAR_Y0, gates[-1][2], d1 + BAR_Y0 + POLY_W)
        poly_contact(cv, xs, yp)
        stub_pad(cv, xs, yp)
        cols = pst.cols + nst.cols
        return Pins(stub=xs, stub_y=yp,
                    outs=[t for n, _, t in cols if n == self.out],
                    supplies=[(n, t) for n, _, t in cols if n != self.out],
                    strips=[pst, nst], right=nst.x1)
