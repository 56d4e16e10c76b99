"""Our own SKY130 layout primitives, drawn with klayout.db (the kit's PCells are not used).

All geometry is in integer nanometres (GDS dbu 1 nm) on the 5 nm grid; the public functions
take device sizes in um. Every layer and rule value comes from agquar.process.sky130.

Drawing conventions (the row engine in agquar.array.channel relies on them):
- a MOS lies with its diff bottom at y0, current flowing in x: source contact column left,
  drain right, one vertical poly gate between them, gate contact above the diff at y_gc;
- every terminal ends on met1 with one or more via1 landing spots in a vertical line
  (Terminal.x, Terminal.ys); the router adds the via1 cuts and a 0.26 um met2 stub there;
- terminals of one device are at least STUB_PITCH apart in x, so stubs never touch.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from agquar.process import sky130 as P

G = int(round(P.GRID / P.DBU))          # 5 nm


def nm(um: float) -> int:
    """um -> integer nm; a value off the 5 nm grid is a bug in the caller."""
    v = int(round(um / P.DBU))
    if v % G:
        raise ValueError(f"{um} um is off the {P.GRID} um grid")
    return v


def up(v: float) -> int:
    """Round a nm value up to the grid."""
    return int(-(-v // G) * G)


def down(v: float) -> int:
    return int((v // G) * G)


# rules in nm (names follow agquar.process.sky130)
LICON = nm(P.LICON_W)
LICON_PITCH = nm(P.LICON_W + P.LICON_SP)
MCON = nm(P.MCON_W)
MCON_PITCH = nm(P.MCON_W + P.MCON_SP)
VIA = nm(P.VIA1_W)
VIA_PITCH = nm(P.VIA1_W + P.VIA1_SP)
# met1/met2 landing pad around one via1: 0.055 on the sides, 0.085 at the ends (via.4a/5a, m2.4/5)
PAD_HW = nm(P.VIA1_W / 2 + P.MET2_ENC_VIA1)             # 130: half width of a via pad / stub
PAD_END = nm(P.VIA1_W / 2 + P.MET2_ENC_VIA1_1D)         # 160: via centre to pad end
STUB_PITCH = 2 * PAD_HW + nm(P.MET2_SP)                  # 400: min x distance of two stubs
# li1/met1 strips shorter than this would miss the min area (li.6, m1.6); ours
LI_MIN_LEN = 360
M1_MIN_LEN = 360
TAP_W = LICON + 2 * nm(P.LICON_ENC_TAP_1D)               # 410


@dataclass(frozen=True)
class Terminal:
    x: int                 # nm, centre line of the met2 stub
    ys: tuple              # nm, via1 centres on this terminal's met1, lowest first


@dataclass(frozen=True)
class Mos:
    diff: tuple            # (x0, y0, x1, y1) nm
    gate: tuple            # (x0, y0, x1, y1) nm, diff AND poly
    terms: dict            # "d", "g", "s" -> Terminal


class Canvas:
    """One cell to draw into; boxes in nm, layers by name from sky130.DRAWING/PIN/LABEL."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.layout, self.cell = layout, cell

    def _layer(self, name, table):
        return self.layout.layer(*table[name])

    def box(self, name, x0, y0, x1, y1, table=P.DRAWING):
        x0, y0, x1, y1 = (int(v) for v in (x0, y0, x1, y1))
        if any(v % G for v in (x0, y0, x1, y1)):
            raise ValueError(f"{name} box {(x0, y0, x1, y1)} off grid")
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{name} box {(x0, y0, x1, y1)} empty")
        self.cell.shapes(self._layer(name, table)).insert(db.Box(x0, y0, x1, y1))

    def pin(self, name, text, x0, y0, x1, y1):
        """Pin shape + label: Magic makes a port only from a label over a pin shape."""
        self.box(name, x0, y0, x1, y1, P.PIN)
        self.label(name, text, x0, y0, x1, y1)

    def label(self, name, text, x0, y0, x1, y1):
        """A label alone names the net in extraction without making it a port."""
        t = db.Text(text, db.Trans(int((x0 + x1) // 2 // G * G), int((y0 + y1) // 2 // G * G)))
        self.cell.shapes(self._layer(name, P.LABEL)).insert(t)


def centred(lo, hi, size, pitch, margin):
    """Starts of as many cuts (size, pitch) as fit in [lo+margin, hi-margin], centred, on grid."""
    room = hi - lo - 2 * margin
    n = max(1, (room - size) // pitch + 1)
    used = n * size + (n - 1) * (pitch - size)
    start = down(lo + (hi - lo - used) / 2)
    return [start + i * pitch for i in range(n)]


def contact_column(cv: Canvas, xc: int, y0: int, y1: int, enc: int) -> Terminal:
    """licon column in the diff/tap span [y0, y1] at x centre xc, then li1, mcon, met1.
    enc: diff/tap enclosure of the licons at the column ends. Returns the via1 spots."""
    h = LICON // 2
    lic = centred(y0, y1, LICON, LICON_PITCH, enc)
    for y in lic:
        cv.box("licon", xc - h, y, xc + h, y + LICON)
    li0, li1 = lic[0] - nm(P.LI_ENC_LICON_1D), lic[-1] + LICON + nm(P.LI_ENC_LICON_1D)
    li0 = min(li0, li1 - LI_MIN_LEN)                # grow down, away from the gate contact
    cv.box("li1", xc - h, li0, xc + h, li1)
    mc = centred(li0, li1, MCON, MCON_PITCH, 0)
    for y in mc:
        cv.box("mcon", xc - h, y, xc + h, y + MCON)
    m0 = mc[0] - nm(P.MET1_ENC_MCON_1D)
    m1 = mc[-1] + MCON + nm(P.MET1_ENC_MCON_1D)
    m0 = min(m0, m1 - M1_MIN_LEN)
    cv.box("met1", xc - PAD_HW, m0, xc + PAD_HW, m1)
    vias = centred(m0, m1, VIA, VIA_PITCH, nm(P.MET1_ENC_VIA1_1D))
    return Terminal(xc, tuple(y + VIA // 2 for y in vias))


def poly_contact(cv: Canvas, xc: int, yc: int, gl: int, gr: int) -> Terminal:
    """Gate contact centred at (xc, yc) on a poly pad joined to the gate stripe [gl, gr]:
    poly pad, licon, npc, li1 pad, mcon, met1 pad. Returns the via1 spot."""
    h = LICON // 2
    ex = h + nm(P.LICON_ENC_POLY)                    # licon.8 sideways
    ey = h + nm(P.LICON_ENC_POLY_1D)                 # licon.8a up/down
    cv.box("poly", min(gl, xc - ex), yc - ey, max(gr, xc + ex), yc + ey)
    cv.box("licon", xc - h, yc - h, xc + h, yc + h)
    n = h + nm(P.NPC_ENC_LICON)
    cv.box("npc", xc - n, yc - n, xc + n, yc + n)
    e = h + nm(P.LI_ENC_LICON_1D)                    # li.5 both ways: also meets li.6 area
    cv.box("li1", xc - e, yc - e, xc + e, yc + e)
    cv.box("mcon", xc - h, yc - h, xc + h, yc + h)
    cv.box("met1", xc - PAD_HW, yc - M1_MIN_LEN // 2, xc + PAD_HW, yc + M1_MIN_LEN // 2)
    return Terminal(xc, (yc,))


def gate_contact_height(w_max: float) -> int:
    """Lowest gate-contact centre (nm) above a diff of height w_max that keeps the poly licon
    clear of the diff (licon.14 / licon.9) and of a p+ implant drawn up to 0.15 above the
    diff (licon.9); 0.08 of slack on top, ours."""
    sp = max(P.POLY_LICON_DIFF_SP, P.POLY_LICON_PDIFF_SP, 0.15 + P.POLY_LICON_PSDM_SP)
    return up(nm(w_max) + nm(sp) + LICON // 2 + 80)


def mos_extent(l: float) -> tuple[int, int]:
    """(diff extension past the gate on each side, total diff length in x) in nm for length l."""
    L = nm(l)
    # licon.11 at least, and far enough that s/d and gate stubs are STUB_PITCH apart
    gap = max(nm(P.LICON_GATE_SP), up(STUB_PITCH + G - LICON // 2 - L / 2))
    ext = max(nm(P.DIFF_EXT), gap + LICON + nm(P.LICON_ENC_DIFF_1D))
    return ext, 2 * ext + L


def mos(cv: Canvas, model: str, w: float, l: float, x0: int, y0: int, y_gc: int) -> Mos:
    """One single-finger MOS of `model` (a key of sky130.MODELS), diff lower-left at (x0, y0),
    gate contact centre at height y_gc (>= gate_contact_height). Draws diff, poly, contacts up
    to met1; implants, lvtn, hvi, lvNative and nwell are drawn per row segment by the caller
    (see markers()), because neighbouring implants must merge or abut."""
    spec = P.MODELS[model]
    if not (spec["l_min"] - 1e-9 <= l <= spec["l_max"] + 1e-9):
        raise ValueError(f"{model}: L {l} outside {spec['l_min']}..{spec['l_max']}")
    if w < P.W_MIN - 1e-9:
        raise ValueError(f"{model}: W {w} below {P.W_MIN}")
    W, L = nm(w), nm(l)
    ext, length = mos_extent(l)
    gl, gr = x0 + ext, x0 + ext + L
    if y_gc < gate_contact_height(w) + y0:
        raise ValueError("gate contact too close to the diff")
    cv.box("diff", x0, y0, x0 + length, y0 + W)
    cv.box("poly", gl, y0 - nm(P.POLY_ENDCAP), gr, y_gc)     # poly.8 endcap below the diff
    enc = nm(P.LICON_ENC_DIFF_1D)
    xs = x0 + enc + LICON // 2
    xd = x0 + length - enc - LICON // 2
    terms = {"s": contact_column(cv, xs, y0, y0 + W, enc),
             "d": contact_column(cv, xd, y0, y0 + W, enc),
             "g": poly_contact(cv, down((gl + gr) / 2), y_gc, gl, gr)}
    return Mos((x0, y0, x0 + length, y0 + W), (gl, y0, gr, y0 + W), terms)


def tap(cv: Canvas, x0: int, y0: int, h: int) -> tuple[tuple, Terminal]:
    """A tap column TAP_W wide and h high at (x0, y0) with its contacts up to met1.
    The implant (psdm: p-tap to the substrate, nsdm: n-tap to the nwell) is the caller's."""
    h = max(h, TAP_W)
    cv.box("tap", x0, y0, x0 + TAP_W, y0 + h)
    term = contact_column(cv, x0 + TAP_W // 2, y0, y0 + h, nm(P.LICON_ENC_TAP_1D))
    return (x0, y0, x0 + TAP_W, y0 + h), term


def implant(cv: Canvas, pol: str, box) -> None:
    """n+ (pol "n") or p+ (pol "p") source/drain implant over box (nm)."""
    cv.box("nsdm" if pol == "n" else "psdm", *box)


def nwell(cv: Canvas, box) -> None:
    cv.box("nwell", *box)


def markers(cv: Canvas, model: str, box) -> None:
    """The model's well and threshold markers (all but the s/d implant) over box (nm):
    lvtn for all three models, nwell for the pfet, hvi + areaid.lvNative for the native."""
    for name in P.MODELS[model]["markers"]:
        if name not in ("nsdm", "psdm"):
            cv.box(name, *box)
