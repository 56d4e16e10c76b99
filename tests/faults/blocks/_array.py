"""Where the cell array's damages find their targets: the block's image and floor plan, the
ones agquar/array/cell_array.py draws from, and a cell's diff shape checked against the view,
so that a view drawn some other way stops the damage rather than hitting the wrong shape."""
import klayout.db as db

from agquar import blocks
from agquar.array import cell_array
from agquar.array.image import ImageError, read_image
from agquar.cells import bitcell

from .. import _gds

MODEL = "nfet_01v8_lvt"                  # every cell's device (agquar/cells/bitcell.py)


def levels(view):
    """levels[row][col] of the image the block was drawn from."""
    try:
        return read_image(blocks.ARRAY_IMAGES[view.block], cell_array.GEOMETRY).levels()
    except (ImageError, KeyError) as e:
        raise _gds.DamageError(f"{view.block}: no image to find the cells by ({e})") from None


def floorplan(flow):
    return cell_array.Floorplan(flow.sizes)


def first_cell(lv, level, fits=lambda lv, r, c: True):
    """(row, col) of the first cell of `level` in row order for which fits(lv, r, c) holds."""
    for r, row in enumerate(lv):
        for c, got in enumerate(row):
            if got == level and fits(lv, r, c):
                return r, c
    raise _gds.DamageError(f"the image has no level-{level} cell that fits the damage")


def diff_box(flow, level, r, c):
    """The diff box (nm) the array draws for a cell of `level` at row r, column c."""
    return db.Box(*bitcell.diff_box(level, r, floorplan(flow).x_col[c], flow.sizes))


def cell_diff(ly, cell, flow, lv, r, c):
    """The one diff shape of the cell at (r, c): the box the array draws for its level."""
    want = diff_box(flow, lv[r][c], r, c)
    hits = [s for s in cell.shapes(_gds.layer(ly, "diff")).each() if s.is_box() and s.box == want]
    if len(hits) != 1:
        raise _gds.DamageError(f"{len(hits)} diff boxes {want} for cell_r{r}_c{c}, one expected: "
                               f"the view is not drawn as agquar/array/cell_array.py draws")
    return hits[0]


def gate(flow, lv, r, c):
    """The gate box (nm) of the cell at (r, c): its diff across its word line's poly."""
    d = diff_box(flow, lv[r][c], r, c)
    y = bitcell.wordline_y(r)
    return db.Box(d.left, y - bitcell.POLY // 2, d.right, y + bitcell.POLY // 2)
