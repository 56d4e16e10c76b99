"""Each way the flow could mis-measure a figure, planted on purpose, fails the independent
cross-check (agquar/benches/xcheck/, tests/test_crosscheck.py).

A mutant changes one step of the flow's own measurement - a reduction (min for max), a sign, a
scale, the seeds counted, or the deck's trigger edge - and its figure is formed again the flow's
way: from the .meas results the flow stored (RUN/bench/*/result.json, RUN/mc/*/results.json,
RUN/model/compare.json), or, for a deck mutant, from a fresh run of the mutated read deck.  The
unmutated recomputation must give the flow's reported figure (so the mutants act on the path the
flow uses), and every mutant must disagree with the cross-check at the typical corner and at the
row's worst corner.
"""
import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from agquar.benches import column_model, insitu, read
from agquar.benches.xcheck import run as xcheck
from agquar.spec import conditions

TYPICAL = tuple(conditions.TYPICAL)
WORST = xcheck.worst_corners()


def corners(fig):
    """The typical corner and the figure's row's worst (the gap has no row: typical only)."""
    return sorted({TYPICAL, WORST.get(fig, TYPICAL)})


def key(c):
    return f"{c[0]}_{c[1]}"


# ---------------------------------------------------------------- the flow's figures, again
def bench_figure(f, c, fig):
    res = json.loads(f.path("bench", key(c), "result.json").read_text())
    got = f.figures_of(res["meas"])
    return {"access_ns": got["access"], "energy_pj": 1e12 * got["e_word"],
            "gap_min_v": got["gap_min"], "pattern": got["errors"]}[fig]


def mc_figure(f, c, fig):
    stored = json.loads(f.path("mc", key(c), "results.json").read_text())
    results = [f.figures_of(r["meas"]) for r in stored]
    if fig == "mc_errors":
        return read.errors_over_seeds(results)
    seeds = json.loads(f.path("mc", key(c), "insitu.json").read_text())["seeds"]
    return 1e3 * insitu.margin(seeds)[0]


def model_figure(f, c, fig):
    rows = json.loads(f.path("model", "compare.json").read_text())["rows"]
    row = next(r for r in rows if (r["corner"], r["temp"]) == c)
    return 100 * column_model.worst_error(row["rel_err"])


def cmp_figure(f, c, fig):
    res = json.loads(f.path("cmp", key(c), "result.json").read_text())
    if fig == "decision_ns":
        return 1e9 * insitu.decision_figure(res)
    return 1e3 * insitu.kick_figure(res)


FIGURE_OF = {"decision_ns": cmp_figure, "kick_mv": cmp_figure, "access_ns": bench_figure, "energy_pj": bench_figure, "gap_min_v": bench_figure,
             "pattern": bench_figure, "mc_errors": mc_figure, "margin_mv": mc_figure,
             "model_err_pct": model_figure}


# ---------------------------------------------------------------- the mutants
def plus_3_sigma(gap_min, side, mean, sigma):
    return gap_min + side * mean + 3 * sigma


# name -> (figure, patches {(module, attribute): value}, factor on the figure)
MUTANTS = {
    "access_min_over_reads": ("access_ns", {(read, "slowest"): min}, 1.0),
    "access_halved": ("access_ns", {}, 0.5),
    "energy_halved": ("energy_pj", {}, 0.5),
    "energy_from_lowest_read": ("energy_pj", {(read, "highest"): min}, 1.0),
    "gap_doubled": ("gap_min_v", {}, 2.0),
    "margin_plus_3_sigma": ("margin_mv", {(insitu, "pair_margin"): plus_3_sigma}, 1.0),
    "margin_max_not_min": ("margin_mv", {(insitu, "smallest"): max}, 1.0),
    "decision_min_not_max": ("decision_ns", {(read, "slowest"): min}, 1.0),
    "kick_min_not_max": ("kick_mv", {(read, "highest"): min}, 1.0),
    "model_min_not_max": ("model_err_pct",
                          {(column_model, "worst_error"): lambda e: min(e.values())}, 1.0),
}
CASES = [(m, c) for m, (fig, _, _) in MUTANTS.items() for c in corners(fig)]


@pytest.mark.parametrize("fig", sorted(FIGURE_OF))
def test_the_recomputation_is_the_flows_own_figure(flow, crosscheck, fig):
    f, _ = flow
    fl, _ = crosscheck
    for c in corners(fig):
        assert FIGURE_OF[fig](f, c, fig) == pytest.approx(fl[fig][c], rel=1e-9, abs=1e-12), c


@pytest.mark.parametrize("mutant, corner", CASES, ids=[f"{m}-{key(c)}" for m, c in CASES])
def test_each_mutant_fails_the_cross_check(flow, crosscheck, monkeypatch, mutant, corner):
    f, _ = flow
    _, got = crosscheck
    fig, patches, factor = MUTANTS[mutant]
    for (module, attr), value in patches.items():
        monkeypatch.setattr(module, attr, value)
    mutated = factor * FIGURE_OF[fig](f, corner, fig)
    assert not xcheck.agree_figure(fig, mutated, got[corner][fig]), \
        (mutant, corner, "mutated flow", mutated, "xcheck", got[corner][fig])


# ---------------------------------------------------------------- deck mutants: the trigger edge
DECK_MUTANTS = {"access_from_sae": dict(line="sae", edge="rise"),       # sense enable, not wl
                "access_from_wl_fall": dict(line="wl", edge="fall")}     # the swapped edge


@pytest.fixture(scope="module")
def deck_mutants(flow, tmp_path_factory):
    """The read bench at the typical corner with each mutated trigger: decks rendered one at a
    time (the trigger is a module setting), run side by side, on the C-only netlist (a fifth of
    the R+C run; a mutated trigger moves the access time by the word-line pulse or the
    word-line-to-sae wait, 2-3 ns of about 4, far more than the wire R does)."""
    f, _ = flow
    jobs = {}
    for name, trigger in DECK_MUTANTS.items():
        rd = tmp_path_factory.mktemp(name)
        saved = read.ACCESS_TRIGGER
        read.ACCESS_TRIGGER = trigger
        try:
            jobs[name] = (f.read_deck(f.pex_netlist(kind="c"), rd, *TYPICAL), rd)
        finally:
            read.ACCESS_TRIGGER = saved
    with ThreadPoolExecutor(len(jobs)) as ex:
        done = ex.map(lambda j: f.run_read(*j)[0], jobs.values())
        return {name: (res, jobs[name][0]) for name, res in zip(jobs, done)}


@pytest.mark.parametrize("mutant", sorted(DECK_MUTANTS))
def test_a_mutated_trigger_fails_the_cross_check(deck_mutants, crosscheck, mutant):
    _, got = crosscheck
    res, deck = deck_mutants[mutant]
    trig = f"trig v({DECK_MUTANTS[mutant]['line']}"
    acc = [l for l in deck.splitlines() if l.startswith(".meas tran acc_")]
    assert acc and all(trig in l and f" {DECK_MUTANTS[mutant]['edge']}=1 " in l.split("targ")[0]
                       for l in acc), "the mutant did not reach the deck"
    assert not xcheck.agree_figure("access_ns", res["access"], got[TYPICAL]["access_ns"]), \
        (mutant, res["access"], got[TYPICAL]["access_ns"])


# ---------------------------------------------------------------- Monte Carlo errors: all seeds
@pytest.fixture(scope="module")
def faulty_mc(flow, tmp_path_factory):
    """Monte Carlo reads of the level-2-as-level-1 slice (every seed reads one word wrong), by
    the flow and by the cross-check's deck, on a few seeds at the typical corner."""
    f, _ = flow
    run = f.path("faults", "level2_as_level1")
    seeds = f.seeds[:3]
    rd = tmp_path_factory.mktemp("faulty_mc")
    levels, bits = xcheck.expected()

    def flow_side():
        return f.read_bench(f.pex_netlist(run, kind="c"), rd / "flow", *TYPICAL, seeds)

    def xcheck_side():
        runs = xcheck.mc_job(run, *TYPICAL, seeds, rd / "xcheck")["runs"]
        return sum(xcheck.pattern_errors(m, bits) for m in runs)
    with ThreadPoolExecutor(2) as ex:
        a, b = ex.submit(flow_side), ex.submit(xcheck_side)
        return a.result(), b.result()


def test_errors_counted_over_every_seed_agree_and_first_seed_only_does_not(faulty_mc,
                                                                          monkeypatch):
    results, xc = faulty_mc
    assert len(results) >= 3 and all(r["errors"] >= 1 for r in results), results
    assert xcheck.agree_figure("mc_errors", read.errors_over_seeds(results), xc)
    monkeypatch.setattr(read, "errors_over_seeds", lambda rs: rs[0]["errors"])
    assert not xcheck.agree_figure("mc_errors", read.errors_over_seeds(results), xc)
