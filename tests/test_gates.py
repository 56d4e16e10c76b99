"""The slice's planted DRC fault sits just past its gate: its damage (tests/faults/poly_spacing.py,
a poly bar one grid step short of poly.2, on a copy of the built GDS) is exactly one error in
each deck, and its twin (the same bar at exactly poly.2) leaves the copy clean, so the one error
is the cut alone (the flow's faults stage only holds that the fault is caught at all)."""
import os

import pytest

from agquar import flow as flow_mod
from agquar.signoff import drc as sdrc


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("nokit: PDK_ROOT is not set; the SKY130 kit is needed")
    f = flow_mod.Flow(tmp_path_factory.mktemp("gates") / "run")
    f.build()
    return f


@pytest.mark.parametrize("twin", [False, True], ids=["one_step_short", "at_the_rule"])
def test_slice_poly_bar_is_one_error_in_each_deck_and_clean_at_the_rule(built, twin):
    planted = flow_mod.load_planted()
    out, what = planted.apply(built, "poly_spacing", twin)
    assert planted.module("poly_spacing").__doc__.startswith("Deliberate test bug")
    res = sdrc.run_drc(out / "spine.gds", flow_mod.TOP, out / "drc")
    if twin:
        assert res.clean, (what, res.summary())
        assert res.klayout_total == 0 and res.magic_total == 0 and not res.magic
    else:
        assert not res.clean, what
        # flat slice: Magic's total and its `listall why` boxes agree
        assert res.klayout == {"poly.2": 1} and res.magic == {"poly.2": 1}, res.summary()
        assert res.klayout_total == 1 and res.magic_total == 1, res.summary()
        # the run's own GDS is as built: the damage acted on the copy
        clean = sdrc.run_drc(built.path("spine.gds"), flow_mod.TOP, out / "drc_built")
        assert clean.clean, clean.summary()
