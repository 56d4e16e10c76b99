"""The spec checker: each gate kind fails just past its limit and passes just inside it."""
import copy

import pytest

from agquar.spec import check

SPEC = check.load_spec()
SHORT = [check.corner_key(c) for c in SPEC["short_corners"]]


def figs(row, value, corners=None):
    corners = corners or check.required_corners(SPEC, SPEC["rows"][row])
    return [dict(row=row, corner=c, value=value, source="test") for c in corners]


def row_status(row, value, corners=None):
    res = {r.rid: r for r in check.evaluate(SPEC, figs(row, value, corners))}
    return res[row].status


@pytest.mark.parametrize("row", [r for r, v in SPEC["rows"].items() if v["kind"] == "binding"])
def test_every_binding_row_fails_just_past_its_limit(row):
    spec_row = SPEC["rows"][row]
    lim = spec_row["limit"]
    step = max(abs(lim) * 1e-3, 1e-3)
    outside = lim + step if spec_row["sense"] == "max" else lim - step
    assert row_status(row, lim) == "pass"                      # at the limit: inside
    assert row_status(row, outside) == "miss"                  # just past it: fails


def test_a_row_measured_at_one_corner_only_is_missing():
    assert row_status("access_time", 5.0, corners=SHORT[:1]) == "missing"


def test_miss_not_on_the_list_fails_ci_and_listed_miss_is_printed():
    figures = figs("access_time", 99.0)
    results = check.evaluate(SPEC, figures)
    ok, msgs, _ = check.verdict(SPEC, results, {})
    assert not ok and any("access_time" in m for m in msgs)
    ok, msgs, open_rows = check.verdict(SPEC, results, {r.rid: "why" for r in results})
    assert ok and "access_time" in [r[0] for r in open_rows]


def test_released_with_rows_on_the_list_fails():
    spec = copy.deepcopy(SPEC)
    spec["released"] = True
    results = check.evaluate(spec, [])
    ok, msgs, _ = check.verdict(spec, results, {r.rid: "x" for r in results})
    assert not ok and any("released" in m for m in msgs)


def test_listed_row_that_passes_is_reported_for_removal():
    results = check.evaluate(SPEC, figs("access_time", 1.0))
    _, msgs, _ = check.verdict(SPEC, results, {"access_time": "was slow"})
    assert any("now met" in m and "access_time" in m for m in msgs)


@pytest.mark.parametrize("limit, ok", [(20, True), (40, True), (41, False), (10, True), (9.9, False)])
def test_a_revision_is_at_most_a_factor_of_two_with_a_reason(limit, ok):
    row = dict(brief=20, limit=limit, revised_because="hand analysis")
    if ok:
        check._check_revision("margin", row)
    else:
        with pytest.raises(check.SpecError):
            check._check_revision("margin", row)
    with pytest.raises(check.SpecError):
        check._check_revision("margin", dict(brief=20, limit=30))   # no written reason


def test_not_yet_met_list_names_only_known_rows():
    for rid in check.load_not_yet_met():
        assert rid in SPEC["rows"]


def test_stretch_rows_gate_nothing():
    results = check.evaluate(SPEC, figs("read_at_1v0", 5, corners=["tt/27"]))
    ok, _, _ = check.verdict(SPEC, results, {r.rid: "" for r in results if r.rid != "read_at_1v0"})
    assert ok
