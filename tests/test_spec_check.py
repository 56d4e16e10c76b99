"""The spec checker: each gate kind fails just past its limit and passes just inside it; a limit
never moves; None never passes; a listed row that passes fails; the list holds every unbuilt
item; figures of another run or image are refused."""
import copy
import json

import pytest

from agquar.spec import check

SPEC = check.load_spec()
SHORT = [check.corner_key(c) for c in SPEC["short_corners"]]
BINDING = [r for r, v in SPEC["rows"].items() if v["kind"] in ("binding", "design")]   # gates
DESIGN = [r for r, v in SPEC["rows"].items() if v["kind"] == "design"]


def figs(row, value, corners=None, on="array16", form="short"):
    corners = corners or check.required_corners(SPEC, SPEC["rows"][row], form)
    return [dict(row=row, corner=c, value=value, on=on, source="test") for c in corners]


def status(row, value, corners=None, on="array16", form="short"):
    res = {r.rid: r for r in check.evaluate(SPEC, figs(row, value, corners, on, form), form)}
    return res[row].status


def beside_limit(row, outward):
    """The limit moved by a thousandth (at least 0.001) past it (outward) or inside it."""
    spec_row = SPEC["rows"][row]
    lim = spec_row["limit"]
    step = max(abs(lim) * 1e-3, 1e-3) * (1 if outward else -1)
    return lim + step if spec_row["sense"] == "max" else lim - step


def just_past(row):
    return beside_limit(row, True)


def just_inside(row):
    return beside_limit(row, False)


@pytest.mark.parametrize("row", BINDING)
@pytest.mark.parametrize("form", ["short", "long"])
def test_every_binding_row_fails_just_past_its_limit(row, form):
    assert status(row, SPEC["rows"][row]["limit"], form=form) == "pass"     # at the limit
    assert status(row, just_inside(row), form=form) == "pass"
    assert status(row, just_past(row), form=form) == "miss"


def test_margin_just_under_20_mv_fails():
    assert SPEC["rows"]["margin"]["limit"] == 20
    assert status("margin", 19.99) == "miss" and status("margin", 20.01) == "pass"


@pytest.mark.parametrize("row", BINDING)
def test_a_figure_of_none_never_passes(row):
    assert not check.passes(SPEC["rows"][row], None)
    assert status(row, None) == "missing"


def test_one_corner_missing_is_missing_in_either_form():
    assert status("access_time", 5.0, corners=SHORT[:-1]) == "missing"
    short_only = figs("access_time", 5.0)
    long_ = {r.rid: r for r in check.evaluate(SPEC, short_only, "long")}
    assert long_["access_time"].status == "missing"          # long form: every corner


def test_pattern_counts_only_on_the_16x16_array():
    assert status("pattern_errors", 0, on="slice") == "missing"
    assert status("pattern_errors", 0, on="array16") == "pass"
    assert status("access_time", 5.0, on="slice") == "pass"


def nym_without(*names):
    return {k: v for k, v in check.load_not_yet_met().items() if k not in names}


def open_entries(results):
    """A list that holds exactly what is open in `results`, and every unbuilt item."""
    nym = {r.rid: ("row", "x") for r in results if r.status not in ("pass", "stretch")}
    nym.update({k: v for k, v in check.load_not_yet_met().items() if v[0] == "item"})
    return nym


def test_miss_not_on_the_list_fails_and_listed_miss_is_printed():
    results = check.evaluate(SPEC, figs("access_time", 99.0))
    nym = open_entries(results)
    ok, _, open_ = check.verdict(SPEC, results, nym)
    assert ok and "access_time" in [o[0] for o in open_]
    ok, msgs, _ = check.verdict(SPEC, results, {k: v for k, v in nym.items() if k != "access_time"})
    assert not ok and any("access_time" in m and "not on the not-yet-met list" in m for m in msgs)


def test_listed_row_that_passes_fails_until_taken_off():
    results = check.evaluate(SPEC, figs("access_time", 1.0))
    nym = open_entries(results)
    assert check.verdict(SPEC, results, nym)[0]
    ok, msgs, _ = check.verdict(SPEC, results, dict(nym, access_time=("row", "was slow")))
    assert not ok and any("access_time" in m and "take it off" in m for m in msgs)


def test_unmeasured_stretch_row_stands_on_the_list_and_gates_nothing():
    measured = check.evaluate(SPEC, figs("read_at_1v0", 5, corners=["tt/27"]))
    assert check.verdict(SPEC, measured, open_entries(measured))[0]    # 5 wrong: no gate
    unmeasured = check.evaluate(SPEC, [])
    nym = {k: v for k, v in open_entries(unmeasured).items() if k != "read_at_1v0"}
    assert not check.verdict(SPEC, unmeasured, nym)[0]


def test_released_with_entries_on_the_list_fails():
    spec = copy.deepcopy(SPEC)
    spec["released"] = True
    results = check.evaluate(spec, [])
    ok, msgs, _ = check.verdict(spec, results, check.load_not_yet_met())
    assert not ok and any("released" in m for m in msgs)


# ------------------------------------------------------------------ limits never move
def moved(row, how):
    """The limit eased (looser) or tightened by a factor of 2 (by 1 where it is 0)."""
    lim, looser = row["limit"], (row["sense"] == "max") == (how == "eased")
    if not lim:
        return 1 if looser else -1
    return lim * 2 if looser else lim / 2


@pytest.mark.parametrize("rid", [r for r, v in SPEC["rows"].items()
                                 if v["limit"] is not None and v["kind"] != "design"])
@pytest.mark.parametrize("how", ["eased", "tightened"])
def test_a_limit_that_differs_from_the_brief_is_refused_whatever_the_reason(rid, how):
    row = dict(SPEC["rows"][rid], revised_because="hand analysis, first milestone")
    row["limit"] = moved(row, how)
    with pytest.raises(check.SpecError, match="brief"):
        check.check_row(SPEC, rid, row)


def test_every_limit_equals_the_brief():
    for rid, row in SPEC["rows"].items():
        if row["kind"] != "design":
            assert row["limit"] == row["brief"], rid


def test_design_rows_take_their_limit_from_their_derivation():
    """cmp_decision_time: the sense window (sizes timing.sae_width) / 1.5; cmp_kickback: the
    decision-time bench's overdrive.  A design row has no brief figure, and its limit follows
    the number it is derived from."""
    from agquar.design import sizes as sizes_mod
    s = sizes_mod.load()
    assert set(DESIGN) == {"cmp_decision_time", "cmp_kickback"}
    assert SPEC["rows"]["cmp_decision_time"]["limit"] == pytest.approx(
        s["timing"]["sae_width"] / 1.5)
    assert SPEC["rows"]["cmp_kickback"]["limit"] == SPEC["comparator"]["overdrive_mv"] == 5
    wider = copy.deepcopy(s)
    wider["timing"]["sae_width"] = 3.0
    assert check.load_spec(sizes=wider)["rows"]["cmp_decision_time"]["limit"] == pytest.approx(2.0)
    for rid in DESIGN:
        assert SPEC["rows"][rid]["brief"] is None
        with pytest.raises(check.SpecError, match="brief"):
            check.check_row(SPEC, rid, dict(SPEC["rows"][rid], brief=1.0))
        with pytest.raises(check.SpecError, match="derive"):
            check.design_limit(SPEC, rid, dict(SPEC["rows"][rid], derive={}))


# ------------------------------------------------------------------ the list
def test_not_yet_met_list_names_only_known_rows_and_items():
    for name, (what, why) in check.load_not_yet_met().items():
        assert name in (SPEC["rows"] if what == "row" else SPEC["inventory"]), name
        assert why


@pytest.mark.parametrize("item", list(SPEC["inventory"]))
def test_an_item_stays_on_the_list_while_its_files_do_not_exist(item):
    nym = check.load_not_yet_met()
    if not check.item_built(SPEC, item):
        assert nym.get(item, (None,))[0] == "item", f"{item} left the list but is not built"
    off = {k: v for k, v in nym.items() if k != item}
    results = check.evaluate(SPEC, [])
    ok, msgs, _ = check.verdict(SPEC, results, off)
    if not check.item_built(SPEC, item):
        assert any(item in m and "not built" in m for m in msgs)


def test_the_list_names_every_block_and_deliverable_of_the_brief():
    """By the brief's own words: each must be in the inventory (and so built or listed)."""
    wanted = {"array_16x16", "row_decoder", "wake_sequencer", "power_switch", "replica_sae",
              "control_icarus", "dcosim_run", "lef", "liberty", "behavioural_verilog",
              "datasheet", "image_all_levels", "image_checkerboard", "next_nand_string",
              "next_banked_tables", "next_otp"}
    assert wanted <= set(SPEC["inventory"])
    assert {"area_saving", "read_at_1v0"} <= {r for r, v in SPEC["rows"].items()
                                               if v["kind"] == "stretch"}


def test_liberty_needs_a_file_for_every_corner():
    files = check.evidence_files(SPEC, "liberty")
    assert len(files) == len(SPEC["processes"]) * len(SPEC["temperatures_c"])


# ------------------------------------------------------------------ provenance
def write_run(tmp_path, run_id="r1", sha="a" * 64, form="short", figures=()):
    manifest = dict(run_id="r1", image="x.hex", image_sha256="a" * 64, form="short")
    (tmp_path / "manifest.json").write_text(json.dumps(manifest))
    f = tmp_path / "bench.json"
    f.write_text(json.dumps(dict(run_id=run_id, image_sha256=sha, form=form,
                                 figures=list(figures))))
    return ["--manifest", str(tmp_path / "manifest.json"), str(f)]


@pytest.mark.parametrize("field", ["run_id", "image_sha256", "form"])
def test_check_refuses_figures_of_another_run_or_image(tmp_path, field, capsys):
    other = dict(run_id="r2", sha="b" * 64, form="long")
    kw = {"run_id": "r1", "sha": "a" * 64, "form": "short"}
    kw[{"run_id": "run_id", "image_sha256": "sha", "form": "form"}[field]] = \
        other[{"run_id": "run_id", "image_sha256": "sha", "form": "form"}[field]]
    assert check.main(write_run(tmp_path, **kw)) == 2
    assert "another run or image" in capsys.readouterr().err


def test_check_refuses_a_bare_list_of_figures(tmp_path):
    (tmp_path / "manifest.json").write_text(json.dumps(dict(run_id="r1", image_sha256="a",
                                                            form="short", image="x")))
    (tmp_path / "f.json").write_text("[]")
    assert check.main(["--manifest", str(tmp_path / "manifest.json"),
                       str(tmp_path / "f.json")]) == 2


def test_check_of_an_empty_run_fails_and_prints_the_list(tmp_path, capsys):
    assert check.main(write_run(tmp_path)) == 1        # nothing measured: binding rows missing
    out = capsys.readouterr().out
    assert "Not yet met" in out and "array_16x16" in out


# ------------------------------------------------------------------ worst corners
def test_worst_corner_follows_the_sense_and_parses_back():
    vals = {"tt/27": 30.0, "ss/125": -19.2, "ff/-40": 25.0}
    figures = [dict(row="margin", corner=c, value=v, on="slice") for c, v in vals.items()]
    figures += [dict(row="energy_per_word", corner=c, value=v, on="slice")
                for c, v in {"tt/27": 9.0, "ff/-40": 10.35, "ss/125": 8.0}.items()]
    worst = check.worst_corners(SPEC, figures)
    assert worst["margin"] == ("ss/125", -19.2)                # min row: smallest
    assert worst["energy_per_word"] == ("ff/-40", 10.35)       # max row: largest
    md = check.corner_matrix(SPEC, figures)
    assert check.parse_worst(md) == {"margin": "ss/125", "energy_per_word": "ff/-40"}
