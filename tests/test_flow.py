"""The spine end to end (short form): image -> slice -> DRC, LVS, extraction -> read bench and
Monte Carlo on the extracted slice -> planted faults -> spec table.  One flow run serves every
test here; its run folder is build/ci (report.md there is what CI prints)."""
import json

from agquar.array import slice as slice_mod
from agquar.spec import check


def figures(f, stage):
    return json.loads(f.path("figures", f"{stage}.json").read_text())


def values(f, stage, row):
    return {r["corner"]: r["value"] for r in figures(f, stage) if r["row"] == row}


def test_spec_table_passes_with_only_listed_rows_open(flow):
    f, status = flow
    assert status == 0, f.path("report.md").read_text()


def test_drc_clean_in_both_decks(flow):
    f, _ = flow
    assert values(f, "drc", "drc_errors_klayout") == {"layout": 0}
    assert values(f, "drc", "drc_errors_magic") == {"layout": 0}


def test_lvs_unique_match_with_pins_and_sizes(flow):
    f, _ = flow
    assert values(f, "lvs", "lvs_mismatches") == {"layout": 0}
    res = json.loads(f.path("lvs", "lvs_result.json").read_text())
    assert res["devices_layout"] == res["devices_schematic"]
    assert set(res["ports_layout"]) == set(slice_mod.PORTS)


def test_every_word_reads_back_after_extraction_at_short_corners(flow):
    f, _ = flow
    got = values(f, "bench", "pattern_errors")
    assert set(got) == {f"{p}/{t}" for p, t in f.corners}
    assert all(v == 0 for v in got.values()), got


def test_each_planted_fault_is_caught_by_its_named_check(flow):
    f, _ = flow
    rows = {r["row"]: r for r in figures(f, "faults")}
    for name in ("level2_as_level1", "mid_ref_double_w", "bitlines_shorted", "net_open",
                 "poly_spacing"):
        assert rows[f"fault_{name}"]["value"] == 1, rows[f"fault_{name}"]


def test_one_wrong_bit_fails_the_pattern_row(flow):
    """Just past the pattern gate: the level-2-as-level-1 cell reads one word wrong, by one bit."""
    f, _ = flow
    res = f.read_bench(f.pex_netlist(f.path("faults", "level2_as_level1")),
                       f.path("faults", "level2_as_level1", "bench"), "tt", 27)[0]
    wrong = [r for r in res["reads"] if r["got"] != r["want"]]
    assert len(wrong) == 1 and bin(wrong[0]["got"] ^ wrong[0]["want"]).count("1") == 1
    row = f.spec["rows"]["pattern_errors"]
    assert not check.passes(row, res["errors"]) and check.passes(row, 0)


def test_one_property_error_fails_lvs(flow):
    """Just past the LVS gate: the same fault is one device W off in layout."""
    f, _ = flow
    res = f.lvs(f.path("faults", "level2_as_level1"))
    assert not res.passed and (res.property_errors or not res.pins_matched)


def test_one_drc_error_fails_drc(flow):
    f, _ = flow
    res = json.loads(f.path("faults", "poly_spacing", "drc", "drc_result.json").read_text())
    assert res["status"] != "clean" and res["klayout_total"] + res["magic_total"] >= 1
    clean = json.loads(f.path("drc", "drc_result.json").read_text())     # just inside: passes
    assert clean["status"] == "clean"


def test_report_prints_table_and_list(flow):
    f, _ = flow
    text = f.path("report.md").read_text()
    assert "| row | corner | measured | limit | brief |" in text
    assert "Not yet met" in text
