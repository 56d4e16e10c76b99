"""Each figure the flow reports against an independent simulation at tt 27 C, tight enough to catch
a factor of 2, a swapped edge or sense, and min for max.

The flow measures on the extracted slice (read bench); the independent runs are the column's own
DC and cycle benches on the schematic column (agquar/benches/column_dc.py) and the comparator's
own transient bench (agquar/benches/cmp_offset.py).
"""
import json

import pytest

from agquar.benches import cmp_offset, column_dc
from agquar.cells.column import REFS

TOL = 0.35          # relative: a factor of 2 (or 0.5) is far outside it


@pytest.fixture(scope="module")
def tt(flow):
    f, _ = flow
    return f, json.loads(f.path("bench", "tt_27", "result.json").read_text())


@pytest.fixture(scope="module")
def column_dc_tt(flow, tmp_path_factory):
    f, _ = flow
    return column_dc.run_dc(f.sizes, "tt", (27,), tmp_path_factory.mktemp("xdc"))[0]


def test_levels_and_references_match_the_column_dc_bench(tt, column_dc_tt):
    f, res = tt
    for rd in res["reads"]:
        want = column_dc_tt["levels"][rd["level"]]
        assert abs(rd["v_dl"] - want) <= 0.1 * want, (rd["level"], rd["v_dl"], want)
    for r in REFS:
        got = res["reads"][0]["refs"][r]
        assert abs(got - column_dc_tt["refs"][r]) <= 0.1 * column_dc_tt["refs"][r], r


def test_smallest_gap_matches_the_column_dc_bench(tt, column_dc_tt):
    """Sense included: a gap measured on the wrong side of its reference would be negative."""
    _, res = tt
    assert res["gap_min"] > 0 and column_dc_tt["gap_min"] > 0
    assert abs(res["gap_min"] - column_dc_tt["gap_min"]) <= TOL * column_dc_tt["gap_min"]


def test_energy_per_word_matches_the_column_cycle_bench(tt, tmp_path_factory):
    f, res = tt
    cyc = column_dc.run_tran(f.sizes, "tt", 27, "cycle", rundir=tmp_path_factory.mktemp("xcyc"))
    ref = column_dc.word_energy(cyc)
    # the read bench's worst read is the level-3 word; the column bench's worst is all level 3
    assert abs(1e12 * res["e_word"] - ref["worst_pj"]) <= TOL * ref["worst_pj"], \
        (1e12 * res["e_word"], ref)


def test_access_time_matches_sense_delay_plus_comparator_delay(tt, tmp_path_factory):
    """Access = word line to latched data: the sense-enable delay plus the comparator's own
    decision delay (its transient bench, at ref_r12's level) plus the decoder."""
    f, res = tt
    run = cmp_offset.transient("cmp_n", [res["reads"][0]["refs"]["r12"]], "tt", 27,
                               tmp_path_factory.mktemp("xcmp"), sizes=f.sizes)[0]
    predicted = f.sizes["timing"]["wl_to_sae"] + run["delay_ps"] / 1e3
    assert res["access"] >= f.sizes["timing"]["wl_to_sae"]          # never before sense enable
    assert abs(res["access"] - predicted) <= TOL * predicted + 0.3, (res["access"], predicted)
