"""The R+C extraction counts every net's C once (agquar.signoff.extract.count_c_once) and the
check that holds each net's total against the C-only netlist (check_c_once).

Fixtures tests/cases/rc_once_c.spice (C only) and rc_once_rc.spice (the same nets as Magic's
extresist writes them: the coupling C copied onto the resistor nodes as caps to vss); the
numbers are in their header comments. Then one real extraction of the slice (build + pex,
a few seconds) into a temporary run folder.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from agquar.signoff import extract as sext
from agquar.spec.conditions import TOLERANCES

CASES = Path(__file__).resolve().parent / "cases"
TOL = TOLERANCES["extraction_c"]
FF = 1e-15
# the C-only fixture's totals, fF (its header)
C_TOTALS = {"a": 7.5, "b": 5.0, "c": 2.5, "d": 0.5, "vss": 8.5}


def fixed(name: str, kind: str) -> str:
    """A fixture netlist through fix_pex, as run_extract reads Magic's file."""
    return sext.fix_pex((CASES / name).read_text(), "rc_once", "rc_once", kind)[0]


@pytest.fixture()
def c_text():
    return fixed("rc_once_c.spice", "C")


@pytest.fixture()
def rc_text():
    return fixed("rc_once_rc.spice", "RC")


def caps(text):
    """{name: (node a, node b, F)}"""
    return {n: (a, b, v) for _, n, a, b, v in sext._caps(sext._logical_lines(text))}


def in_ff(totals):
    return {n: round(v / FF, 9) for n, v in totals.items()}


# ------------------------------------------------------------------ the fixtures
def test_fixture_totals_as_stated(c_text, rc_text):
    assert in_ff(sext.net_totals(c_text)) == C_TOTALS
    rc = in_ff(sext.net_totals(rc_text))
    assert rc == {"a": 11.0, "b": 7.0, "c": 2.5, "d": 1.0, "vss": 15.2}
    bad = {n for n, _, _ in sext.check_c_once(c_text, rc_text, TOL)}
    assert bad == {"a", "b", "d", "vss"}


def test_count_c_once_gives_each_net_its_c_only_total(c_text, rc_text):
    st = {}
    out = sext.count_c_once(rc_text, stats=st)
    assert in_ff(sext.net_totals(out)) == pytest.approx(C_TOTALS, rel=1e-5)    # 6 digits
    assert sext.check_c_once(c_text, out, TOL) == []
    assert st["ground"] == "vss" and st["nets_fixed"] == 3            # a, b, d
    assert st["self_caps"] == 1 and st["odd_caps"] == 0 and st["main_not_in_network"] == []
    got = caps(out)
    # coupling untouched, once, at the main nodes
    for name in ("C0", "C1", "C2"):
        assert got[name] == caps(rc_text)[name]
    # a: ground C 4 fF spread in Magic's weights (1 : 1.5 : 0.75, main share 0.25 of 3.5)
    for name, w in (("C6", 1.0), ("C7", 1.5), ("C8", 0.75), ("C3", 0.25)):
        assert got[name][2] / FF == pytest.approx(4.0 * w / 3.5, rel=1e-5)
    # b: no main share, so its main ground cap goes; 3 fF over 0.8 : 1.2
    assert "C4" not in got
    assert got["C9"][2] / FF == pytest.approx(1.2, rel=1e-5)
    assert got["C10"][2] / FF == pytest.approx(1.8, rel=1e-5)
    # d has no ground C: its resistor-node cap goes; c (no R network) is untouched
    assert "C11" not in got and got["C5"] == caps(rc_text)["C5"]
    # vss.n1 to vss is no C to anything
    assert "C12" not in got
    # the count of caps is the count of C lines left; devices and resistors are untouched
    assert sext.count_caps(out) == len(got) == 13 - 3      # C4, C11, C12 gone
    assert sext.count_devices(out) == sext.count_devices(rc_text)
    assert [l for l in out.splitlines() if l[:1] in "RX"] == \
        [l for l in rc_text.splitlines() if l[:1] in "RX"]


def test_caps_outside_magics_pattern_are_kept_and_counted(rc_text):
    extra = "C20 a.n2 b.n1 0.1f\nC21 c vss.n1 0.2f\n.ends"
    text = rc_text.replace(".ends", extra, 1)
    st = {}
    out = caps(sext.count_c_once(text, stats=st))
    assert st["odd_caps"] == 2
    assert out["C20"] == ("a.n2", "b.n1", pytest.approx(0.1 * FF))
    assert out["C21"] == ("c", "vss.n1", pytest.approx(0.2 * FF))
    # a main node on no resistor is reported
    st = {}
    sext.count_c_once(re.sub(r"^R0 a a\.n1", "R0 a.n3 a.n1", rc_text, flags=re.M), stats=st)
    assert st["main_not_in_network"] == ["a"]


def test_netlist_without_r_network_is_unchanged(c_text):
    st = {}
    assert sext.count_c_once(c_text, stats=st) == c_text
    assert st["ground"] is None and st["nets_fixed"] == 0


# ------------------------------------------------------------------ the check
def with_cap(text: str, name: str, factor: float) -> str:
    """`text` with cap `name`'s value times factor."""
    a, b, v = caps(text)[name]
    return re.sub(rf"^{name} \S+ \S+ \S+", f"{name} {a} {b} {v * factor / FF!r}f", text,
                  flags=re.M)


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("frac, fails", [(0.98, False), (1.02, True)],
                         ids=["just_inside", "just_past"])
def test_check_at_the_tolerance(c_text, side, frac, fails):
    """b's total in the R+C netlist raised (high) or lowered (low) by 98 % / 102 % of the
    tolerance (4.9 % / 5.1 % at 0.05), through its ground cap (vss, three times larger, moves
    less than the tolerance)."""
    b_gnd = caps(c_text)["C4"][2] / FF
    rc = with_cap(c_text, "C4", 1 + side * frac * TOL * C_TOTALS["b"] / b_gnd)
    rise = sext.net_totals(rc)["b"] / sext.net_totals(c_text)["b"] - 1
    assert rise == pytest.approx(side * frac * TOL)
    bad = sext.check_c_once(c_text, rc, TOL)
    assert [n for n, _, _ in bad] == (["b"] if fails else [])
    if fails:
        assert bad[0][1] / FF == pytest.approx(C_TOTALS["b"])


def test_one_c_doubled_fails_both_ways(c_text):
    doubled = with_cap(c_text, "C1", 2.0)           # a-c coupling, 1 fF
    too_high = sext.check_c_once(c_text, doubled, TOL)
    too_low = sext.check_c_once(doubled, c_text, TOL)
    for bad in (too_high, too_low):
        assert {n for n, _, _ in bad} == {"a", "c"}
    assert [n for n, _, _ in too_high] == ["c", "a"]           # worst first: 40 % vs 13 %
    assert all(r > c for _, c, r in too_high) and all(r < c for _, c, r in too_low)


GARBLED = {                         # C4 (b to vss, 3 fF) as it would read garbled
    "value not a number": "C4 b vss nanf",
    "value lost": "C4 b vss",
    "line truncated": "C4 b",
}


def garble(text: str, name: str) -> str:
    out, n = re.subn(r"^C4 b vss \S+$", GARBLED[name], text, flags=re.M)
    assert n == 1
    return out


@pytest.mark.parametrize("name", sorted(GARBLED))
@pytest.mark.parametrize("which", ["c_only", "rc"])
def test_a_garbled_cap_line_is_an_extract_error(c_text, rc_text, name, which):
    """A C line that does not parse stops the check (never drops out of the sums), in either
    netlist; and the rewrite and fix_pex refuse it too."""
    bad = garble(c_text, name)
    with pytest.raises(sext.ExtractError, match="does not parse"):
        sext.check_c_once(*((bad, c_text) if which == "c_only" else (c_text, bad)), TOL)
    with pytest.raises(sext.ExtractError, match="does not parse"):
        sext.count_c_once(garble(rc_text, name))
    with pytest.raises(sext.ExtractError, match="does not parse"):
        sext.fix_pex(garble((CASES / "rc_once_c.spice").read_text(), name), "rc_once",
                     "rc_once", "C")


@pytest.mark.parametrize("which", ["c_only", "rc"])
def test_a_netlist_without_caps_is_an_extract_error(c_text, which):
    empty = "\n".join(l for l in c_text.splitlines() if not l.startswith("C")) + "\n"
    assert sext.count_caps(empty) == 0
    with pytest.raises(sext.ExtractError, match="no capacitor"):
        sext.check_c_once(*((empty, c_text) if which == "c_only" else (c_text, empty)), TOL)


def test_tiny_nets_are_not_compared_but_missing_ones_are(c_text):
    tiny = c_text.replace(".ends", "C30 e vss 0.004f\n.ends", 1)
    rc = tiny.replace("C30 e vss 0.004f", "C30 e vss 0.008f\nC31 f vss 1f", 1)
    skipped = []
    bad = sext.check_c_once(tiny, rc, TOL, skipped)
    assert skipped == ["e"]                          # 100 % high, but under 0.01 fF
    assert [n for n, _, _ in bad] == ["f", "vss"]    # f: not in the C-only netlist at all,
    # so first; vss: 1 fF more of 8.5
    bad = sext.check_c_once(tiny, rc.replace("C31 f vss 1f", "C31 f vss 0.04f"), TOL)
    assert [n for n, _, _ in bad] == ["f"]


@pytest.mark.parametrize("side", [+1, -1], ids=["high", "low"])
@pytest.mark.parametrize("diff_af, fails", [(2, False), (9.5, False), (10.5, True), (12, True)])
def test_a_small_net_off_by_less_than_the_floor_passes(c_text, side, diff_af, fails):
    """A 25 aF node (above the floor) off by 8-38 %: under C_FLOOR (10 aF) of difference it
    passes (Magic's two netlists differ by a few aF on such nodes), from C_FLOOR on it fails,
    either side."""
    small = c_text.replace(".ends", "C30 e vss 0.025f\n.ends", 1)
    rc = small.replace("C30 e vss 0.025f", f"C30 e vss {(25 + side * diff_af) / 1e3!r}f", 1)
    bad = sext.check_c_once(small, rc, TOL)
    assert [n for n, _, _ in bad] == (["e"] if fails else [])


def test_a_large_net_off_by_the_tolerance_fails_above_the_floor(c_text):
    """The floor does not hide a real miss: a 1 fF net 6 % high (60 aF) fails."""
    big = c_text.replace(".ends", "C30 e vss 1f\n.ends", 1)
    bad = sext.check_c_once(big, big.replace("C30 e vss 1f", "C30 e vss 1.06f", 1), TOL)
    assert [n for n, _, _ in bad] == ["e"]


# ------------------------------------------------------------------ the slice
@pytest.fixture(scope="module")
def slice_pex(tmp_path_factory):
    from agquar.flow import Flow
    f = Flow(tmp_path_factory.mktemp("slice_c"))
    f.build()
    return Path(f.pex()).parent


def test_slice_each_net_c_counted_once(slice_pex):
    rc_p, c_p = next(slice_pex.glob("*_pex.spice")), next(slice_pex.glob("*_pex_c.spice"))
    rc_text, c_text = rc_p.read_text(), c_p.read_text()
    assert rc_text == next(slice_pex.glob("*_pex_rc.spice")).read_text()
    assert "\nR" in rc_text                          # an R+C netlist
    c_tot, rc_tot = sext.net_totals(c_text), sext.net_totals(rc_text)
    assert set(c_tot) == set(rc_tot)
    for n, c in c_tot.items():
        if c >= sext.C_FLOOR:
            assert rc_tot[n] == pytest.approx(c, rel=TOL), n
    assert sext.check_c_once(c_text, rc_text, TOL) == []
    # the total over all nets (each cap once)
    def all_c(text):
        return sum(v for *_, v in sext._caps(sext._logical_lines(text)))
    assert all_c(rc_text) == pytest.approx(all_c(c_text), rel=TOL)
    # ... and the caps the result file counts are the netlist's
    import json
    res = json.loads((slice_pex / sext.RESULT).read_text())
    assert res["n_caps"] == sext.count_caps(rc_text)


def test_slice_double_count_is_an_extract_error(slice_pex, tmp_path, monkeypatch):
    """Without count_c_once (Magic's netlist as written) run_extract refuses the RC netlist and
    names the worst nets."""
    from agquar.array import slice as slice_mod
    monkeypatch.setattr(sext, "count_c_once", lambda text, stats=None: text)
    gds = slice_pex.parent / f"{slice_mod.TOP}.gds"
    with pytest.raises(sext.ExtractError, match=r"total C off the C-only netlist.*worst: \w+ "):
        sext.run_extract(gds, slice_mod.TOP, tmp_path / "pex", ports=slice_mod.PORTS)
    assert not (tmp_path / "pex" / f"{slice_mod.TOP}_pex.spice").exists()
