"""The array's blocks, each signed off alone and measured on its benches: the cell array drawn
from each image the benches need, and the row decoder with its word-line drivers.

    flow.stage_blocks()      build, DRC (both decks), LVS and extraction of every block
    flow.stage_blockbench()  bitline C, word-line RC, decoder delay and glitch at every corner

Run folder: RUN/blocks/<block>/ (the block's netlist and GDS, drc/, lvs/, pex/),
RUN/blockbench/<process>_<temp>/ (decks, logs and result.json).  Rows: block_drc_klayout,
block_drc_magic, block_lvs_mismatches (corner block/<block>), bitline_c_*, wordline_rc,
decoder_delay, wordline_glitch (process/temperature corners).
"""
import json
from pathlib import Path

from .array import cell_array
from .benches import bitline_c, decoder_timing, rc, wordline_rc
from .spec import check

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
# cell-array blocks: block name -> image
ARRAY_IMAGES = {
    "array_default": CASES / "default.hex",
    "array_all_levels": CASES / "all_levels.hex",
    "array_checkerboard": CASES / "checkerboard.hex",
    "array_level1": CASES / "uniform_level1.hex",
    "array_level3": CASES / "uniform_level3.hex",
}
DECODER = "row_decoder"
# bitline C rows: row -> the block whose bitlines it measures
BITLINE_ROWS = {"bitline_c_level3": "array_level3", "bitline_c_level1": "array_level1",
                "bitline_c_checkerboard": "array_checkerboard"}
WORDLINE_BLOCK = "array_level3"          # every crossing programmed: the heaviest word line


class BlockError(RuntimeError):
    pass


def _decoder_mod():
    from .array import row_decoder
    return row_decoder


def names(spec):
    """The blocks of the spec's `blocks` list, which the block rows' corners name."""
    got = list(spec["blocks"])
    known = set(ARRAY_IMAGES) | {DECODER}
    unknown = sorted(set(got) - known)
    if unknown:
        raise BlockError(f"spec blocks names unknown blocks {unknown} (known {sorted(known)})")
    return got


def top_of(block):
    return DECODER if block == DECODER else cell_array.TOP


def ports_of(block):
    return list(_decoder_mod().PORTS) if block == DECODER else list(cell_array.PORTS)


def on_of(block):
    return "row_decoder" if block == DECODER else "cell_array"


def folder(flow, block):
    """The block's run folder, absolute: the benches' decks include its netlists from their
    own folders (a run given as a relative path would not resolve there)."""
    return flow.path("blocks", block).resolve()


def build(flow, block):
    out = folder(flow, block)
    if block == DECODER:
        return _decoder_mod().build(out, flow.sizes)
    return cell_array.build(ARRAY_IMAGES[block], out, flow.sizes)


def signoff(flow, block):
    """Build, DRC, LVS and extraction (R+C) of one block; its rows and a summary line."""
    from .signoff.drc import run_drc
    from .signoff.extract import run_extract
    from .signoff.lvs import run_lvs
    sch, gds = build(flow, block)
    top, out = top_of(block), folder(flow, block)
    drc = run_drc(gds, top, out / "drc")
    lvs = run_lvs(gds, top, sch, out / "lvs", ports=ports_of(block))
    ext = run_extract(gds, top, out / "pex", ports=ports_of(block))
    corner, on = f"block/{block}", on_of(block)
    rows = [dict(row="block_drc_klayout", corner=corner, on=on, value=drc.klayout_total,
                 source="blocks"),
            dict(row="block_drc_magic", corner=corner, on=on, value=drc.magic_total,
                 source="blocks"),
            dict(row="block_lvs_mismatches", corner=corner, on=on, source="blocks",
                 value=0 if lvs.passed else max(1, len(lvs.mismatch)))]
    line = (f"block {block}: {drc.summary().splitlines()[0]}; "
            f"{lvs.summary().splitlines()[0]}; extracted {ext.n_caps} C, {ext.n_res} R")
    return rows, line, drc.clean and lvs.passed


def pex_netlist(flow, block):
    p = folder(flow, block) / "pex" / f"{top_of(block)}_pex.spice"
    if not p.is_file():
        raise BlockError(f"no extracted netlist {p}: run the blocks stage first")
    return p


# Areas to compare with (docs/array.md): the toolchain notes' dense four-level array (0.42 /
# 1.01 / 2.8 um cells at a 0.49 um word-line pitch) and OpenRAM's sky130 ROM at 1 KB.
AREA_REFERENCES = [("dense four-level array, toolchain notes (core, 0.49 um word-line pitch)",
                    1.50 / 2),
                   ("OpenRAM ROM, 1 KB (sky130)", 2.6)]


def bbox_um2(gds):
    """Area (um2) of the top cell's bounding box in a GDS."""
    import klayout.db as db
    lay = db.Layout()
    lay.read(str(gds))
    box = lay.top_cell().dbbox()
    return box.width() * box.height(), box.width(), box.height()


def area_table(flow):
    """Markdown: the array's core (cells alone) and block, the decoder, per bit, beside the
    references."""
    g = cell_array.GEOMETRY
    bits = 2 * g.rows * g.cols
    core, _ = cell_array.area_um2(flow.sizes, g)
    arr, aw, ah = bbox_um2(folder(flow, "array_default") / f"{cell_array.TOP}.gds")
    dec, dw, dh = bbox_um2(folder(flow, DECODER) / f"{DECODER}.gds")
    lines = ["| what | um x um | um2 | um2 / bit |", "|---|---|---|---|",
             f"| cell array core ({g.rows} x {g.cols} cells at their pitches) | - | "
             f"{core:.0f} | {core / bits:.3f} |",
             f"| cell array block (straps, bitline landings, tap row) | {aw:.2f} x {ah:.2f} | "
             f"{arr:.0f} | {arr / bits:.3f} |",
             f"| row decoder with word-line drivers | {dw:.2f} x {dh:.2f} | {dec:.0f} | "
             f"{dec / bits:.3f} |",
             f"| array block + row decoder | - | {arr + dec:.0f} | {(arr + dec) / bits:.3f} |"]
    lines += [f"| {what} | - | - | {per_bit:.2f} |" for what, per_bit in AREA_REFERENCES]
    return "\n".join(lines)


def stage_blocks(flow):
    blocks = names(flow.spec)
    got = flow.parallel(lambda b: signoff(flow, b), blocks)
    rows, ok = [], True
    for r, line, clean in got:
        print(line)
        rows += r
        ok = ok and clean
    text = area_table(flow)
    flow.path("blocks", "area.md").write_text(text + "\n")
    print(text)
    flow.figures("blocks", rows)
    return ok


def bench_corner(flow, corner):
    """Every block bench at one process/temperature corner (one ngspice run at a time)."""
    p, t = corner
    rd = flow.path("blockbench", f"{p}_{t}").resolve()
    g = cell_array.GEOMETRY
    tmax = flow.sizes["timing"]["tmax"]
    res = {"bitline_c": {}}
    for row, block in BITLINE_ROWS.items():
        net = rc.corner_netlist(pex_netlist(flow, block), rd / block, flow.spec, p)
        res["bitline_c"][block] = bitline_c.run(net, cell_array.PORTS, cell_array.TOP, g.rows,
                                                g.cols, block, p, t, rd / block)
    net = rc.corner_netlist(pex_netlist(flow, WORDLINE_BLOCK), rd / "wordline", flow.spec, p)
    edge = flow.sizes["timing"]["edge"]
    res["wordline_rc"] = wordline_rc.run(net, cell_array.PORTS, cell_array.TOP, g.rows, g.cols,
                                         p, t, flow.spec["supply_v"], edge, rd / "wordline",
                                         tmax=tmax)
    dec = rc.corner_netlist(pex_netlist(flow, DECODER), rd / "decoder", flow.spec, p)
    res["decoder"] = decoder_timing.run(dec, ports_of(DECODER), net, cell_array.PORTS, p, t,
                                        flow.spec["supply_v"], edge, g.cols, rd / "decoder",
                                        tmax=tmax)
    rd.mkdir(parents=True, exist_ok=True)
    (rd / "result.json").write_text(json.dumps(res, indent=1, default=float))
    return corner, res


def rows_of(corner, res):
    p, t = corner
    c = f"{p}/{t}"
    rows = [dict(row=row, corner=c, on=on_of(block), source="blockbench",
                 value=1e15 * res["bitline_c"][block]["c"])
            for row, block in BITLINE_ROWS.items()]
    rows.append(dict(row="wordline_rc", corner=c, on=on_of(WORDLINE_BLOCK), source="blockbench",
                     value=1e9 * res["wordline_rc"]["delay"]))
    rows += [dict(row="decoder_delay", corner=c, on=on_of(DECODER), source="blockbench",
                  value=1e9 * res["decoder"]["delay"]),
             dict(row="wordline_glitch", corner=c, on=on_of(DECODER), source="blockbench",
                  value=1e3 * res["decoder"]["glitch"])]
    return rows


def stage_blockbench(flow):
    rows = []
    for corner, res in flow.parallel(lambda c: bench_corner(flow, c), flow.corners):
        r = rows_of(corner, res)
        print(f"blocks {corner[0]}/{corner[1]}: " + ", ".join(
            f"{x['row']} {x['value']:.4g}" for x in r))
        rows += r
    flow.figures("blockbench", rows)
    return all(check.passes(flow.spec["rows"][r["row"]], r["value"]) for r in rows)
