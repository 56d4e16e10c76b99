"""The slice generator: image to devices, sizes from sizes.yaml, one device list behind both
views, and nothing written for a bad image."""
from pathlib import Path

import pytest

from agquar.array import slice as slice_mod
from agquar.array.image import ImageError, read_image
from agquar.cells import bitcell
from agquar.design import sizes as sizes_mod

CASES = Path(__file__).parent / "cases"
SIZES = sizes_mod.load()


@pytest.fixture(scope="module")
def image():
    return read_image(CASES / "spine.hex")


@pytest.fixture(scope="module")
def devs(image):
    return {d.name: d for d in slice_mod.devices(image, SIZES)}


def test_each_cell_is_drawn_at_its_levels_width(image, devs):
    for r, row in enumerate(image.levels()):
        for c, lvl in enumerate(row):
            name = f"cell_r{r}_c{c}"
            if lvl == 0:
                assert name not in devs
            else:
                d = devs[name]
                assert (d.model, d.w, d.l) == ("nfet_01v8_lvt", SIZES["cell"]["w"][lvl],
                                               SIZES["cell"]["l"])
                assert (d.d, d.g, d.s) == (f"bl{c}", f"wl{r}", "vss")


def test_references_are_built_like_a_data_column(devs):
    for ref in ("r01", "r12", "r23"):
        assert devs[f"ref_{ref}_load"].w == devs["dcol_load"].w
        assert devs[f"ref_{ref}_mux"].w == devs["dcol_c0_mux"].w
        cell = devs[f"ref_{ref}_cell"]
        assert (cell.w, cell.l) == (SIZES["ref"][ref]["w"], SIZES["ref"][ref]["l"])
    # the lowest reference sits below the smallest cell by a longer L, not a narrower W
    assert devs["ref_r01_cell"].w == SIZES["cell"]["w"][1]
    assert devs["ref_r01_cell"].l > SIZES["cell"]["l"]


def test_loads_and_precharge_are_the_briefs_devices(devs):
    assert devs["dcol_load"].model == "nfet_03v3_nvt"
    assert devs["dcol_pre"].model == "pfet_01v8_lvt" and devs["dcol_pre"].l >= 0.35


def test_the_netlist_lists_the_devices_the_layout_draws(image, devs):
    """One device list behind both views: every device is a line of the netlist, at its W."""
    text = slice_mod.netlist(image, SIZES)
    assert text.splitlines()[1].split()[2:] == slice_mod.PORTS
    for name, d in devs.items():
        line = next(l for l in text.splitlines() if l.split()[:1] == [f"X{name}"])
        assert f"W={d.w:g}" in line and f"L={d.l:g}" in line, line
    assert bitcell.width(0, SIZES) is None


@pytest.mark.parametrize("bad", ["bad_char.hex", "bad_level.hex", "bad_long.hex", "bad_short.hex"])
def test_bad_image_writes_nothing_and_clears_an_old_result(bad, tmp_path):
    slice_mod.build(CASES / "spine.hex", tmp_path, sizes=SIZES)
    assert (tmp_path / "spine.gds").is_file()
    with pytest.raises(ImageError, match=bad):
        slice_mod.build(CASES / bad, tmp_path, sizes=SIZES)
    assert not (tmp_path / "spine.gds").exists() and not (tmp_path / "spine.spice").exists()


def test_cli_names_the_file_and_line(tmp_path, capsys):
    assert slice_mod.main([str(CASES / "bad_char.hex"), str(tmp_path)]) == 2
    assert "bad_char.hex:4:" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_one_image_always_draws_the_same_layout(tmp_path):
    """Two builds in processes with different string-hash seeds draw identical geometry and
    netlists (a set-ordered sum once moved tracks between runs and flipped a marginal read)."""
    import os
    import subprocess
    import sys

    import klayout.db as db
    repo = Path(__file__).resolve().parents[1]
    for seed in ("1", "2"):
        subprocess.run([sys.executable, "-m", "agquar.array.slice", "tests/cases/spine.hex",
                        str(tmp_path / seed)], cwd=repo, check=True, capture_output=True,
                       env=dict(os.environ, PYTHONHASHSEED=seed))
    a, b = db.Layout(), db.Layout()
    a.read(str(tmp_path / "1" / "spine.gds"))
    b.read(str(tmp_path / "2" / "spine.gds"))
    assert db.LayoutDiff().compare(a, b, db.LayoutDiff.SmartCellMapping | db.LayoutDiff.Silent)
    assert (tmp_path / "1" / "spine.spice").read_text() == (tmp_path / "2" / "spine.spice").read_text()
