"""The 16x16 cell array drawn as a memory: tiled NOR cells, poly word lines strapped in met2,
met1 bitlines and vss rails, a p-tap row; one netlist and one layout from one device list.

    python3 -m agquar.array.cell_array IMAGE RUNDIR      # writes cell_array.spice / .gds

Floor plan (nm, contact row 0 at y = 0, the block's left edge at x = 0):
- columns: bitline c's cells sit at x_col(c), W along the word line from the column's left edge
  (agquar/cells/bitcell.py); a strap column at the left edge, one between columns 7 and 8 and one
  at the right edge ties each poly word line to its met2 strap (poly 48 ohm/sq over 50 um would
  be about 16 kohm; the strap cuts the word line's RC to its segments').
- contact rows k = 0..16 between the word lines: an li1 strip over the licons of the column's
  cells joined to the bitline (odd k) or the column's vss rail (even k) by one mcon;
- met1 verticals per column: the bitline and the vss rail side by side in the middle of the
  widest cell, where the li1 runs to them are shortest; each bitline lands on via1 and a met2 pin
  below row 0 (a bitline with no programmed cell would otherwise float: the toolchain notes);
- a p-tap row above row 15 with a met1 vss bus joining every vss rail (one tap row per 16 word
  lines keeps every diff within LU.2's 15 um); nsdm and lvtn over the whole array.
Pins: wl<r> (met2, left edge, where the row decoder abuts), bl<c> (met2, bottom), vss (met1, the
tap bus).
"""
import sys
from pathlib import Path

import klayout.db as db

from agquar.cells import bitcell, fingers as fg, primitives as pr, spice
from agquar.cells.bitcell import ROW_PITCH, wordline_y   # noqa: F401  (the decoder's pitch)
from agquar.process import sky130 as P
from .image import ARRAY16, generator_main, read_or_clear

TOP = "cell_array"
GEOMETRY = ARRAY16
STRAP_AFTER = (GEOMETRY.cols // 2 - 1,)        # a middle strap column after these columns


def ports(geometry=GEOMETRY):
    return [f"bl{c}" for c in range(geometry.cols)] + \
        [f"wl{r}" for r in range(geometry.rows)] + ["vss"]


PORTS = ports()

# ---- geometry in nm, from the process module
LICON, MCON, VIA = pr.LICON, pr.MCON, pr.VIA
LICON_PITCH, MCON_PITCH = pr.LICON_PITCH, pr.MCON_PITCH
LI_ENC = pr.nm(P.LI_ENC_LICON_1D)                      # li.5, along the strip
DIFF_ENC_1D = pr.nm(P.LICON_ENC_DIFF_1D)               # licon.5c, at the diff's ends
RAIL_W = MCON + 2 * pr.nm(P.MET1_ENC_MCON)             # met1 bitline / vss rail over one mcon
M1_SP = pr.nm(P.MET1_SP)
M1_END = pr.nm(P.MET1_ENC_MCON_1D)                     # m1.5 past the end mcon
# strap column: a poly contact (fingers.poly_contact: poly pad, licon, li1 pad, mcon), npc,
# met1 pad, via1 on the met2 strap
NPC_H = LICON // 2 + pr.nm(P.NPC_ENC_LICON)            # licon.6
M1_PAD_HX = VIA // 2 + pr.nm(P.MET1_ENC_VIA1_1D) + pr.G  # via.5a in x, a grid step for m1.6
M1_PAD_HY = VIA // 2 + pr.nm(P.MET1_ENC_VIA1)            # via.4a
STRAP_HW = pr.PAD_HW                                     # met2 strap half width (m2.4 at the vias)
STRAP_END = pr.PAD_END                                   # m2.5 past the end via
# strap-column centre to the nearest column's left diff edge: the column's li1 strips start at
# most li.5 - licon.5c left of it, then li.3 to the pad; and licon.14 from the poly licon
STRAP_TO_COL = max(fg.LI_PAD_HX + pr.nm(P.LI_SP) + max(0, LI_ENC - DIFF_ENC_1D),
                   LICON // 2 + pr.nm(P.POLY_LICON_DIFF_SP))
EDGE = 2 * STRAP_HW + pr.nm(P.MET2_SP)                 # block edge to the outer strap centre
# bottom: bitline landing (via1 on a met2 pin pad) below the source row 0's licons and the rails
BL_PIN_Y = -(bitcell.DIFF_PAST_ROW + 2 * pr.nm(P.MET1_SP) + pr.PAD_END + 3 * pr.G)
# top: p-tap row above contact row 16 (difftap.3 from the last diffs), implants abutting
SDM_ENC = pr.nm(P.SDM_ENC_DIFF)


class Floorplan:
    """x of every column and strap column (nm) for a cell width set."""

    def __init__(self, sizes, geometry=GEOMETRY):
        self.g = geometry
        self.w3 = pr.nm(sizes["cell"]["w"][3])
        self.pitch = bitcell.column_pitch(sizes)
        # a strap column between two cell columns: the left column's widest li1 strip ends
        # li.5 - licon.5c past its diff, then li.3 to the pad, the pad, li.3 again
        strap_gap = self.w3 + 2 * STRAP_TO_COL
        self.straps, self.x_col = [EDGE], []
        x = EDGE + STRAP_TO_COL
        for c in range(geometry.cols):
            self.x_col.append(x)
            if c in STRAP_AFTER:
                self.straps.append(x + self.w3 + STRAP_TO_COL)
                x += strap_gap
            else:
                x += self.pitch
        self.straps.append(self.x_col[-1] + self.w3 + STRAP_TO_COL)
        self.width = self.straps[-1] + EDGE
        mid = self.w3 // 2 // pr.G * pr.G
        # bitline left of the middle, vss rail right of it, m1.2 apart
        self.bl_x = [x + mid - M1_SP // 2 - RAIL_W for x in self.x_col]
        self.vss_x = [x + mid + M1_SP // 2 for x in self.x_col]

    @property
    def rows(self):
        return self.g.rows

    def tap_y0(self):
        """Bottom of the tap row: difftap.3 above the top contact row's diffs."""
        return bitcell.contact_y(self.rows) + bitcell.DIFF_PAST_ROW + pr.nm(P.DIFF_SP)

    def implant_top(self):
        """nsdm and lvtn end where the tap's psdm begins (nsd.5a / psd.5a both hold)."""
        return self.tap_y0() - SDM_ENC

    def height(self):
        return self.tap_y0() + pr.TAP_W + EDGE


def devices(image, sizes):
    return bitcell.array(image.levels(), sizes)


def netlist(image, sizes):
    return f"* {TOP}: {image.geometry.rows}x{image.geometry.cols} cells of image {image.path}\n" + \
        spice.subckt(TOP, ports(image.geometry), devices(image, sizes))


def _contact_row(cv, fp, c, k, widths):
    """Contact row k of column c: licons over the wider neighbour's diff, an li1 strip to the
    column's bitline (odd k) or vss rail (even k), one mcon there.  Nothing where both
    neighbours are level 0."""
    w = max(widths)
    if w == 0:
        return
    x0, y = fp.x_col[c], bitcell.contact_y(k)
    h = LICON // 2
    lic = pr.centred(x0, x0 + w, LICON, LICON_PITCH, DIFF_ENC_1D)
    for x in lic:
        cv.box("licon", x, y - h, x + LICON, y + h)
    rail = fp.bl_x[c] if bitcell.is_drain_row(k) else fp.vss_x[c]
    mx = rail + (RAIL_W - MCON) // 2
    cv.box("li1", min(lic[0] - LI_ENC, mx), y - h, max(lic[-1] + LICON + LI_ENC, mx + MCON), y + h)
    cv.box("mcon", mx, y - h, mx + MCON, y + h)


def _strap(cv, xs, rows):
    """One strap column at x centre xs: each word line's poly to its met2 strap."""
    top = wordline_y(rows - 1) + NPC_H
    cv.box("npc", xs - NPC_H, wordline_y(0) - NPC_H, xs + NPC_H, top)   # one box: npc.2
    for r in range(rows):
        y = wordline_y(r)
        fg.poly_contact(cv, xs, y)
        cv.box("met1", xs - M1_PAD_HX, y - M1_PAD_HY, xs + M1_PAD_HX, y + M1_PAD_HY)
        v = VIA // 2
        cv.box("via1", xs - v, y - v, xs + v, y + v)


def _wordlines(cv, fp):
    for r in range(fp.rows):
        y = wordline_y(r)
        p = bitcell.POLY // 2
        cv.box("poly", fp.straps[0] - fg.PAD_HX, y - p, fp.straps[-1] + fg.PAD_HX, y + p)
        cv.box("met2", 0, y - STRAP_HW, fp.straps[-1] + VIA // 2 + STRAP_END, y + STRAP_HW)
        cv.pin("met2", f"wl{r}", 0, y - STRAP_HW, 2 * EDGE, y + STRAP_HW)
    for xs in fp.straps:
        _strap(cv, xs, fp.rows)


def _rails(cv, fp):
    """Bitlines (with their met2 pins below row 0) and vss rails up into the tap's bus."""
    top_drain = max(k for k in range(fp.rows + 1) if bitcell.is_drain_row(k))
    bl_top = bitcell.contact_y(top_drain) + MCON // 2 + M1_END
    rail_bot = -(MCON // 2 + M1_END)
    bus_y0, bus_y1 = _bus(fp)
    v = VIA // 2
    for c in range(fp.g.cols):
        xb = fp.bl_x[c]
        xc = xb + RAIL_W // 2
        cv.box("met1", xb, BL_PIN_Y, xb + RAIL_W, bl_top)
        # via1 landing: met1 and met2 pads of the via (via.4a/5a, m2.4/5)
        cv.box("met1", xc - pr.PAD_HW, BL_PIN_Y - pr.PAD_END, xc + pr.PAD_HW, BL_PIN_Y + pr.PAD_END)
        cv.box("via1", xc - v, BL_PIN_Y - v, xc + v, BL_PIN_Y + v)
        cv.box("met2", xc - pr.PAD_HW, BL_PIN_Y - pr.PAD_END, xc + pr.PAD_HW, BL_PIN_Y + pr.PAD_END)
        cv.pin("met2", f"bl{c}", xc - pr.PAD_HW, BL_PIN_Y - pr.PAD_END, xc + pr.PAD_HW,
               BL_PIN_Y + pr.PAD_END)
        cv.box("met1", fp.vss_x[c], rail_bot, fp.vss_x[c] + RAIL_W, bus_y1)


def _bus(fp):
    """y extent of the met1 vss bus over the tap row's mcons."""
    yc = fp.tap_y0() + pr.TAP_W // 2
    return yc - MCON // 2 - M1_END, yc + MCON // 2 + M1_END


def _tap_row(cv, fp):
    """p-tap across the array: licons, li1, mcons, the met1 vss bus with the vss pin."""
    y0 = fp.tap_y0()
    x0, x1 = fp.x_col[0], fp.x_col[-1] + fp.w3
    cv.box("tap", x0, y0, x1, y0 + pr.TAP_W)
    cv.box("psdm", x0 - SDM_ENC, fp.implant_top(), x1 + SDM_ENC, y0 + pr.TAP_W + SDM_ENC)
    yc, h = y0 + pr.TAP_W // 2, LICON // 2
    lic = pr.centred(x0, x1, LICON, LICON_PITCH, DIFF_ENC_1D)
    for x in lic:
        cv.box("licon", x, yc - h, x + LICON, yc + h)
    cv.box("li1", lic[0] - LI_ENC, yc - h, lic[-1] + LICON + LI_ENC, yc + h)
    for x in pr.centred(lic[0] - LI_ENC, lic[-1] + LICON + LI_ENC, MCON, MCON_PITCH, 0):
        cv.box("mcon", x, yc - h, x + MCON, yc + h)
    b0, b1 = _bus(fp)
    cv.box("met1", x0, b0, x1, b1)
    cv.pin("met1", "vss", x0, b0, x0 + 2 * EDGE, b1)


def draw(image, sizes, layout=None):
    """The array's layout cell (klayout.db) for an image."""
    layout = layout or db.Layout()
    layout.dbu = P.DBU
    cv = pr.Canvas(layout, layout.create_cell(TOP))
    fp = Floorplan(sizes, image.geometry)
    levels = image.levels()
    for c in range(image.geometry.cols):
        for r in range(image.geometry.rows):
            bitcell.draw(cv, levels[r][c], r, fp.x_col[c], sizes)
        for k in range(image.geometry.rows + 1):
            widths = [pr.nm(bitcell.width(levels[r][c], sizes) or 0)
                      for r in (k - 1, k) if 0 <= r < image.geometry.rows]
            _contact_row(cv, fp, c, k, widths)
    _wordlines(cv, fp)
    _rails(cv, fp)
    _tap_row(cv, fp)
    # n+ and the lvt implant over every cell: one box each (nsd.5a, lvtn.4b hold at the edges)
    box = (0, -bitcell.DIFF_PAST_ROW - SDM_ENC, fp.width, fp.implant_top())
    cv.box("nsdm", *box)
    cv.box("lvtn", *box)
    return layout


def build(image_path, rundir, sizes=None):
    """rundir/cell_array.spice and .gds for an image; nothing written for a bad image."""
    rundir = Path(rundir)
    outs = (rundir / f"{TOP}.spice", rundir / f"{TOP}.gds")
    image = read_or_clear(image_path, GEOMETRY, outs)
    if sizes is None:
        from ..design import sizes as sizes_mod
        sizes = sizes_mod.load()
    text = netlist(image, sizes)
    lay = draw(image, sizes)
    rundir.mkdir(parents=True, exist_ok=True)
    tmp = rundir / f".{TOP}.tmp.spice"
    tmp.write_text(text)
    tmp.replace(outs[0])
    tmp = rundir / f".{TOP}.tmp.gds"
    lay.write(str(tmp))
    tmp.replace(outs[1])
    return outs


def area_um2(sizes, geometry=GEOMETRY):
    """(core, block) area in um2: the cells alone (columns x rows at their pitches) and the
    whole block with straps, bitline landings and the tap row."""
    fp = Floorplan(sizes, geometry)
    core = geometry.cols * fp.pitch * geometry.rows * ROW_PITCH * 1e-6
    return core, fp.width * (fp.height() - BL_PIN_Y + pr.PAD_END) * 1e-6


def main(argv=None):
    return generator_main(build, "Draw the 16x16 cell array from a hex image.", argv)


if __name__ == "__main__":
    sys.exit(main())
