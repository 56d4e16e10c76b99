"""The 16x16 cell array: images, the cell's pitch from the rules, one device list behind both
views, nothing written for a bad image, and (on the flow's run) each image's array signed off."""
import json
from pathlib import Path

import klayout.db as db
import pytest

from agquar import blocks
from agquar.array import cell_array
from agquar.array.image import ARRAY16, ImageError, read_image
from agquar.cells import bitcell
from agquar.design import sizes as sizes_mod
from agquar.process import sky130 as P

CASES = Path(__file__).parent / "cases"
SIZES = sizes_mod.load()
IMAGES = ("default", "all_levels", "checkerboard", "uniform_level1", "uniform_level3")


def levels(name):
    return read_image(CASES / f"{name}.hex", ARRAY16).levels()


@pytest.mark.parametrize("name", IMAGES)
def test_images_are_32_words_of_16_bits(name):
    img = read_image(CASES / f"{name}.hex", ARRAY16)
    assert len(img.words) == 32 and all(w >> 16 == 0 for w in img.words)


def test_all_levels_image_has_every_level_on_every_bitline_and_word_line():
    lv = levels("all_levels")
    for r in range(16):
        assert set(lv[r]) == {0, 1, 2, 3}
    for c in range(16):
        assert {lv[r][c] for r in range(16)} == {0, 1, 2, 3}


def test_checkerboard_puts_the_two_extreme_levels_side_by_side():
    lv = levels("checkerboard")
    for r in range(16):
        for c in range(16):
            assert {lv[r][c]} <= {0, 3}
            if c + 1 < 16:
                assert {lv[r][c], lv[r][c + 1]} == {0, 3}
            if r + 1 < 16:
                assert {lv[r][c], lv[r + 1][c]} == {0, 3}


def test_uniform_images_hold_one_level():
    assert {v for row in levels("uniform_level1") for v in row} == {1}
    assert {v for row in levels("uniform_level3") for v in row} == {3}


def test_default_image_uses_every_level():
    assert {v for row in levels("default") for v in row} == {0, 1, 2, 3}


def test_pitches_come_from_the_rules():
    """Row pitch: poly + licon + twice licon.5a + poly.4 (a level-0 neighbour); column pitch:
    the level-3 W + difftap.3 (the toolchain notes' dense array, contacts centred)."""
    um = 1e3
    want_row = P.POLY_W + P.LICON_W + 2 * (P.LICON_ENC_DIFF + P.POLY_DIFF_SP)
    assert bitcell.ROW_PITCH == round(want_row * um) == 550
    assert bitcell.column_pitch(SIZES) == round((SIZES["cell"]["w"][3] + P.DIFF_SP) * um)
    assert [bitcell.wordline_y(r) for r in (0, 1, 15)] == [275, 825, 15 * 550 + 275]


def test_drain_and_source_rows_alternate_so_each_cell_has_one_of_each():
    for r in range(16):
        assert bitcell.is_drain_row(r) != bitcell.is_drain_row(r + 1)


@pytest.mark.parametrize("name", IMAGES)
def test_netlist_holds_one_device_per_programmed_cell(name):
    img = read_image(CASES / f"{name}.hex", ARRAY16)
    devs = cell_array.devices(img, SIZES)
    lv = img.levels()
    assert len(devs) == sum(v > 0 for row in lv for v in row)
    for d in devs:
        r, c = (int(x[1:]) for x in d.name.split("_")[1:])
        assert (d.w, d.g, d.d) == (SIZES["cell"]["w"][lv[r][c]], f"wl{r}", f"bl{c}")
    text = cell_array.netlist(img, SIZES)
    assert f".subckt cell_array {' '.join(cell_array.PORTS)}" in text


def test_layout_draws_a_diff_under_each_programmed_gate(tmp_path):
    """The gates (diff AND poly) of the layout: one per programmed cell, each as wide as its
    level's W, at its column's left edge (the view LVS compares, checked here without tools)."""
    sch, gds = cell_array.build(CASES / "all_levels.hex", tmp_path)
    lay = db.Layout()
    lay.read(str(gds))
    top = lay.top_cell()
    diff = db.Region(top.begin_shapes_rec(lay.layer(*P.DRAWING["diff"])))
    poly = db.Region(top.begin_shapes_rec(lay.layer(*P.DRAWING["poly"])))
    gates = sorted((b.bottom, b.left, b.width()) for b in (diff & poly).merged().each()
                   for b in [b.bbox()])
    lv = levels("all_levels")
    fp = cell_array.Floorplan(SIZES)
    want = sorted((bitcell.wordline_y(r) - bitcell.POLY // 2, fp.x_col[c],
                   round(SIZES["cell"]["w"][lv[r][c]] * 1e3))
                  for r in range(16) for c in range(16) if lv[r][c])
    assert gates == want


def test_word_line_pins_sit_at_the_row_pitch_on_the_left_edge(tmp_path):
    _, gds = cell_array.build(CASES / "default.hex", tmp_path)
    lay = db.Layout()
    lay.read(str(gds))
    top = lay.top_cell()
    pins = {}
    for sh in top.shapes(lay.layer(*P.LABEL["met2"])).each():
        if sh.is_text():
            pins[sh.text.string] = (sh.text.x, sh.text.y)
    for r in range(16):
        x, y = pins[f"wl{r}"]
        assert y == bitcell.wordline_y(r) and x < cell_array.Floorplan(SIZES).x_col[0]
    assert all(f"bl{c}" in pins for c in range(16))


@pytest.mark.parametrize("bad", ["bad_char.hex", "bad_short.hex", "bad_level.hex", "spine.hex"])
def test_a_bad_image_stops_with_file_and_line_and_writes_nothing(tmp_path, bad):
    """A bad image, or one of the wrong size (the slice's 8-word image), stops the generator
    naming the file and line; an earlier result in the folder is removed, not left to stand."""
    sch, gds = cell_array.build(CASES / "default.hex", tmp_path)
    with pytest.raises(ImageError, match=rf"{bad}:\d+:"):
        cell_array.build(CASES / bad, tmp_path)
    assert not sch.exists() and not gds.exists()
    assert cell_array.main([str(CASES / bad), str(tmp_path)]) == 2


def test_area_is_reported_per_bit():
    core, block = cell_array.area_um2(SIZES)
    bits = 2 * 16 * 16
    assert 0.5 < core / bits < 1.0 and block > core


# ---------------------------------------------------------------- on the flow's short-form run
def _figs(f, stage):
    data = json.loads(f.path("figures", f"{stage}.json").read_text())
    return data["figures"]


def test_every_block_is_drc_and_lvs_clean_in_the_flow_run(flow):
    """Each image's array and the decoder: 0 in both DRC decks, LVS matched, one figure each."""
    f, _ = flow
    figs = _figs(f, "blocks")
    for row in ("block_drc_klayout", "block_drc_magic", "block_lvs_mismatches"):
        got = {x["corner"]: x["value"] for x in figs if x["row"] == row}
        assert got == {f"block/{b}": 0 for b in f.spec["blocks"]}, (row, got)


def test_the_block_benches_measure_every_corner_of_the_form(flow):
    f, _ = flow
    figs = _figs(f, "blockbench")
    want = {f"{p}/{t}" for p, t in f.corners}
    for row in ("bitline_c_level3", "bitline_c_level1", "bitline_c_checkerboard", "wordline_rc",
                "decoder_delay", "wordline_glitch"):
        got = {x["corner"] for x in figs if x["row"] == row and x["value"] is not None}
        assert got == want, row


def test_bitline_c_rises_with_the_cells_on_it(flow):
    """All level 1 < checkerboard (8 level-3 cells) < all level 3 at every corner: the drain
    junctions are on the bitline."""
    f, _ = flow
    figs = _figs(f, "blockbench")
    for p, t in f.corners:
        v = {x["row"]: x["value"] for x in figs if x["corner"] == f"{p}/{t}"}
        assert v["bitline_c_level1"] < v["bitline_c_checkerboard"] < v["bitline_c_level3"]


def test_blocks_stage_refuses_an_unknown_block():
    with pytest.raises(blocks.BlockError, match="no_such_block"):
        blocks.names({"blocks": ["array_default", "no_such_block"]})
