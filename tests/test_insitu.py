"""The in-situ comparator benches (agquar/benches/insitu.py) and their rows: the cut of the
comparator gates, the pairs and their sense, the margin formula, the decision-time reduction,
each design gate just past and just inside its limit, and, on the session's flow run, that the
margin row predicts the reads (a corner it calls safe reads every seed right; the doubled
mid-reference fault drives it under 20 mV)."""
import json
import math

import pytest

from agquar.benches import insitu, read
from agquar.spec import check

SPEC = check.load_spec()
CASES = "tests/cases"


# ---------------------------------------------------------------- the bench's netlist
def test_the_cut_moves_every_reference_gate_and_nothing_else(tmp_path):
    """C-only form: gates on ref_<r> move to osp_<r>_<k>, which becomes a port; the lines'
    other terminals (drain of the load, the reference cell's drain) stay on the line."""
    src = tmp_path / "c.spice"
    src.write_text(".subckt spine vdd vss dl ref_r01 ref_r12 ref_r23\n"
                   "X1 a ref_r01 b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35\n"
                   "X2 c ref_r12 d vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5\n"
                   "X3 e ref_r23 d vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5\n"
                   "X4 vdd vdd ref_r01 vss sky130_fd_pr__nfet_03v3_nvt w=1.6 l=0.5\n"
                   "X5 f dl d vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35\n"
                   "C1 ref_r01 vss 1f\n.ends\n")
    sources, top_of = insitu.offset_netlist(src, tmp_path / "os.spice", "spine")
    text = (tmp_path / "os.spice").read_text()
    assert sorted(r for r, _, _ in sources) == ["r01", "r12", "r23"]
    assert all(minus == f"ref_{r}" for r, _, minus in sources)        # the lines' own ports
    head = text.splitlines()[0].split()
    assert head[-3:] == [p for _, p, _ in sources]
    assert "X4 vdd vdd ref_r01 vss" in text and "X5 f dl d" in text
    assert "C1 ref_r01 vss 1f" in text
    assert all(f" {p} " in text for _, p, _ in sources)


def test_the_cut_in_an_rc_netlist_brings_the_sub_node_out(tmp_path):
    src = tmp_path / "rc.spice"
    src.write_text(".subckt spine vdd vss ref_r01 ref_r12 ref_r23\n"
                   "X1 a ref_r01.t5 b vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35\n"
                   "X2 c ref_r12 d vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5\n"
                   "X3 c ref_r23 d vss sky130_fd_pr__nfet_03v3_nvt w=8 l=0.5\n"
                   "R1 ref_r01 ref_r01.t5 10\n.ends\n")
    sources, top_of = insitu.offset_netlist(src, tmp_path / "os.spice", "spine")
    r01 = next(s for s in sources if s[0] == "r01")
    assert r01[2].startswith("osn_") and top_of["ref_r01.t5"] == r01[2]
    assert "ref_r01.t5" in (tmp_path / "os.spice").read_text().splitlines()[0].split()


def test_a_netlist_without_reference_gates_is_refused(tmp_path):
    src = tmp_path / "none.spice"
    src.write_text(".subckt spine vdd vss\nX1 a b c vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                   ".ends\n")
    with pytest.raises(insitu.InsituError, match="no transistor gate on a reference line"):
        insitu.offset_netlist(src, tmp_path / "os.spice", "spine")


# ---------------------------------------------------------------- pairs and their sense
def test_pairs_and_their_sense():
    """Level k lies between REFS[k-1] above and REFS[k] below: the line sits above the
    reference (t = 0, side +1) when the level is at or below the reference's index.  The
    group's first read (a warm-up) has no pair."""
    ps = insitu.pairs(list(insitu.GROUP_LEVELS))
    got = {insitu.pair_name(p): p[3] for p in ps}
    assert got == {"r01_l0": 1, "r01_l1": -1, "r12_l1": 1, "r12_l2": -1, "r23_l2": 1,
                   "r23_l3": -1}
    assert [p[2] for p in ps] == [1, 1, 2, 2, 3, 3]
    assert [p[1] for p in ps] == [1, 2, 2, 3, 3, 4]
    assert insitu.GROUP_LEVELS[0] == 3 and sorted(insitu.GROUP_LEVELS[1:]) == [0, 1, 2, 3]


def test_addresses_need_every_level():
    assert insitu.addresses_by_level([2, 0, 1, 3, 0]) == [3, 1, 2, 0, 3]
    with pytest.raises(insitu.InsituError, match="level-3"):
        insitu.addresses_by_level([0, 1, 2, 2])


def test_parse_reads_gap_trip_and_sense():
    info = [dict(name="r01_l0", side=1), dict(name="r01_l1", side=-1)]
    log = ("AGQUAR_RUN 1\nAGQUAR_PAIR r01_l0 0.100 0.104 0.0\n"
           "AGQUAR_PAIR r01_l1 -0.150 -0.140 1.2\nAGQUAR_KICK r01_l0 0.001 -0.003\n"
           "AGQUAR_KICK r01_l1 0.0 0.0\n")
    (label, pairs), = insitu.parse_trips(log, info, 1.2, bracket=0.032, steps=6)
    assert label == "1"
    a, b = pairs["r01_l0"], pairs["r01_l1"]
    assert a["gap"] == pytest.approx(0.100) and a["offset"] == pytest.approx(0.004)
    assert a["right"] and a["edge"] == pytest.approx(0.104) and not a["clipped"]
    assert b["gap"] == pytest.approx(0.150) and b["edge"] == pytest.approx(0.140)
    assert b["right"] and a["kick"] == pytest.approx(0.003)
    log2 = ("AGQUAR_RUN 1\nAGQUAR_PAIR r01_l0 0.100 0.1315 1.2\n"
            "AGQUAR_PAIR r01_l1 -0.15 -0.14 0.0\n")
    (_, p2), = insitu.parse_trips(log2, info, 1.2, bracket=0.032, steps=6)
    assert p2["r01_l0"]["clipped"] and not p2["r01_l0"]["right"] and not p2["r01_l1"]["right"]


# ---------------------------------------------------------------- the margin formula
def seeds_of(offsets, gaps, side=1, name="r01_l0"):
    return [{name: dict(gap=g, offset=o, side=side, edge=g + side * o, right=True,
                        clipped=False)} for g, o in zip(gaps, offsets)]


def test_margin_is_smallest_gap_plus_mean_offset_in_its_direction_minus_3_sigma():
    offs = [0.002, 0.004, 0.006, 0.008]
    sd = 0.002581988897471611
    m, worst, stats = insitu.margin(seeds_of(offs, [0.10, 0.09, 0.11, 0.12]))
    assert worst == "r01_l0"
    assert m == pytest.approx(0.09 + 0.005 - 3 * sd)
    m2, _, _ = insitu.margin(seeds_of(offs, [0.10, 0.09, 0.11, 0.12], side=-1))
    assert m2 == pytest.approx(0.09 - 0.005 - 3 * sd)      # the offset against the read


def test_margin_takes_the_worst_pair_and_gaps_with_stats():
    a = seeds_of([0.0, 0.002], [0.10, 0.10], name="r01_l0")
    b = seeds_of([0.0, 0.002], [0.05, 0.06], name="r12_l1")
    seeds = [dict(x, **y) for x, y in zip(a, b)]
    m, worst, stats = insitu.margin(seeds)
    assert worst == "r12_l1" and m == pytest.approx(stats["r12_l1"]["margin"])
    gaps = {"r01_l0": dict(gap=0.02, side=1), "r12_l1": dict(gap=0.2, side=1)}
    assert insitu.margin_with(gaps, stats) == pytest.approx(
        0.02 + stats["r01_l0"]["mean"] - 3 * stats["r01_l0"]["sigma"])


def test_margin_gate_just_past_and_just_inside():
    row = SPEC["rows"]["margin"]
    assert not check.passes(row, 19.99) and check.passes(row, 20.01)


# ---------------------------------------------------------------- decision time and kickback
INFO = [dict(name="r01_l0", ref="r01", read=1, phase="a"),
        dict(name="r01_l1", ref="r01", read=2, phase="b"),
        dict(name="r23_l3", ref="r23", read=4, phase="b")]
LEVELS = list(insitu.GROUP_LEVELS)


def test_decision_time_times_the_turns_and_counts_a_late_or_wrong_latch():
    """Each phase's pairs at trip + (t = 1) and - (t = 0), the rest unshifted.  r01_l0 follows
    the level-3 warm-up (natural t1 = 1): it turns in run a-; r01_l1 follows level 0 (t1 = 0):
    it turns in b+; r23_l3 follows level 2 (t3 = 0): it turns in b+."""
    a_p = dict(t_r01_l0=1.2, dt_r01_l0=0.1e-9)
    a_m = dict(t_r01_l0=0.0, dt_r01_l0=0.5e-9)
    b_p = dict(t_r01_l1=1.2, dt_r01_l1=0.6e-9, t_r23_l3=1.2, dt_r23_l3=0.7e-9)
    b_m = dict(t_r01_l1=0.0, dt_r01_l1=0.1e-9, t_r23_l3=0.0, dt_r23_l3=None)
    runs = {"a+": a_p, "a-": a_m, "b+": b_p, "b-": b_m}
    got = insitu.expected_turns(INFO, LEVELS, runs, 1.2, 8e-9)
    assert got == {"r01_l0": pytest.approx(0.5e-9), "r01_l1": pytest.approx(0.6e-9),
                   "r23_l3": pytest.approx(0.7e-9)}
    late = dict(runs, **{"b+": dict(b_p, dt_r01_l1=9e-9)})           # after the read: late
    assert math.isinf(insitu.expected_turns(INFO, LEVELS, late, 1.2, 8e-9)["r01_l1"])
    wrong = dict(runs, **{"b-": dict(b_m, t_r23_l3=1.2)})             # latched the wrong way
    assert math.isinf(insitu.expected_turns(INFO, LEVELS, wrong, 1.2, 8e-9)["r23_l3"])


def test_decision_and_kick_figures_are_the_worst_pair():
    res = dict(decision_time={"a": 1e-9, "b": 2e-9}, pairs={"a": dict(kick=0.002),
                                                            "b": dict(kick=0.004)})
    assert insitu.decision_figure(res) == 2e-9 and insitu.kick_figure(res) == 0.004
    assert insitu.decision_figure(dict(decision_time={})) is None


@pytest.mark.parametrize("row", ["cmp_decision_time", "cmp_kickback"])
def test_design_gates_just_past_and_just_inside(row):
    r = SPEC["rows"][row]
    lim = r["limit"]
    assert check.passes(r, lim * 0.999) and check.passes(r, lim)
    assert not check.passes(r, lim * 1.001) and not check.passes(r, math.inf)


# ---------------------------------------------------------------- the margin predicts reads
def test_a_corner_the_margin_calls_safe_reads_every_seed_right(flow):
    """Where the margin row passes, every seed's in-situ reads are right with every trip point
    on the right side of the line, and the image reads back at every seed."""
    f, _ = flow
    safe = []
    for p, t in f.mc_corners:
        d = json.loads(f.path("mc", f"{p}_{t}", "insitu.json").read_text())
        if check.passes(SPEC["rows"]["margin"], 1e3 * d["margin"]):
            safe.append((p, t))
            assert all(pr["right"] and pr["edge"] > 0 for s in d["seeds"] for pr in s.values())
            results = json.loads(f.path("mc", f"{p}_{t}", "results.json").read_text())
            assert read.errors_over_seeds(results) == 0, (p, t)
    assert safe or "margin" in check.load_not_yet_met(), "no corner is safe and the row is met?"


def test_the_doubled_mid_reference_drives_the_margin_under_20_mv(flow):
    f, _ = flow
    rows = {r["row"]: r for r in json.loads(f.path("figures", "faults.json").read_text())["figures"]}
    got = rows["fault_mid_ref_double_w"]
    assert got["value"] == 1, got
    m = float(got["source"].split()[1])
    assert m < SPEC["rows"]["margin"]["limit"], got
