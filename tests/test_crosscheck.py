"""Each figure the flow reports against an independent simulation at tt 27 C, tight enough to catch
a factor of 2, a swapped edge or sense, and min for max.

The flow measures on the extracted slice (read bench); the independent runs are the column's own
cycle bench on the schematic column with lumped line C (agquar/benches/column_dc.py: levels and
references at the sense instant, energy) and the comparator's own transient bench
(agquar/benches/cmp_offset.py).  Each pair must agree within a ratio of RATIO either way: a
factor of 2 (or a swapped sense, which turns a gap negative) falls outside it.
"""
import json

import pytest

from agquar.benches import cmp_offset, column_dc
from agquar.cells.column import REFS

RATIO = 1.8


def close(measured, independent):
    return measured > 0 and independent > 0 and 1 / RATIO < measured / independent < RATIO


@pytest.fixture(scope="module")
def tt(flow):
    f, _ = flow
    return f, json.loads(f.path("bench", "tt_27", "result.json").read_text())


@pytest.fixture(scope="module")
def cycle_tt(flow, tmp_path_factory):
    f, _ = flow
    return column_dc.run_tran(f.sizes, "tt", 27, "cycle", rundir=tmp_path_factory.mktemp("xcyc"))


def sense(cycle, name):
    return cycle["branches"][name]["v_sense"]


def test_levels_and_references_match_the_column_bench(tt, cycle_tt):
    _, res = tt
    for rd in res["reads"]:
        assert close(rd["v_dl"], sense(cycle_tt, f"l{rd['level']}")), rd
    for r in REFS:
        assert close(res["reads"][0]["refs"][r], sense(cycle_tt, f"ref_{r}")), r


def test_smallest_gap_matches_the_column_bench(tt, cycle_tt):
    """Sense included: a gap measured on the wrong side of its reference would be negative."""
    _, res = tt
    v = {**{f"l{k}": sense(cycle_tt, f"l{k}") for k in range(4)},
         **{r: sense(cycle_tt, f"ref_{r}") for r in REFS}}
    order = ["l0", "r01", "l1", "r12", "l2", "r23", "l3"]      # falling line voltage
    independent = min(v[a] - v[b] for a, b in zip(order, order[1:]))
    assert close(res["gap_min"], independent), (res["gap_min"], independent)


def test_energy_per_word_matches_the_column_cycle_bench(tt, cycle_tt):
    _, res = tt
    ref = column_dc.word_energy(cycle_tt)
    # the read bench's worst read is the level-3 word; the column bench's worst is all level 3
    assert close(1e12 * res["e_word"], ref["worst_pj"]), (1e12 * res["e_word"], ref)


def test_access_time_matches_sense_delay_plus_comparator_and_decoder_delay(tt, tmp_path_factory):
    """Access = word line to latched data: the sense-enable delay, plus the comparator's own
    decision delay (its transient bench with the slice's wire load, at ref_r12's level), plus
    the Gray decoder's delay (its own bench)."""
    f, res = tt
    rd = tmp_path_factory.mktemp("xcmp")
    cmp_run = cmp_offset.transient("cmp_n", [res["reads"][0]["refs"]["r12"]], "tt", 27, rd,
                                   sizes=f.sizes)[0]
    dec_run = cmp_offset.decoder_tran("tt", 27, rd, sizes=f.sizes)
    predicted = f.sizes["timing"]["wl_to_sae"] + (cmp_run["delay_ps"] + dec_run["delay_ps"]) / 1e3
    assert res["access"] >= f.sizes["timing"]["wl_to_sae"]          # never before sense enable
    assert close(res["access"], predicted), (res["access"], predicted)
