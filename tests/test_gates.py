"""The slice's planted DRC fault sits just past its gate: poly.2 minus one grid step is exactly
one error in each deck, and the same bar at exactly poly.2 leaves the slice clean, so the one
error is the cut alone (the flow only holds that the fault is caught at all)."""
import os
from pathlib import Path

import pytest

from agquar.array import channel, faults
from agquar.array import slice as slice_mod
from agquar.array.image import SPINE, read_image
from agquar.cells import primitives as pr
from agquar.design import sizes as sizes_mod
from agquar.process import sky130 as P
from agquar.signoff import drc as sdrc

IMAGE = Path(__file__).parent / "cases" / "spine.hex"


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("nokit: PDK_ROOT is not set; the SKY130 kit is needed")


def test_slice_poly_cut_one_grid_step_is_one_error_in_each_deck(kit, tmp_path):
    _, gds = slice_mod.build(IMAGE, tmp_path, "poly_spacing")     # the flow's own fault
    res = sdrc.run_drc(gds, slice_mod.TOP, tmp_path / "drc")
    assert not res.clean
    # flat slice: Magic's total and its `listall why` boxes agree
    assert res.klayout == {"poly.2": 1} and res.magic == {"poly.2": 1}, res.summary()
    assert res.klayout_total == 1 and res.magic_total == 1, res.summary()


def test_slice_poly_bar_at_the_rule_is_clean(kit, tmp_path):
    lay = slice_mod.layout(read_image(IMAGE, SPINE), sizes_mod.load())
    faults.poly_spacing(lay, lay.cell(slice_mod.TOP), gap_nm=pr.nm(P.POLY_SP))
    gds = channel.write_gds(lay, tmp_path / "spine.gds")
    res = sdrc.run_drc(gds, slice_mod.TOP, tmp_path / "drc")
    assert res.clean, res.summary()
    assert res.klayout_total == 0 and res.magic_total == 0 and not res.magic
