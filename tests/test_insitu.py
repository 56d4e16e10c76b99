"""The in-situ comparator benches (agquar/benches/insitu.py) and their rows: the cut of the
comparator gates, the pairs and their sense, the margin formula, the decision-time reduction,
each design gate just past and just inside its limit, and, on the session's flow run, that the
margin row predicts the reads (a corner it calls safe reads every seed right; the doubled
mid-reference fault drives it under 20 mV)."""
import json
import math
from pathlib import Path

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


# ---------------------------------------------------------------- a check that cannot run fails
PAIR_INFO = [dict(name="r01_l0", side=1), dict(name="r01_l1", side=-1)]
GOOD_LOG = ("AGQUAR_RUN 1\nAGQUAR_PAIR r01_l0 0.100 0.104 0.0\n"
            "AGQUAR_PAIR r01_l1 -0.150 -0.140 1.2\n")


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("0.104", "nan"),                          # a value that is NaN
    lambda t: t.replace("0.104", "0.1o4"),                        # an unparsed value
    lambda t: t.replace(" 1.2\n", "\n"),                          # a truncated line
    lambda t: t.replace("AGQUAR_PAIR r01_l1 -0.150 -0.140 1.2\n", ""),   # a pair missing
    lambda t: t + "AGQUAR_PAIR r01_l0 0.100 0.104 0.0\n",         # a pair twice
    lambda t: t.replace("r01_l1", "r02_l1"),                      # a pair not of the bench
    lambda t: t + "AGQUAR_KICK r01_l0 0.001 inf\n",               # a kick not finite
    lambda t: t + "AGQUAR_KICK r01_l0 0.001\n",                   # a kick for one pair only
    lambda t: t.replace("AGQUAR_RUN 1\n", ""),                    # no run
    lambda t: "",                                                 # an empty log
], ids=["nan", "unparsed", "truncated", "missing_pair", "repeated_pair", "unknown_pair",
        "inf_kick", "kick_missing", "no_run", "empty"])
def test_a_garbled_in_situ_log_is_a_run_error(garble):
    insitu.parse_trips(GOOD_LOG, PAIR_INFO, 1.2, bracket=0.032, steps=6, source="offset.log")
    with pytest.raises(insitu.InsituError, match=r"offset\.log"):
        insitu.parse_trips(garble(GOOD_LOG), PAIR_INFO, 1.2, bracket=0.032, steps=6,
                           source="offset.log")


def test_a_partial_bisection_centre_is_refused_not_taken_as_zero():
    """Centres for some pairs only would centre the others on 0 unseen: a run error.  None at
    all is the nominal bench (centred on the gap)."""
    assert insitu.centre_of(None, ["a", "b"]) == {} and insitu.centre_of({}, ["a"]) == {}
    assert insitu.centre_of(dict(a=0.01, b=-0.01), ["a", "b"]) == dict(a=0.01, b=-0.01)
    with pytest.raises(insitu.InsituError, match="centres"):
        insitu.centre_of(dict(a=0.01), ["a", "b"])
    with pytest.raises(insitu.InsituError, match="centres"):
        insitu.parse_trips(GOOD_LOG, PAIR_INFO, 1.2, centre=dict(r01_l0=0.0))


def test_one_seed_has_no_sample_sigma_and_is_a_run_error():
    with pytest.raises(insitu.InsituError, match="two at least"):
        insitu.margin(seeds_of([0.004], [0.1]))
    with pytest.raises(insitu.InsituError, match="different pairs"):
        insitu.margin(seeds_of([0.0, 0.1], [0.1, 0.1]) + seeds_of([0.0], [0.1], name="x"))


def test_a_kick_missing_from_a_result_is_a_run_error_not_a_smaller_figure():
    with pytest.raises(insitu.InsituError):
        insitu.kick_figure(dict(pairs={"a": dict(kick=0.002), "b": dict()}))
    with pytest.raises(insitu.InsituError):
        insitu.kick_figure(dict(pairs={}))


def test_a_timing_run_without_an_output_level_is_a_run_error():
    runs = {"a+": {}, "a-": {}, "b+": {}, "b-": {}}
    with pytest.raises(insitu.InsituError, match="t_r01_l0"):
        insitu.expected_turns(INFO, LEVELS, runs, 1.2, 8e-9)
    with pytest.raises(insitu.InsituError, match="b-"):
        insitu.expected_turns(INFO, LEVELS, {"a+": {}}, 1.2, 8e-9)


# ---------------------------------------------------------------- clipped trip points
class StubBench(insitu.Bench):
    """The bench's re-bisection logic with canned bisection results (no simulator): `plan` maps
    (bracket, steps) to {run label: {pair: trip}}, every pair's gap 0 and centre 0."""

    def __init__(self, plan, tmp):
        self.plan, self.calls, self.rundir = plan, [], Path(tmp)

    def _bisect(self, name, corner, temp, seeds, kick, centre, bracket, steps):
        self.calls.append((name, None if seeds is None else list(seeds), bracket, steps))
        res = 2 * bracket / 2 ** steps
        labels = [str(s) for s in seeds] if seeds else ["nominal"]
        out = []
        for lbl in labels:
            trips = self.plan[(bracket, steps)][lbl]
            out.append((lbl, {n: dict(trip=t, offset=t, gap=0.0, side=1, edge=t, right=True,
                                      clipped=abs(t) >= bracket - res)
                              for n, t in trips.items()}))
        return out


B, S = 0.032, 4
RES = 2 * B / 2 ** S


def test_a_clipped_seed_is_bisected_again_over_twice_the_bracket(tmp_path):
    """Seed 2's r01_l0 sits at the bracket's end: seed 2 alone runs again over 2 x the bracket
    with one step more (the same resolution), and its results replace the first ones."""
    plan = {(B, S): {"1": dict(r01_l0=0.010, r12_l1=0.0), "2": dict(r01_l0=B - RES / 2,
                                                                     r12_l1=0.002),
                     "3": dict(r01_l0=-0.004, r12_l1=0.0)},
            (2 * B, S + 1): {"2": dict(r01_l0=0.041, r12_l1=0.002)}}
    b = StubBench(plan, tmp_path)
    runs = b.trips("offset", "ss", 125, seeds=[1, 2, 3], centre={}, bracket=B, steps=S)
    assert b.calls == [("offset", [1, 2, 3], B, S), ("offset_wide1", [2], 2 * B, S + 1)]
    assert [lbl for lbl, _ in runs] == ["1", "2", "3"]
    assert runs[1][1]["r01_l0"]["trip"] == pytest.approx(0.041)
    assert not runs[1][1]["r01_l0"]["clipped"]
    assert runs[0][1]["r01_l0"]["trip"] == pytest.approx(0.010)      # the others as they were


def test_a_seed_still_clipped_is_widened_again_up_to_the_count():
    """Clipped over 2 x the bracket too: that seed alone runs over 4 x; clipped there as well,
    the last widening by count, it is a run error naming pair, seed and corner."""
    assert insitu.WIDENINGS == 2
    plan = {(B, S): {"1": dict(r01_l0=0.0, r12_l1=B - RES / 2),
                     "7": dict(r01_l0=-(B - RES / 2), r12_l1=0.0)},
            (2 * B, S + 1): {"1": dict(r01_l0=0.0, r12_l1=0.040),
                             "7": dict(r01_l0=-(2 * B - RES / 2), r12_l1=0.0)},
            (4 * B, S + 2): {"7": dict(r01_l0=-0.083, r12_l1=0.0)}}
    b = StubBench(plan, Path("/nonexistent"))
    runs = b.trips("offset", "ss", 125, seeds=[1, 7], centre={}, bracket=B, steps=S)
    assert b.calls == [("offset", [1, 7], B, S), ("offset_wide1", [1, 7], 2 * B, S + 1),
                       ("offset_wide2", [7], 4 * B, S + 2)]
    assert dict(runs)["7"]["r01_l0"]["trip"] == pytest.approx(-0.083)
    assert dict(runs)["1"]["r12_l1"]["trip"] == pytest.approx(0.040)
    plan[(4 * B, S + 2)] = {"7": dict(r01_l0=-(4 * B - RES / 2), r12_l1=0.0)}
    with pytest.raises(insitu.InsituError, match=r"ss/125 seed 7: trip point of r01_l0 still "
                                                 r"at an end of a bracket of \+-128 mV"):
        StubBench(plan, Path("/nonexistent")).trips("offset", "ss", 125, seeds=[1, 7],
                                                    centre={}, bracket=B, steps=S)


def test_a_nominal_bench_with_nothing_clipped_runs_once(tmp_path):
    plan = {(B, S): {"nominal": dict(r01_l0=0.001, r23_l3=-0.003)}}
    b = StubBench(plan, tmp_path)
    runs = b.trips("trips", "tt", 27, bracket=B, steps=S)
    assert len(b.calls) == 1 and runs[0][0] == "nominal"


def test_the_clipped_flag_sits_at_the_last_step_of_either_end():
    """parse_trips: a trip point within one resolution step of either bracket end (about the
    centre) is clipped; one step further in is not."""
    info = [dict(name="r01_l0", side=1)]
    for centre, sign in ((0.0, 1), (0.0, -1), (0.005, 1), (0.005, -1)):
        g = 0.1
        for off, clipped in ((B - RES / 2, True), (B - 1.5 * RES, False)):
            trip = g + centre + sign * off
            log = f"AGQUAR_RUN 1\nAGQUAR_PAIR r01_l0 {g} {trip} 0.0\n"
            (_, p), = insitu.parse_trips(log, info, 1.2, centre=dict(r01_l0=centre),
                                         bracket=B, steps=S)
            assert p["r01_l0"]["clipped"] is clipped, (centre, sign, off)


# ---------------------------------------------------------------- every reduction, both orders
def two_pairs(gaps_a, gaps_b, offs_a=(0.0, 0.002), offs_b=(0.0, 0.002)):
    a = seeds_of(list(offs_a), list(gaps_a), name="r01_l0")
    b = seeds_of(list(offs_b), list(gaps_b), name="r12_l1")
    return [dict(x, **y) for x, y in zip(a, b)]


@pytest.mark.parametrize("order", [0, 1])
def test_the_gap_over_seeds_is_the_smallest_in_either_order(order):
    """A later seed with the smaller gap counts as much as the first."""
    gaps = [0.05, 0.09] if order == 0 else [0.09, 0.05]
    _, _, stats = insitu.margin(seeds_of([0.0, 0.002], gaps))
    assert stats["r01_l0"]["gap_min"] == pytest.approx(0.05)
    assert stats["r01_l0"]["edge_min"] == pytest.approx(min(g + o for g, o in
                                                            zip(gaps, [0.0, 0.002])))


@pytest.mark.parametrize("order", [0, 1])
def test_the_margin_is_the_smallest_pair_in_either_order(order):
    small, big = (0.05, 0.06), (0.10, 0.11)
    seeds = two_pairs(small, big) if order == 0 else two_pairs(big, small)
    m, worst, stats = insitu.margin(seeds)
    want = "r01_l0" if order == 0 else "r12_l1"
    assert worst == want and m == pytest.approx(stats[want]["margin"])
    assert m < min(st["margin"] for n, st in stats.items() if n != want)


@pytest.mark.parametrize("order", [0, 1])
def test_the_edge_over_seeds_is_the_smallest_in_either_order(order):
    offs = [0.001, 0.003] if order == 0 else [0.003, 0.001]
    _, _, stats = insitu.margin(seeds_of(offs, [0.05, 0.05]))
    assert stats["r01_l0"]["edge_min"] == pytest.approx(0.051)


@pytest.mark.parametrize("order", [0, 1])
def test_margin_with_is_the_smallest_pair_in_either_order(order):
    stats = {"a": dict(mean=0.0, sigma=0.001), "b": dict(mean=0.0, sigma=0.001)}
    ga, gb = (0.02, 0.2) if order == 0 else (0.2, 0.02)
    gaps = {"a": dict(gap=ga, side=1), "b": dict(gap=gb, side=1)}
    assert insitu.margin_with(gaps, stats) == pytest.approx(0.02 - 0.003)
    with pytest.raises(insitu.InsituError):
        insitu.margin_with({"a": gaps["a"]}, stats)


@pytest.mark.parametrize("order", [0, 1])
def test_decision_and_kick_figures_are_the_largest_in_either_order(order):
    ts, ks = ([1e-9, 2e-9], [0.002, 0.004]) if order == 0 else ([2e-9, 1e-9], [0.004, 0.002])
    res = dict(decision_time=dict(zip("ab", ts)),
               pairs={n: dict(kick=k) for n, k in zip("ab", ks)})
    assert insitu.decision_figure(res) == 2e-9 and insitu.kick_figure(res) == 0.004


def test_the_kick_of_a_pair_is_its_largest_sample_in_either_order():
    for samples in ("0.001 -0.006 0.003", "0.003 -0.006 0.001", "-0.006 0.001 0.003"):
        log = GOOD_LOG + f"AGQUAR_KICK r01_l0 {samples}\nAGQUAR_KICK r01_l1 0.0 0.0 0.0\n"
        (_, p), = insitu.parse_trips(log, PAIR_INFO, 1.2, bracket=0.032, steps=6)
        assert p["r01_l0"]["kick"] == pytest.approx(0.006)


@pytest.mark.parametrize("order", [0, 1])
def test_a_pairs_decision_time_is_its_slowest_turn_in_either_order(order):
    """A pair in the group's first read (no known previous decision: the operating point's) is
    timed in both runs of its phase when it turns in both; its figure is the slower, whichever
    run holds it, and a wrong latch in either run makes it infinite."""
    info = [dict(name="r01_l0", ref="r01", read=0, phase="a")]
    slow, fast = 0.9e-9, 0.3e-9
    dp, dm = (slow, fast) if order == 0 else (fast, slow)
    runs = {"a+": dict(t_r01_l0=1.2, dt_r01_l0=dp), "a-": dict(t_r01_l0=0.0, dt_r01_l0=dm),
            "b+": {}, "b-": {}}
    assert insitu.expected_turns(info, [0], runs, 1.2, 8e-9) == {"r01_l0": pytest.approx(slow)}
    bad = "a+" if order else "a-"
    wrong = dict(runs, **{bad: dict(runs[bad], t_r01_l0=1.2 - runs[bad]["t_r01_l0"])})
    assert math.isinf(insitu.expected_turns(info, [0], wrong, 1.2, 8e-9)["r01_l0"])


def test_each_bisection_phase_runs_to_the_end_of_its_last_pairs_read(tmp_path, monkeypatch):
    """A phase's transients stop at the end of the latest read among its pairs (a stop at an
    earlier one would leave that pair's read unsimulated)."""
    from agquar.array import slice as slice_mod
    from agquar.benches import ngspice
    from agquar.design import sizes as sizes_mod
    monkeypatch.setattr(ngspice, "model_lib", lambda: "kit.lib")
    ports = (Path(CASES) / "ports_only.spice").read_text().splitlines()[1]
    net = tmp_path / "spine.spice"
    net.write_text(ports + "\n" + "".join(
        f"X{k} a{k} ref_{r} b{k} vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n"
        for k, r in enumerate(("r01", "r12", "r23"))) + ".ends spine\n")
    sizes = sizes_mod.load()
    b = insitu.Bench(net, net, "spine", "array_load", sizes, [0, 1, 2, 3, 3, 2, 1, 0],
                     2, 4, 1.2, 5e-15, slice_mod.CONTROL, tmp_path / "run")
    deck = b.trip_deck("tt", 27)
    info = b.pair_info()
    for ph in insitu.PHASES:
        last = max(p["read"] for p in info if p["phase"] == ph)
        assert any(p["read"] < last for p in info if p["phase"] == ph)    # a max to take
        block = deck.split(f"* phase {ph}, bisection step 1")[1]
        stop = next(l for l in block.splitlines() if l.startswith("tran ")).split()[2]
        assert stop == f"{b.sch.end(last)}n", (ph, stop, b.sch.end(last))
