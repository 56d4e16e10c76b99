"""The spec checker: each gate kind fails just past its limit and passes just inside it; a limit
never moves; None never passes; a listed row that passes fails; the list holds every unbuilt
item; figures of another run or image are refused."""
import copy
import json
from pathlib import Path

import pytest

from agquar.spec import check

SPEC = check.load_spec()
SHORT = [check.corner_key(c) for c in SPEC["short_corners"]]
BINDING = [r for r, v in SPEC["rows"].items() if v["kind"] in ("binding", "design")]   # gates
DESIGN = [r for r, v in SPEC["rows"].items() if v["kind"] == "design"]


def counted_on(row):
    """An object the row counts figures of: the 16x16 array where it may, else its first."""
    objects = check.accepted_objects(SPEC, SPEC["rows"][row])
    return "array16" if "array16" in objects else objects[0]


def figs(row, value, corners=None, on=None, form="short"):
    corners = corners or check.required_corners(SPEC, SPEC["rows"][row], form)
    on = on or counted_on(row)
    return [dict(row=row, corner=c, value=value, on=on, source="test") for c in corners]


def status(row, value, corners=None, on=None, form="short"):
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
def test_a_limit_that_differs_from_the_spec_is_refused_whatever_the_reason(rid, how):
    row = dict(SPEC["rows"][rid], revised_because="hand analysis, first milestone")
    row["limit"] = moved(row, how)
    with pytest.raises(check.SpecError, match="differs from the specification's figure"):
        check.check_row(SPEC, rid, row)


@pytest.mark.parametrize("change", ["old key", "extra key", "no spec"])
def test_a_row_outside_the_schema_is_refused(change):
    """The specification's figure is `spec`; the old `brief` key, a key the schema does not
    know (a reason for a revised limit, say) and a row without `spec` are refused."""
    row = dict(SPEC["rows"]["access_time"])
    if change == "old key":
        row["brief"] = row.pop("spec")
        row["limit"] = None                     # so that only the key is wrong
        row["spec"] = None
    elif change == "extra key":
        row["revised_because"] = "hand analysis"
    else:
        del row["spec"]
        row["limit"] = None
    with pytest.raises(check.SpecError, match="a row holds only"):
        check.check_row(SPEC, "access_time", row)


def test_every_limit_equals_the_spec():
    for rid, row in SPEC["rows"].items():
        if row["kind"] != "design":
            assert row["limit"] == row["spec"], rid


def test_design_rows_take_their_limit_from_their_derivation():
    """cmp_decision_time: the sense window (sizes timing.sae_width) / 1.5; cmp_kickback: the
    decision-time bench's overdrive.  A design row has no specification figure, and its limit
    follows the number it is derived from."""
    from agquar.design import sizes as sizes_mod
    s = sizes_mod.load()
    assert set(DESIGN) == {"cmp_decision_time", "cmp_kickback", "bitline_c_level3",
                           "bitline_c_level1", "bitline_c_checkerboard", "wordline_rc",
                           "decoder_delay", "wordline_glitch"}
    assert SPEC["rows"]["cmp_decision_time"]["limit"] == pytest.approx(
        s["timing"]["sae_width"] / 1.5)
    assert SPEC["rows"]["cmp_kickback"]["limit"] == SPEC["comparator"]["overdrive_mv"] == 5
    # the array's blocks (docs/array.md): the bitline C the read benches assume, a tenth of
    # the word line to sense enable wait, the precharge phase, 10 % of the supply
    for rid in ("bitline_c_level3", "bitline_c_level1", "bitline_c_checkerboard"):
        assert SPEC["rows"][rid]["limit"] == s["timing"]["c_bl_ff"] == 25
    assert SPEC["rows"]["wordline_rc"]["limit"] == pytest.approx(s["timing"]["wl_to_sae"] / 10)
    assert SPEC["rows"]["decoder_delay"]["limit"] == s["timing"]["precharge"] == 2.0
    assert SPEC["rows"]["wordline_glitch"]["limit"] == SPEC["wordline"]["glitch_mv"] == 120
    assert SPEC["wordline"]["glitch_mv"] == pytest.approx(100 * SPEC["supply_v"])
    wider = copy.deepcopy(s)
    wider["timing"]["sae_width"] = 3.0
    assert check.load_spec(sizes=wider)["rows"]["cmp_decision_time"]["limit"] == pytest.approx(2.0)
    for rid in DESIGN:
        assert SPEC["rows"][rid]["spec"] is None
        with pytest.raises(check.SpecError, match="specification"):
            check.check_row(SPEC, rid, dict(SPEC["rows"][rid], spec=1.0))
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


def test_the_list_names_every_block_and_deliverable_of_the_specification():
    """By the statement of work's own words: each must be in the inventory (and so built or
    listed)."""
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


def test_worst_corner_is_the_same_whatever_the_order_of_the_figures():
    """Unequal figures given in both orders: the max row's worst is the largest, the min row's
    the smallest, in worst_corners, the corner matrix's worst column and the list's worst text.
    A checker with min and max swapped names the other end."""
    vals = {"margin": {"tt/27": 30.0, "ss/125": 19.0, "ff/-40": 25.0, "ss/-40": 40.0},
            "access_time": {"tt/27": 9.0, "ss/125": 26.0, "ff/-40": 4.0, "ss/-40": 12.0}}
    want = {"margin": ("ss/125", 19.0), "access_time": ("ss/125", 26.0)}
    figures = [dict(row=r, corner=c, value=v, on="slice", source="test")
               for r, cv in vals.items() for c, v in cv.items()]
    for order in (figures, figures[::-1]):
        worst = check.worst_corners(SPEC, order)
        assert {r: worst[r] for r in want} == want
        assert {r: c for r, c in check.parse_worst(check.corner_matrix(SPEC, order)).items()
                if r in want} == {r: w[0] for r, w in want.items()}
        res = {r.rid: r for r in check.evaluate(SPEC, order, "long")}
        for rid, (corner, value) in want.items():
            text = check.worst_text(SPEC["rows"][rid], res[rid].lines)
            assert text == f", worst {check._fmt(value)} {SPEC['rows'][rid]['unit']} at " \
                           f"{corner} on slice", text


def test_equal_figures_name_no_worst_corner():
    figures = [dict(row="access_time", corner=c, value=5.0, on="slice", source="test")
               for c in ("tt/27", "ss/125")]
    assert check.worst_corners(SPEC, figures)["access_time"] is None
    assert "access_time" not in check.parse_worst(check.corner_matrix(SPEC, figures))


# ------------------------------------------------------------------ one corner among passing ones
PVT_GATES = [r for r in BINDING if SPEC["rows"][r]["corners"] == "pvt"]
LONG = check.pvt_keys(SPEC)


def test_the_one_corner_cases_cover_every_row_kind():
    """Binding max and min rows, and design rows derived from the sizes and from the spec."""
    kinds = {(SPEC["rows"][r]["kind"], SPEC["rows"][r]["sense"],
              next(iter(SPEC["rows"][r].get("derive") or {"": 0}))) for r in PVT_GATES}
    assert {("binding", "max", ""), ("binding", "min", ""), ("design", "max", "sizes"),
            ("design", "max", "spec")} <= kinds
    assert len(LONG) == 9


@pytest.mark.parametrize("row", PVT_GATES)
@pytest.mark.parametrize("bad", range(9))
def test_one_corner_just_past_fails_while_eight_pass(row, bad):
    """Eight corners just inside the limit and one just past it: the row misses, the list's
    worst text names that corner; all nine just inside pass."""
    inside = [dict(row=row, corner=c, value=just_inside(row), on=counted_on(row), source="test")
              for c in LONG]
    res = {r.rid: r for r in check.evaluate(SPEC, inside, "long")}
    assert res[row].status == "pass"
    one = [dict(f, value=just_past(row)) if i == bad else f for i, f in enumerate(inside)]
    res = {r.rid: r for r in check.evaluate(SPEC, one, "long")}
    assert res[row].status == "miss"
    assert f" at {LONG[bad]} on " in check.worst_text(SPEC["rows"][row], res[row].lines)
    assert check.worst_corners(SPEC, one)[row] == (LONG[bad], just_past(row))


@pytest.mark.parametrize("row", PVT_GATES)
def test_one_short_corner_just_past_fails(row):
    corners = check.required_corners(SPEC, SPEC["rows"][row], "short")
    for bad in range(len(corners)):
        got = [dict(row=row, corner=c, value=just_past(row) if i == bad else just_inside(row),
                    on=counted_on(row), source="test") for i, c in enumerate(corners)]
        assert {r.rid: r for r in check.evaluate(SPEC, got)}[row].status == "miss", corners[bad]


@pytest.mark.parametrize("row", [r for r in BINDING if SPEC["rows"][r]["corners"] != "pvt"])
def test_a_fixed_corner_row_fails_just_past_on_its_side(row):
    """Rows checked at fixed corners (leakage, DRC, LVS, the faults): just past fails on the
    row's own side, just inside and at the limit pass."""
    corners = check.required_corners(SPEC, SPEC["rows"][row])
    for value, want in ((just_past(row), "miss"), (just_inside(row), "pass"),
                        (SPEC["rows"][row]["limit"], "pass")):
        assert status(row, value, corners=corners) == want, value


# ------------------------------------------------------------------ figures it cannot judge
GOOD = dict(row="access_time", corner="tt/27", value=5.0, on="slice", source="test")


@pytest.mark.parametrize("change", [
    {"on": None}, {"on": "array8"}, {"on": ""}, "no on",
    {"value": float("nan")}, {"value": "5.0"}, {"value": True}, "no value",
    {"value": float("-inf")},                   # on the passing side of a max row
    {"corner": None}, {"corner": ""}, "no corner",
    {"row": "access"}, "no row",
], ids=str)
def test_a_figure_it_cannot_judge_is_a_run_error(change):
    f = dict(GOOD)
    if isinstance(change, str):
        del f[change.split()[1]]
    else:
        f.update(change)
    with pytest.raises(check.SpecError):
        check.evaluate(SPEC, [f])


def test_an_infinite_figure_on_the_failing_side_is_a_miss():
    """A latch that never turns has an infinite decision time: judged, and it misses; an
    infinite margin is on a min row's passing side and is refused."""
    assert status("cmp_decision_time", float("inf")) == "miss"
    with pytest.raises(check.SpecError, match="passing side"):
        status("margin", float("inf"))


def test_a_lost_on_stamp_stops_the_check_and_prints_no_none(tmp_path, capsys):
    """The pattern row counts only on array16: a figure whose stamp is lost must not pass, and
    the report must not say 'on None'."""
    figures = [dict(row="pattern_errors", corner=c, value=0, on="array16", source="t")
               for c in check.required_corners(SPEC, SPEC["rows"]["pattern_errors"])]
    del figures[0]["on"]
    assert check.main(write_run(tmp_path, figures=figures)) == 2
    out = capsys.readouterr()
    assert "pattern_errors" in out.err and "None" not in out.out


@pytest.mark.parametrize("garble", ["truncated", "empty", "missing", "figures not a list",
                                    "no manifest", "manifest without form"])
def test_a_garbled_figures_file_or_manifest_is_exit_2(tmp_path, garble, capsys):
    argv = write_run(tmp_path, figures=[GOOD])
    f, manifest = Path(argv[-1]), Path(argv[1])
    text = f.read_text()
    if garble == "truncated":
        f.write_text(text[: len(text) // 2])
    elif garble == "empty":
        f.write_text("")
    elif garble == "missing":
        f.unlink()
    elif garble == "figures not a list":
        f.write_text(text.replace('"figures": [', '"figures": {"x": [').replace("]}", "]}}"))
        assert json.loads(f.read_text())["figures"]
    elif garble == "no manifest":
        manifest.unlink()
    else:
        m = json.loads(manifest.read_text())
        del m["form"]
        manifest.write_text(json.dumps(m))
    assert check.main(argv) == 2
    assert capsys.readouterr().err.startswith("error: ")
