"""The spine end to end (short form): image -> slice -> DRC, LVS, extraction -> read bench and
Monte Carlo on the extracted slice -> planted faults -> spec table.  One flow run serves every
test here; its run folder is build/ci (report.md there is what CI prints)."""
import json

import pytest

from agquar import flow as flow_mod
from agquar.array import slice as slice_mod
from agquar.spec import check

PLANTED = flow_mod.load_planted()


def figures(f, stage):
    return json.loads(f.path("figures", f"{stage}.json").read_text())["figures"]


def values(f, stage, row):
    return {r["corner"]: r["value"] for r in figures(f, stage) if r["row"] == row}


def test_spec_table_passes_with_only_listed_rows_open(flow):
    f, status = flow
    assert status == 0, f.path("report.md").read_text()


def test_every_figure_names_the_run_image_and_object(flow):
    f, _ = flow
    m = json.loads(f.path("manifest.json").read_text())
    assert m["form"] == "short" and m["corners"] == [f"{p}/{t}" for p, t in f.corners]
    for path in f.figure_files():
        data = json.loads(path.read_text())
        assert (data["run_id"], data["image_sha256"]) == (m["run_id"], m["image_sha256"])
        # the slice's stages on the slice; the blocks' on the block each measures
        want = {"blocks": {"cell_array", "row_decoder"}, "blockbench": {"cell_array",
                                                                      "row_decoder"},
                "faults": {"slice", "cell_array", "row_decoder"}}.get(path.stem, {"slice"})
        assert {r["on"] for r in data["figures"]} <= want, path


def test_check_refuses_a_stale_figures_file(flow, tmp_path):
    """A figures file from an earlier run (another run id) is refused, exit 2."""
    f, _ = flow
    stale = json.loads(f.path("figures", "bench.json").read_text())
    stale["run_id"] = "earlier"
    (tmp_path / "bench.json").write_text(json.dumps(stale))
    files = [str(p) for p in f.figure_files() if p.name != "bench.json"]
    assert check.main(files + [str(tmp_path / "bench.json"),
                               "--manifest", str(f.path("manifest.json"))]) == 2


def test_drc_clean_in_both_decks(flow):
    f, _ = flow
    assert values(f, "drc", "drc_errors_klayout") == {"layout": 0}
    assert values(f, "drc", "drc_errors_magic") == {"layout": 0}


def test_lvs_unique_match_with_pins_and_sizes(flow):
    f, _ = flow
    assert values(f, "lvs", "lvs_mismatches") == {"layout": 0}
    res = json.loads(f.path("lvs", "lvs_result.json").read_text())
    assert res["devices_layout"] == res["devices_schematic"] > 0
    assert set(res["ports_layout"]) == set(slice_mod.PORTS)
    assert res["ports_schematic"] == res["ports"] == slice_mod.PORTS and res["port_order_ok"]


def met_or_listed(f, stage, row):
    """A binding figure passes at every corner, or stands on the one not-yet-met list."""
    got = values(f, stage, row)
    assert set(got) >= set(check.required_corners(f.spec, f.spec["rows"][row], f.form)), got
    ok = all(check.passes(f.spec["rows"][row], v) for v in got.values())
    assert ok or row in check.load_not_yet_met(), (row, got)
    return ok


def test_every_word_reads_back_after_extraction_at_short_corners(flow):
    f, _ = flow
    met_or_listed(f, "bench", "pattern_errors")


@pytest.mark.parametrize("stage, row", [("bench", "access_time"), ("bench", "energy_per_word"),
                                        ("cmp", "cmp_decision_time"), ("cmp", "cmp_kickback"),
                                        ("mc", "margin"), ("mc", "mc_read_errors"),
                                        ("model", "model_level_error")])
def test_figure_rows_are_measured_at_short_corners(flow, stage, row):
    f, _ = flow
    met_or_listed(f, stage, row)


def test_each_planted_fault_is_caught_by_its_named_check(flow):
    """The fixed list, every one caught by its named check and its twin just inside passed
    (tests/faults/); the three that LVS alone must catch with DRC clean on the same copy."""
    f, _ = flow
    figs = PLANTED.complete(figures(f, "faults"))          # every (row, object) of the lists
    rows = {r["row"]: r for r in figs if r["on"] == "slice"}
    assert sorted(rows) == sorted(f"fault_{n}" for n in PLANTED.FAULTS)
    assert {(r["row"], r["on"]) for r in figs} == PLANTED.expected()
    assert all(r["value"] == 1 for r in figs), [r for r in figs if r["value"] != 1]
    summary = json.loads(f.path("faults", "summary.json").read_text())
    for name in PLANTED.FAULTS:
        got = summary[name]
        assert rows[f"fault_{name}"]["value"] == 1, rows[f"fault_{name}"]
        assert got["caught"] and got["twin_passed"], (name, got)
    for name in ("w_past_tolerance", "l_past_tolerance", "ports_swapped"):
        assert summary[name]["how"].startswith("LVS fail"), summary[name]
        assert summary[name]["how"].endswith("; DRC clean"), summary[name]
        assert summary[name]["twin_how"].startswith("LVS pass"), summary[name]
    assert "property errors yes" in summary["w_past_tolerance"]["how"]
    assert "property errors yes" in summary["l_past_tolerance"]["how"]
    assert "port order not as the interface" in summary["ports_swapped"]["how"]


def test_one_wrong_bit_fails_the_pattern_row(flow):
    """Just past the pattern gate: the level-2-as-level-1 cell reads its word wrong by one bit
    (a one-level slip in Gray code), and that alone fails the row; the clean slice passes."""
    f, _ = flow
    res = json.loads(f.path("faults", "level2_as_level1", "bench", "result.json").read_text())
    clean = json.loads(f.path("bench", "tt_27", "result.json").read_text())
    img = f.image()
    r, c = PLANTED.module("level2_as_level1").first_cell_of_level(img.levels(), 2)
    addr = r * img.geometry.mux + c
    bad = next(rd for rd in res["reads"] if rd["address"] == addr)
    assert bad["want"] == 0b11 and bad["got"] == 0b01          # level 2 read as level 1
    new_errors = {rd["address"] for rd in res["reads"] if rd["got"] != rd["want"]} - \
        {rd["address"] for rd in clean["reads"] if rd["got"] != rd["want"]}
    assert new_errors == {addr}
    twin = json.loads(f.path("faults", "level2_as_level1_twin", "bench", "result.json")
                      .read_text())                             # one grid step narrower
    assert twin["errors"] == 0, twin["errors"]
    row = f.spec["rows"]["pattern_errors"]
    assert not check.passes(row, 1) and check.passes(row, 0)


def test_one_property_error_fails_lvs(flow):
    """Just past the LVS gate: the same fault is one device W off in layout, reported as a
    property error (netgen then also leaves the slice's pins unmatched; the pin-only case that
    must not count as a property error is tests/test_signoff_runners.py's)."""
    f, _ = flow
    res = f.lvs(f.path("faults", "level2_as_level1"))
    assert not res.passed and res.property_errors
    assert any("delta=" in m for m in res.mismatch), res.mismatch


def test_one_drc_error_fails_drc(flow):
    """Just past the DRC gate: poly one grid step closer than poly.2 is one violation, counted
    once by each deck."""
    f, _ = flow
    res = json.loads(f.path("faults", "poly_spacing", "drc", "drc_result.json").read_text())
    assert res["status"] == "fail"
    assert (res["klayout_total"], res["magic_total"]) == (1, 1), res
    clean = json.loads(f.path("drc", "drc_result.json").read_text())     # just inside: passes
    assert clean["status"] == "clean"
    at_rule = json.loads(f.path("faults", "poly_spacing_twin", "drc", "drc_result.json")
                         .read_text())                          # the same bar at poly.2
    assert at_rule["status"] == "clean", at_rule


def test_report_prints_table_and_list(flow):
    f, _ = flow
    text = f.path("report.md").read_text()
    assert "| row | corner | on | measured | limit | spec |" in text
    assert "Not yet met" in text
    for name in check.load_not_yet_met():
        assert f"- {name} (" in text, name


# ---------------------------------------------------------------- the flow's own verdict
@pytest.mark.parametrize("failed", ["drc", "lvs", "blocks"])
@pytest.mark.parametrize("table", [0, 1])
def test_a_failed_signoff_stage_fails_main_whatever_the_checker_says(tmp_path, monkeypatch,
                                                                      failed, table):
    """DRC not clean or LVS failing: `main` exits 1 even when the spec table passes (0), and
    stays 1 when the table fails too; with every sign-off stage passing, the table decides."""
    f = flow_mod.Flow(tmp_path / "run")
    for st in ("build", "drc", "lvs", "pex", "blocks", "blockbench", "bench", "cmp", "mc",
               "model", "faults"):
        monkeypatch.setattr(f, f"stage_{st}", lambda st=st: st != failed)
    monkeypatch.setattr(f, "check", lambda: table)
    monkeypatch.setattr(flow_mod.profile, "write", lambda *a, **k: None)
    assert f.do("main") == 1
    monkeypatch.setattr(f, "stage_" + failed, lambda: True)
    assert f.do("main") == table


def test_signoff_status_keeps_a_run_error():
    ok = dict.fromkeys(flow_mod.SIGNOFF, True)
    assert flow_mod.signoff_status(0, ok) == 0 and flow_mod.signoff_status(1, ok) == 1
    assert flow_mod.signoff_status(2, dict(ok, lvs=False)) == 2
    assert flow_mod.signoff_status(0, dict(ok, drc=False)) == 1
    assert flow_mod.signoff_status(0, dict(ok, blocks=False)) == 1
    assert flow_mod.signoff_status(0, {k: v for k, v in ok.items() if k != "pex"}) == 1
