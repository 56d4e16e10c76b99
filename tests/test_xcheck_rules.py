"""The cross-check's own arithmetic and its refusals, without a simulation
(agquar/benches/xcheck/run.py; the runs themselves are tests/test_crosscheck.py's).

Each reduction of the cross-check (the slowest access, the costliest read, the smallest gap, the
errors over every seed, the margin over seeds and pairs, a ladder's trip point, the kickback,
the decision time, the model's worst error, the trip points' deviation) is given unequal inputs
in both orders and must return the one its rule names, so that a min put for a max (or the
first item for all of them) fails here.  Each gate of the cross-check is given a missing, empty,
cut or garbled input and must raise XcheckError or disagree, never agree or count 0.
"""
import json
import math

import pytest

from agquar.benches.xcheck import run as xcheck
from agquar.spec import conditions

XE = xcheck.XcheckError
LEVELS, BITS = xcheck.expected()
VDD = conditions.VDD
NAN, INF = float("nan"), float("inf")


# ---------------------------------------------------------------- a synthetic read
def read_meas(access=None, energy=None, gaps=None):
    """Measures of one read deck run that read the image right: word line i at its time,
    each toggling bit `access[j]` ns after it (j over xcheck._toggles), read i drawing
    `energy[i]` pJ from vdd, and the gap of (read, ref) `gaps[(i, ref)]` V on its right side."""
    m, t = {}, xcheck.timing()
    toggles = xcheck._toggles(BITS)
    access = access or [1.0] * len(toggles)
    for i in range(xcheck.READS):
        m[f"tw_{i}"] = (t["settle"] + i * t["period"] + t["precharge"]) * 1e-9
        m[f"q1e_{i}"] = VDD * BITS[i][0]
        m[f"q0e_{i}"] = VDD * BITS[i][1]
        m[f"dl_{i}"] = 0.5
        for r in xcheck.REFS:
            m[f"{r}_{i}"] = 0.5
        for r, s in xcheck.neighbours(LEVELS[i]):
            g = (gaps or {}).get((i, r), 0.1)
            m[f"{r}_{i}"] = 0.5 - s * g           # s * (dl - ref) = g
    for (i, b, q, want), d in zip(toggles, access):
        m[f"{q}{'r' if want else 'f'}_{i}"] = m[f"tw_{i}"] + d * 1e-9
    for i in range(xcheck.READS + 1):
        m[f"ev_{i}"] = 1e-12 * ((energy or [1.0] * xcheck.READS)[i] if i < xcheck.READS else 0.5)
        m[f"ec_{i}"] = 0.0
        m[f"ed_{i}"] = 0.0
    return m


def both_orders(values):
    return [list(values), list(values)[::-1]]


# ---------------------------------------------------------------- reductions, both orders
@pytest.mark.parametrize("access", both_orders([1.0 + 0.1 * j for j in
                                                 range(len(xcheck._toggles(BITS)))]))
def test_access_is_the_slowest_toggle(access):
    assert xcheck.access_ns(read_meas(access=access), BITS) == pytest.approx(max(access))


@pytest.mark.parametrize("energy", both_orders([1.0, 3.0, 2.0, 1.5, 1.2, 2.5, 1.1, 1.4]))
def test_energy_is_the_costliest_read(energy):
    cols = xcheck.energy_pj(read_meas(energy=[1.0] * 8))          # each read 1 pJ
    got = xcheck.energy_pj(read_meas(energy=energy))
    # the costliest read is read max(energy): N (E - ref) + ref, N columns per word
    n = (cols - 0.5) / 0.5
    assert got == pytest.approx(n * (max(energy) - 0.5) + 0.5)


def _gap_cases():
    keys = [(i, r) for i, lv in enumerate(LEVELS) for r, _ in xcheck.neighbours(lv)]
    return [dict(zip(keys, v)) for v in both_orders([0.05 + 0.01 * k for k in range(len(keys))])]


@pytest.mark.parametrize("gaps", _gap_cases())
def test_gap_is_the_smallest(gaps):
    got = xcheck.read_figures(read_meas(gaps=gaps))
    assert got["gap_min_v"] == pytest.approx(min(gaps.values()))
    assert got["pattern"] == 0 and got["access_late"] == []


@pytest.mark.parametrize("order", [1, -1])
def test_monte_carlo_errors_count_every_seed(order):
    good, bad = read_meas(), read_meas()
    bad["q0e_3"] = VDD - bad["q0e_3"]                   # one word read wrong
    runs = [good, bad, bad][::order]
    assert xcheck.mc_errors_of(runs, BITS) == 2


def seeds_of(pairs, n=3):
    """In-situ seed data: pairs {name: (gaps over seeds, offsets over seeds, side)}."""
    return [{p: dict(gap=g[k], offset=o[k], side=s, clipped=False)
             for p, (g, o, s) in pairs.items()} for k in range(n)]


def margin_by_hand(pairs):
    out = []
    for g, o, s in pairs.values():
        mean = sum(o) / len(o)
        sd = math.sqrt(sum((x - mean) ** 2 for x in o) / (len(o) - 1))
        out.append(min(g) + s * mean - 3 * sd)
    return 1e3 * min(out)


@pytest.mark.parametrize("seed_order", [1, -1])
@pytest.mark.parametrize("pair_order", [1, -1])
def test_margin_is_the_smallest_pair_of_its_smallest_gap(seed_order, pair_order):
    pairs = {"r01_l0": ([0.080, 0.060, 0.070], [-0.010, -0.004, -0.007], 1),
             "r12_l2": ([0.050, 0.090, 0.070], [0.002, 0.001, 0.003], -1),
             "r23_l3": ([0.120, 0.110, 0.100], [0.000, 0.010, -0.010], 1)}
    items = list(pairs.items())[::pair_order]
    data = {p: (g[::seed_order], o[::seed_order], s) for p, (g, o, s) in items}
    got = xcheck.insitu_margin(seeds_of(data))
    assert got == pytest.approx(margin_by_hand(pairs))


@pytest.mark.parametrize("steps", both_orders([(-0.006, False), (-0.003, False), (0.0, False),
                                              (0.003, True), (0.006, True), (0.009, True)]))
def test_trip_point_is_between_the_largest_zero_and_the_smallest_one(steps):
    assert xcheck.trip_of(steps) == pytest.approx(0.0015)


@pytest.mark.parametrize("order", [1, -1])
def test_kick_is_the_greatest_change(order):
    kw = {("a", 0): 0.100, ("a", 1): 0.104, ("b", 0): 0.200, ("b", 1): 0.190}
    kn = {("a", 0): 0.100, ("a", 1): 0.100, ("b", 0): 0.201, ("b", 1): 0.2}
    kw = dict(list(kw.items())[::order])
    assert xcheck.kick_of(kw, kn) == pytest.approx(10.0)


# decision time: two pairs of phase 1 and one of phase 2 (names only matter)
PAIRS = [("a", "r01", 1, 1, 1), ("b", "r12", 2, 2, 1), ("c", "r01", 3, 1, 1)]
PHASE = {"a": 1, "b": 1, "c": 2}


def timing_runs(delays, never=(), wrong=(), no_cross=(), early=()):
    """The timing deck's four runs: each pair turns at + (t from 0 to 1) after `delays[p]` ns."""
    runs = []
    for g in (1, 2, 3, 4):
        m = {"_seed": g}
        plus = g in (1, 3)
        for p, *_ in PAIRS:
            mine = (PHASE[p] == 1) == (g in (1, 2))
            end = (plus != (p in wrong)) if p not in never else False
            m[f"ts_{p}"] = 20e-9
            m[f"tp_{p}"] = 0.0
            m[f"te_{p}"] = VDD * end if mine else 0.0
            if mine and end and p not in no_cross:
                m[f"tc_{p}"] = 20e-9 + (-0.1e-9 if p in early else delays[p] * 1e-9)
            elif not (mine and end):
                m[f"tc_{p}"] = 29e-9                # the next read's crossing: not a turn
        runs.append(m)
    return runs


@pytest.mark.parametrize("delays", [{"a": 1.2, "b": 1.5, "c": 1.3}, {"a": 1.5, "b": 1.2, "c": 1.3},
                                    {"a": 1.2, "b": 1.3, "c": 1.5}])
def test_decision_is_the_slowest_turn(delays):
    for pairs in (PAIRS, PAIRS[::-1]):
        got, turns = xcheck.decision_of(timing_runs(delays), pairs, PHASE, 8.0, VDD)
        assert got == pytest.approx(max(delays.values()))
        assert sorted(p for _, p, _ in turns) == ["a", "b", "c"]


@pytest.mark.parametrize("order", [1, -1])
def test_model_error_is_the_greatest(order):
    spice = dict(levels=[1.2, 0.85, 0.55, 0.27], refs={"r01": 1.05, "r12": 0.70, "r23": 0.39})
    errs = [0.01, 0.02, 0.04, 0.03, 0.005, 0.06, 0.002][::order]
    keys = ["l0", "l1", "l2", "l3", "r01", "r12", "r23"]
    e = dict(zip(keys, errs))
    model = dict(levels=[spice["levels"][k] * (1 + e[f"l{k}"]) for k in range(4)],
                 refs={r: spice["refs"][r] * (1 - e[r]) for r in xcheck.REFS})
    err, worst = xcheck.model_error(model, spice)
    assert worst == pytest.approx(100 * max(errs))
    assert err == pytest.approx(e)


def cmp_result(tmp_path, pairs, corner=("tt", 27)):
    f = tmp_path / "cmp" / f"{corner[0]}_{corner[1]}" / "result.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps({"pairs": pairs}))
    return f


@pytest.mark.parametrize("order", [1, -1])
def test_trip_deviation_is_the_greatest(tmp_path, order):
    flow = {"a": {"trip": 0.050, "offset": -0.01}, "b": {"trip": -0.100, "offset": 0.0},
            "c": {"trip": 0.020, "offset": 0.002}}
    cmp_result(tmp_path, dict(list(flow.items())[::order]))
    trips = dict(list({"a": 0.051, "b": -0.1025, "c": 0.0195}.items())[::order])
    assert xcheck.trip_deviation(tmp_path, ("tt", 27), trips) == pytest.approx(2.5)


# ---------------------------------------------------------------- agreement and verdict
def test_an_undecided_figure_never_agrees():
    for a, b in ((INF, INF), (NAN, NAN), (1.0, NAN), (NAN, 1.0), (-INF, -INF), (None, None),
                 ("3.9", None), (1.0, INF)):
        assert not xcheck.agree(a, b, None, 0.1), (a, b)
        assert not xcheck.agree(a, b, 20, 0.1), (a, b)
    assert not xcheck.agree(NAN, NAN, 0, 0.1, count=True)
    assert not xcheck.agree(INF, INF, 0, 0.1, count=True)
    assert not xcheck.agree(1.5, 1.5, 0, 0.1, count=True)         # a count is whole
    assert xcheck.agree(2, 2.0, 0, 0.1, count=True)


def test_verdict():
    ok = dict(agree=True, error=None)
    assert xcheck.verdict([ok, ok]) == 0
    assert xcheck.verdict([ok, dict(agree=False, error=None)]) == 1
    assert xcheck.verdict([ok, dict(agree=False, error="no data")]) == 2
    assert xcheck.verdict([]) == 2                                   # nothing compared


def test_main_turns_a_run_error_into_2_and_nothing_compared_into_2(tmp_path, monkeypatch):
    def fail(*a, **k):
        raise XE("x.log: no @@ done")
    monkeypatch.setattr(xcheck, "figures", fail)
    assert xcheck.main(["--run", str(tmp_path), "--corner", "tt/27"]) == 2
    monkeypatch.setattr(xcheck, "figures", lambda *a, **k: {("tt", 27): dict(seconds={})})
    assert xcheck.main(["--run", str(tmp_path), "--corner", "tt/27"]) == 2


def test_a_missing_or_garbled_flow_figure_disagrees(tmp_path):
    """A missing figures file leaves the flow's figure None (the row disagrees); NaN disagrees;
    an unreadable file raises."""
    got = {("tt", 27): {"access_ns": 4.0, "seconds": {}}}
    rows = xcheck.compare(tmp_path, got)
    assert [(r["flow"], r["agree"]) for r in rows] == [(None, False)]
    (tmp_path / "figures").mkdir()
    f = tmp_path / "figures" / "bench.json"
    f.write_text(json.dumps({"figures": [{"row": "access_time", "corner": "tt/27",
                                          "value": NAN}]}))
    assert not xcheck.compare(tmp_path, got)[0]["agree"]
    f.write_text(json.dumps({"figures": [{"row": "access_time", "corner": "tt/27",
                                          "value": 4.0}]}))
    assert xcheck.compare(tmp_path, got)[0]["agree"]
    f.write_text('{"figures": [{"row": "access_time", "corner": "tt/27", "val')
    with pytest.raises(XE, match="bench.json"):
        xcheck.compare(tmp_path, got)


def test_a_margin_that_could_not_be_formed_is_reported_as_an_error(tmp_path):
    got = {("tt", 27): {"margin_mv": None, "errors": {"margin_mv": "clipped"}, "seconds": {}}}
    rows = xcheck.compare(tmp_path, got)
    assert rows[0]["error"] == "clipped" and not rows[0]["agree"]
    assert xcheck.verdict(rows) == 2
    assert "clipped" in xcheck.compare_md(rows)


# ---------------------------------------------------------------- logs: missing, cut, garbled
GOOD_LOG = "\n".join(["Circuit: x", "tw_0 = 1.0e-08", "dl_0 = 5.0e-01 from= 1e-9 to= 2e-9",
                      "Error: measure  q1r_7  when(WHEN) : out of interval", "@@ done", ""])
DECK = ".meas tran tw_0 when v(wl0)=0.6 rise=1\n.meas tran dl_0 find v(dl) at=1n\n" \
       ".meas tran q1r_7 when v(q1)=0.6 rise=1\n"


def test_the_good_log_passes():
    xcheck.check_log(GOOD_LOG, 0, "good")
    assert xcheck.measures(GOOD_LOG, DECK, "good", n_runs=1) == [
        {"tw_0": 1e-8, "dl_0": 0.5, "_seed": None}]


@pytest.mark.parametrize("log, code", [
    ("", 0),                                                        # empty
    (GOOD_LOG[: GOOD_LOG.index("@@ done")], 0),                     # cut before its end
    (GOOD_LOG, 1),                                                  # exit status
    (GOOD_LOG.replace("q1r_7", "dl_0"), 0),                         # a needed measure failed
    (GOOD_LOG + "simulation interrupted\n", 0),                     # the point cap stopped it
    (GOOD_LOG + "Error on line 3\n", 0),
    (GOOD_LOG.replace("@@ done", "@@ done later"), 0)])
def test_a_bad_log_is_a_run_error(log, code):
    with pytest.raises(XE):
        xcheck.check_log(log, code, "bad")


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("tw_0 = 1.0e-08", "tw_0 = nan"),
    GOOD_LOG.replace("tw_0 = 1.0e-08", "tw_0 = 1.0e-08x"),
    GOOD_LOG.replace("tw_0 = 1.0e-08", "tw_0 = failed"),
    GOOD_LOG.replace("tw_0 = 1.0e-08", "tw_0 = inf"),
    GOOD_LOG.replace("dl_0 = 5.0e-01", "tw_0 = 5.0e-01"),             # twice in one run
    GOOD_LOG.replace("tw_0 = 1.0e-08\n", ""),                          # a measure missing
    GOOD_LOG.replace("Circuit: x", "@@ seed 1").replace("@@ done", "@@ seed 2\n@@ done")])
def test_a_garbled_measure_is_a_run_error(log):
    with pytest.raises(XE):
        xcheck.measures(log, DECK, "garbled", n_runs=1)


def test_a_may_fail_crossing_may_be_absent_or_failed():
    log = GOOD_LOG.replace("Circuit: x", "q1r_7 = failed")
    assert xcheck.measures(log, DECK, "ok", n_runs=1)[0] == {"tw_0": 1e-8, "dl_0": 0.5,
                                                             "_seed": None}


def test_an_empty_seed_run_counts_as_a_run():
    """A seed marker with no results after it stays a (short) run, so the count catches it."""
    log = "@@ seed 1\ntw_0 = 1e-8\ndl_0 = 0.5\n@@ seed 2\n@@ done\n"
    runs = xcheck.parse_meas(log)
    assert [r["_seed"] for r in runs] == [1, 2]
    with pytest.raises(XE, match="missing"):
        xcheck.measures(log, DECK, "seeds")


def ladder_log(pairs=("a",), steps=(-0.003, 0.0, 0.003), ones_from=0.0, ksteps=2):
    out = ["@@ seed 0"]
    for p in pairs:
        out.append(f"@@gap {p} 0.60 0.55")
        for g, s in enumerate(steps, 1):
            out.append(f"@@step {p} {g} {s} {VDD if s >= ones_from else 0.0}")
        for k in range(ksteps):
            out += [f"@@kw {p} {k} 0.60 0.55", f"@@kn {p} {k} 0.60 0.551"]
    return "\n".join(out + ["@@ done", ""])


def test_the_ladder_log_parses():
    r = xcheck.ladder_result(ladder_log(), ["a"], 3, 2, VDD, "ok")
    assert r["trips"]["a"] == pytest.approx(-0.0015) and r["gaps"]["a"] == pytest.approx(0.05)


@pytest.mark.parametrize("garble", [
    lambda t: t.replace("@@step a 1 -0.003 0.0", "@@step a 1 -0.003 nan"),
    lambda t: t.replace("@@step a 1 -0.003 0.0", "@@step a 1 -0.003"),
    lambda t: t.replace("@@step a 1 -0.003 0.0\n", ""),
    lambda t: t.replace("@@gap a 0.60 0.55\n", ""),
    lambda t: t.replace("@@kn a 1 0.60 0.551\n", ""),
    lambda t: t.replace("@@gap a 0.60 0.55", "@@gap a $&xl_a 0.55"),
    lambda t: t.replace("@@ seed 0", "@@weird 1 2"),
    lambda t: t.replace(f"@@step a 2 0.0 {VDD}", "@@step a 2 0.0 0.0")
               .replace(f"@@step a 3 0.003 {VDD}", "@@step a 3 0.003 0.0"),        # never turns
    lambda t: t.replace(f"@@step a 3 0.003 {VDD}", "@@step a 3 0.003 0.0")])      # turns twice
def test_a_garbled_ladder_is_a_run_error(garble):
    text = ladder_log()
    bad = garble(text)
    assert bad != text
    with pytest.raises(XE):
        xcheck.ladder_result(bad, ["a"], 3, 2, VDD, "garbled")


def test_kickback_samples_must_match():
    with pytest.raises(XE):
        xcheck.kick_of({}, {})
    with pytest.raises(XE):
        xcheck.kick_of({("a", 0): 0.1}, {("a", 1): 0.1})


@pytest.mark.parametrize("fault", ["never", "wrong", "no_cross", "early", "group_missing"])
def test_a_pair_that_never_turns_or_turns_wrongly_is_a_run_error(fault):
    """The decision time's input: every pair must end at t = 1 at + the overdrive and at 0 at -,
    turning once; one pair that never turns (or turns the wrong way, or whose turn has no
    crossing, or crosses before sense enable) while the others turn is an error, not skipped."""
    d = {"a": 1.2, "b": 1.5, "c": 1.3}
    runs = {"never": lambda: timing_runs(d, never=("b",)),
            "wrong": lambda: timing_runs(d, wrong=("c",)),
            "no_cross": lambda: timing_runs(d, no_cross=("a",)),
            "early": lambda: timing_runs(d, early=("b",)),
            "group_missing": lambda: timing_runs(d)[:3]}[fault]()
    with pytest.raises(XE):
        xcheck.decision_of(runs, PAIRS, PHASE, 8.0, VDD)


def test_a_late_turn_is_inf_and_disagrees():
    runs = timing_runs({"a": 1.2, "b": 9.0, "c": 1.3})
    got, _ = xcheck.decision_of(runs, PAIRS, PHASE, 8.0, VDD)
    assert got == INF and not xcheck.agree_figure("decision_ns", INF, INF)


# ---------------------------------------------------------------- the margin's data
GOOD_PAIRS = {"r01_l0": ([0.08, 0.07], [-0.01, -0.005], 1), "r12_l1": ([0.12, 0.13], [0.0, 0.002], -1)}


@pytest.mark.parametrize("garble", ["one_seed", "nan_offset", "nan_gap", "clipped", "pair_missing",
                                    "side_flips", "side_zero", "no_pairs", "gap_missing"])
def test_garbled_in_situ_data_is_a_run_error(garble):
    seeds = seeds_of(GOOD_PAIRS, 2)
    xcheck.insitu_margin(seeds)                                      # as it stands
    if garble == "one_seed":
        seeds = seeds[:1]
    elif garble == "nan_offset":
        seeds[1]["r12_l1"]["offset"] = NAN
    elif garble == "nan_gap":
        seeds[0]["r01_l0"]["gap"] = "nan"
    elif garble == "clipped":
        seeds[1]["r01_l0"]["clipped"] = True
    elif garble == "pair_missing":
        del seeds[1]["r12_l1"]
    elif garble == "side_flips":
        seeds[1]["r01_l0"]["side"] = -1
    elif garble == "side_zero":
        for s in seeds:
            s["r01_l0"]["side"] = 0
    elif garble == "no_pairs":
        seeds = [{}, {}]
    elif garble == "gap_missing":
        del seeds[0]["r01_l0"]["gap"]
    with pytest.raises(XE):
        xcheck.insitu_margin(seeds)


def test_the_margins_file_missing_or_garbled_is_a_run_error(tmp_path):
    with pytest.raises(XE, match="insitu.json"):
        xcheck.margin_of_run(tmp_path, ("tt", 27))
    f = tmp_path / "mc" / "tt_27" / "insitu.json"
    f.parent.mkdir(parents=True)
    f.write_text('{"seeds": [')
    with pytest.raises(XE, match="insitu.json"):
        xcheck.margin_of_run(tmp_path, ("tt", 27))
    f.write_text(json.dumps({"seeds": seeds_of(GOOD_PAIRS, 2)}))
    assert xcheck.margin_of_run(tmp_path, ("tt", 27)) == pytest.approx(margin_by_hand(GOOD_PAIRS))


def test_the_ladders_centre_and_the_trip_points_need_the_cmp_stage(tmp_path):
    with pytest.raises(XE, match="cmp stage"):
        xcheck.ladder_centre(tmp_path, ("tt", 27), ["a"])
    with pytest.raises(XE, match="cmp stage"):
        xcheck.trip_deviation(tmp_path, ("tt", 27), {"a": 0.0})
    cmp_result(tmp_path, {"a": {"trip": 0.05, "offset": -0.01}})
    assert xcheck.ladder_centre(tmp_path, ("tt", 27), ["a"]) == {"a": -0.01}
    with pytest.raises(XE, match="no offset"):
        xcheck.ladder_centre(tmp_path, ("tt", 27), ["a", "b"])
    with pytest.raises(XE, match="differ"):
        xcheck.trip_deviation(tmp_path, ("tt", 27), {"a": 0.05, "b": 0.0})
    cmp_result(tmp_path, {"a": {"trip": NAN, "offset": NAN}})
    with pytest.raises(XE):
        xcheck.ladder_centre(tmp_path, ("tt", 27), ["a"])
    with pytest.raises(XE):
        xcheck.trip_deviation(tmp_path, ("tt", 27), {"a": 0.05})
    (tmp_path / "cmp" / "tt_27" / "result.json").write_text("")
    with pytest.raises(XE, match="unreadable"):
        xcheck.ladder_centre(tmp_path, ("tt", 27), ["a"])


@pytest.mark.parametrize("garble", ["zero", "nan_model", "nan_spice"])
def test_a_garbled_column_operating_point_is_a_run_error(garble):
    spice = dict(levels=[1.2, 0.85, 0.55, 0.27], refs={"r01": 1.05, "r12": 0.70, "r23": 0.39})
    model = dict(levels=list(spice["levels"]), refs=dict(spice["refs"]))
    if garble == "zero":
        spice["levels"][3] = 0.0
    elif garble == "nan_model":
        model["refs"]["r12"] = NAN
    else:
        spice["levels"][1] = NAN
    with pytest.raises(XE):
        xcheck.model_error(model, spice)


def test_missing_netlists_and_decks_are_a_run_error(tmp_path, monkeypatch):
    with pytest.raises(XE, match="pex"):
        xcheck.pex_files(tmp_path)
    with pytest.raises(XE, match="nothing.spice"):
        xcheck.subckt_ports(tmp_path / "nothing.spice", "spine")
    (tmp_path / "other.spice").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(XE, match="no .subckt spine"):
        xcheck.subckt_ports(tmp_path / "other.spice", "spine")
    with pytest.raises(XE, match="no_such_deck.cir"):
        xcheck.fill("no_such_deck.cir", {})
    with pytest.raises(XE, match="unfilled"):
        xcheck.fill("read_xcheck.cir", {})
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(XE, match="PDK_ROOT"):
        xcheck.kit_lib()


# ---------------------------------------------------------------- the cross-check's own RC corner
PEX = """* a parasitic netlist
.subckt spine a b
C0 a vss 5.25631f
C1 b vss 2e-15
R0 a a.n1 585
R1 a.n1 b 12.5
X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
"""


def test_the_rc_corner_scales_every_r_and_c_by_the_specs_factors(tmp_path):
    src = tmp_path / "x_pex.spice"
    src.write_text(PEX)
    for process in conditions.PROCESSES:
        f = conditions.RC_SCALE[conditions.RC_CORNERS[process]]
        text = xcheck.rc_corner(src, tmp_path / process, process).read_text()
        lines = {l.split()[0]: l.split() for l in text.splitlines() if l and l[0] in "CRX"}
        assert float(lines["C0"][3][:-1]) == pytest.approx(5.25631 * f["c"], rel=1e-6)
        assert lines["C0"][3].endswith("f")
        assert float(lines["C1"][3]) == pytest.approx(2e-15 * f["c"], rel=1e-6)
        assert float(lines["R0"][3]) == pytest.approx(585 * f["r"], rel=1e-6)
        assert float(lines["R1"][3]) == pytest.approx(12.5 * f["r"], rel=1e-6)
        assert lines["X1"] == "X1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15".split()
    assert {conditions.RC_SCALE[conditions.RC_CORNERS[p]]["c"] for p in conditions.PROCESSES} \
        != {1.0}, "no process scales its C: the test would not see a missing scale"


@pytest.mark.parametrize("bad", ["R2 a b 100 tc1=0.1", "C2 a b", "C2 a b {cpar}",
                                 "C2 a b 5fF", "R2 a b 1e3x", "C2 a b 5f\n+ m=2"])
def test_an_rc_line_of_another_form_is_a_run_error(tmp_path, bad):
    src = tmp_path / "x_pex.spice"
    src.write_text(PEX.replace(".ends", bad + "\n.ends"))
    with pytest.raises(XE, match="x_pex.spice:"):
        xcheck.rc_corner(src, tmp_path / "out", conditions.PROCESSES[0])


def test_an_rc_corner_needs_c_lines_and_a_known_process(tmp_path):
    src = tmp_path / "x_pex.spice"
    src.write_text(".subckt spine a b\n.ends\n")
    with pytest.raises(XE, match="no C lines"):
        xcheck.rc_corner(src, tmp_path / "out", conditions.PROCESSES[0])
    src.write_text(PEX)
    with pytest.raises(XE, match="process"):
        xcheck.rc_corner(src, tmp_path / "out", "xx")


def test_the_cross_check_imports_none_of_the_flows_bench_code():
    """run.py names what it shares (its docstring); of the flow's benches it imports the column
    model alone (its error is the figure), not rc, read, insitu or the templates."""
    import ast
    tree = ast.parse(open(xcheck.__file__).read())
    names = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            names |= {(node.level, node.module or "", a.name) for a in node.names}
    benches = {a for lvl, mod, a in names if lvl == 2 and mod == ""}
    assert benches == {"column_model"}, benches
    doc = xcheck.__doc__
    for shared in ("column_model.predict", "insitu.json", "result.json", "rc_corner"):
        assert shared in doc, shared
