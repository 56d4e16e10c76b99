"""Every figure the flow reports against its cross-check deck, written apart from the flow
(agquar/benches/xcheck/: read_xcheck.cir, mc_xcheck.cir, insitu_xcheck.cir,
insitu_timing_xcheck.cir, column_dc_xcheck.cir and run.py), at the typical corner and at each
row's worst corner of the committed long-form report; that the agreement rule bites; and that
the cross-check's own logs, cut or garbled, are refused.

The decks use no template and no analysis code of the flow's: their own stimulus, their own
.meas, their own scaling of the extracted netlist to its interconnect corner, their own cut of
the comparator gates and their own trip-point method (a ladder of shifts in one transient, not a
bisection).  What they share with the flow, and why, is run.py's docstring: the flow run's
netlists, the spec and sizes, the column model (whose error is the figure), the comparators'
nominal offsets (where the ladder is placed) and, for the margin, the per-seed in-situ data the
flow measured, reduced again by the cross-check's own code; the trip points themselves are held
against the ladder's at nominal (trip_dev_mv).  They run on the netlists of the flow run the
other end-to-end tests use (the session fixtures `flow` and `crosscheck` of tests/conftest.py:
build/ci), in one pool of at most as many ngspice runs as this process has cores.

Agreement (agquar.benches.xcheck.run.agree): counts (pattern errors, Monte Carlo read errors)
equal; any other figure within TOL * max(|flow|, |xcheck|), TOL the spec's crosscheck tolerance;
the margin, which crosses zero, within TOL * max(|flow|, |xcheck|, its row's limit); a figure
missing, NaN or infinite on either side never agrees.  The cross-check's arithmetic without a
simulation is tests/test_xcheck_rules.py.
"""
import re

import pytest

from agquar.benches.xcheck import run as xcheck
from agquar.spec import check, conditions

SPEC = check.load_spec()
TOL = conditions.TOLERANCES["crosscheck"]
PLAN = xcheck.plan()                               # {corner: [figures]}
CASES = [(fig, c) for c, figs in PLAN.items() for fig in figs]
SCALED = ("access_ns", "energy_pj", "gap_min_v", "margin_mv", "decision_ns", "kick_mv")
COUNTS = ("pattern", "mc_errors")


def cid(c):
    return f"{c[0]}_{c[1]}"


def limit(fig):
    """The agreement floor of a figure (None but for the margin)."""
    return xcheck.floor_of(fig, SPEC)


def test_plan_is_the_typical_corner_and_each_rows_worst():
    """Each figure at the typical corner and at its row's worst corner in reports/long.md; a row
    that ties at every corner there (worst '-') at every corner a read deck runs."""
    worst = xcheck.worst_corners()
    tied = {k for k, v in xcheck.FIGURES.items() if v[0]} - set(worst)
    text = xcheck.LONG_REPORT.read_text()
    for k in tied:
        row = xcheck.FIGURES[k][0]
        if not re.search(rf"^\| {row} \|", text, re.M):
            # a row the last long run did not measure: typical only, and on the list until
            # the long form has measured it
            assert row in check.load_not_yet_met(), (k, row)
            continue
        assert re.search(rf"^\| {row} \|.*\| - \|$", text, re.M), k
        assert k in xcheck.READ_FIGURES, k
        assert all(k in figs for figs in PLAN.values() if set(figs) & set(xcheck.READ_FIGURES))
    assert set(PLAN[tuple(conditions.TYPICAL)]) == set(xcheck.FIGURES)
    for fig, c in worst.items():
        assert fig in PLAN[c] and c in conditions.corners(), (fig, c)


@pytest.mark.parametrize("fig, corner", CASES, ids=[f"{f}-{cid(c)}" for f, c in CASES])
def test_figure_agrees_with_its_cross_check_deck(crosscheck, fig, corner):
    fl, got = crosscheck
    a, b = fl[fig].get(corner), got[corner].get(fig)
    assert a is not None, f"the flow reports no {fig} at {corner}"
    assert b is not None, \
        f"the cross-check formed no {fig} at {corner}: {got[corner].get('errors', {}).get(fig)}"
    detail = {k: got[corner][k] for k in ("read", "insitu") if k in got[corner]}
    detail.get("read", {}).pop("meas", None)
    assert xcheck.agree(a, b, limit(fig), TOL, count=xcheck.FIGURES[fig][2]), \
        (fig, corner, "flow", a, "xcheck", b, detail)


@pytest.mark.parametrize("corner", sorted({c for c, figs in PLAN.items()
                                           if set(figs) & {"decision_ns", "kick_mv"}}
                                          | {tuple(conditions.TYPICAL)}), ids=cid)
def test_in_situ_trip_points_agree_with_the_ladder(crosscheck, corner):
    """The flow's nominal in-situ trip point of every comparator and level (bisection) lies
    within TRIP_TOL_MV of the cross-check's ladder."""
    _, got = crosscheck
    dev = got[corner].get("trip_dev_mv")
    assert dev is not None and dev <= xcheck.TRIP_TOL_MV, (corner, dev, got[corner].get("insitu"))


# ------------------------------------------------------------------ the rule bites
def _bite_cases():
    return [(fig, c, k) for fig, c in CASES if fig in SCALED for k in (2.0, 0.5)]


@pytest.mark.parametrize("fig, corner, factor", _bite_cases(),
                         ids=[f"{f}-{cid(c)}-x{k:g}" for f, c, k in _bite_cases()])
def test_a_scaled_figure_fails_the_rule(crosscheck, fig, corner, factor):
    """The flow's figure times 2 or 0.5 disagrees with the cross-check's, at every corner the
    cross-check runs (the margin there is far enough from zero for its 2 mV floor)."""
    fl, got = crosscheck
    a, b = fl[fig].get(corner), got[corner].get(fig)
    assert a is not None and b is not None, f"no {fig} at {corner} (flow {a}, xcheck {b})"
    lim = limit(fig)
    assert not xcheck.agree(a * factor, b, lim, TOL), (fig, corner, a, b, factor)


@pytest.mark.parametrize("fig, corner", [(f, c) for f, c in CASES if f in COUNTS],
                         ids=[f"{f}-{cid(c)}" for f, c in CASES if f in COUNTS])
def test_a_count_off_by_one_fails_the_rule(crosscheck, fig, corner):
    fl, got = crosscheck
    a, b = fl[fig].get(corner), got[corner].get(fig)
    assert a is not None and b is not None
    for d in (+1, -1):
        assert not xcheck.agree(a + d, b, limit(fig), TOL, count=True), (fig, corner, a, b, d)


# ------------------------------------------------------------------ the rule itself (no simulation)
def test_agreement_rule():
    assert xcheck.agree(4.0, 4.3, None, TOL)                     # 0.3 <= 0.1 * 4.3
    assert not xcheck.agree(3.5, 1.75, None, TOL)                # a halved access: no floor
    assert not xcheck.agree(3.5, 4.0, None, TOL)                 # 0.5 > 0.1 * 4.0
    assert xcheck.agree(-19.0, -17.5, 20, TOL)                   # margin: signs kept, 1.5 <= 2
    assert not xcheck.agree(-19.0, 19.0, 20, TOL)                # a swapped sign
    assert {f for f in xcheck.FIGURES if xcheck.floor_of(f, SPEC) is not None} == {"margin_mv"}
    assert xcheck.floor_of("margin_mv", SPEC) == SPEC["rows"]["margin"]["limit"]
    assert xcheck.agree(0.100, 0.109, None, TOL)                 # no row: own magnitude
    assert not xcheck.agree(0.100, 0.112, None, TOL)
    assert xcheck.agree(3, 3, 0, TOL, count=True)
    assert not xcheck.agree(3, 4, 0, TOL, count=True)
    assert not xcheck.agree(None, 1.0, 25, TOL)
    assert not xcheck.agree(1.0, float("inf"), 25, TOL)


def test_neighbouring_references_and_their_sense():
    """Level k lies between REFS[k-1] (above it) and REFS[k] (below it)."""
    assert xcheck.neighbours(0) == [("r01", +1)]
    assert xcheck.neighbours(1) == [("r01", -1), ("r12", +1)]
    assert xcheck.neighbours(3) == [("r23", -1)]


def test_decks_fill_completely_and_take_the_specs_supply(tmp_path):
    """Every placeholder of the read deck is filled from the spec and sizes; none is left."""
    net = tmp_path / "spine_pex.spice"
    net.write_text(".subckt spine " + " ".join(sorted(xcheck.SLICE_NODES)) + "\n.ends\n")
    load = tmp_path / "array_load.spice"
    load.write_text(".subckt array_load " + " ".join(xcheck.LOAD_PORTS) + "\n.ends array_load\n")
    c = tuple(conditions.TYPICAL)
    vals = xcheck.read_values(net, load, c[0], c[1])
    vals["LIB"] = "/kit/lib"
    deck = xcheck.fill("read_xcheck.cir", vals)
    assert f".param vdd={conditions.VDD}\n" in deck and f".temp {c[1]}\n" in deck
    assert deck.index("Xdut ") < deck.index("Xload ")
    t = xcheck.timing()
    tstop = t["settle"] + (xcheck.READS + 1) * t["period"]
    assert f"stop after {round(xcheck.POINTS_PER_STEP * tstop / t['step'])}\n" in deck


# ------------------------------------------------------------------ the runs' own logs, garbled
TYP = tuple(conditions.TYPICAL)


def job(flow, kind, corner=TYP):
    """The run folder of one cross-check job of the session's run."""
    f, _ = flow
    return f.path("xcheck", f"{kind}_{corner[0]}_{corner[1]}")


def _drop_line(text, pattern):
    lines = text.splitlines()
    k = next(i for i, l in enumerate(lines) if re.match(pattern, l))
    return "\n".join(lines[:k] + lines[k + 1:]) + "\n"


def test_the_read_log_as_it_stands_gives_the_figures(flow, crosscheck):
    _, got = crosscheck
    d = job(flow, "read")
    log, deck = (d / "read.log").read_text(), (d / "read.cir").read_text()
    xcheck.check_log(log, 0, d)
    m = xcheck.measures(log, deck, d, n_runs=1)[0]
    assert xcheck.read_figures(m)["access_ns"] == got[TYP]["access_ns"]


@pytest.mark.parametrize("garble", ["empty", "truncated", "measure_dropped", "nan", "unparsed",
                                    "failed_measure"])
def test_a_garbled_read_log_is_a_run_error(flow, crosscheck, garble):
    """The read deck's real log, emptied, cut in half, with a measure line dropped, a value
    made NaN or unparsable, or a needed measure failed: check_log or measures() raises."""
    d = job(flow, "read")
    log, deck = (d / "read.log").read_text(), (d / "read.cir").read_text()
    bad = {"empty": lambda: "",
           "truncated": lambda: log[: len(log) // 2],
           "measure_dropped": lambda: _drop_line(log, r"^\s*dl_3\s*="),
           "nan": lambda: re.sub(r"^(\s*tw_2\s*=\s*)\S+", r"\1nan", log, count=1, flags=re.M),
           "unparsed": lambda: re.sub(r"^(\s*r12_5\s*=\s*)\S+", r"\g<1>0.4.5", log, count=1,
                                      flags=re.M),
           "failed_measure": lambda: log + "Error: measure  ev_3  integ : out of interval\n"}[garble]()
    assert bad != log
    with pytest.raises(xcheck.XcheckError):
        xcheck.check_log(bad, 0, d)
        xcheck.measures(bad, deck, d, n_runs=1)


def test_a_pair_that_never_turns_in_the_real_timing_log_is_a_run_error(flow, crosscheck):
    """The timing deck's real log with one pair's end value at + the overdrive set to that at -
    (it never turns; the other pairs turn): the decision time raises, it is not skipped."""
    d = job(flow, "insitu")
    log, deck = (d / "timing.log").read_text(), (d / "timing.cir").read_text()
    levels, _ = xcheck.expected()
    pairs = xcheck.insitu_pairs(levels)
    phase = xcheck.phase_of(pairs)
    period = xcheck.timing()["period"]
    runs = xcheck.measures(log, deck, d, n_runs=4)
    dec, _ = xcheck.decision_of(runs, pairs, phase, period, conditions.VDD, d)
    assert dec == pytest.approx(crosscheck[1][TYP]["decision_ns"])
    p = pairs[-1][0]
    plus, minus = (3, 4) if phase[p] == 2 else (1, 2)
    runs[plus - 1][f"te_{p}"] = runs[minus - 1][f"te_{p}"]
    with pytest.raises(xcheck.XcheckError, match=f"pair {p} undecided"):
        xcheck.decision_of(runs, pairs, phase, period, conditions.VDD, d)


def test_a_garbled_ladder_log_is_a_run_error(flow, crosscheck):
    d = job(flow, "insitu")
    log = (d / "ladder1.log").read_text()
    levels, _ = xcheck.expected()
    pairs = xcheck.insitu_pairs(levels)
    mine = [q[0] for q in pairs if xcheck.phase_of(pairs)[q[0]] == 1]
    t = xcheck.timing()
    lad = xcheck.INSITU_LADDER
    args = (mine, 2 * lad["khalf"] + 1, int(round(t["sae_width"] / lad["kstep_ns"])) + 1,
            conditions.VDD, d)
    xcheck.ladder_result(log, *args)                                 # as it stands
    step = next(l for l in log.splitlines() if l.startswith("@@step"))
    for bad in (log.replace(step + "\n", ""), log.replace(step, step.rsplit(" ", 1)[0] + " nan"),
                log[: len(log) // 2]):
        with pytest.raises(xcheck.XcheckError):
            xcheck.ladder_result(bad, *args)


def test_the_own_rc_corner_gives_the_flows_values(flow, tmp_path):
    """The cross-check's own scaling of the extracted R+C netlist (rc_corner) at every process
    gives each R and C the value the flow's benches use (benches/rc.py), line by line."""
    from agquar.benches import rc
    f, _ = flow
    pex = xcheck.pex_files(f.run)["rc"]
    for process in conditions.PROCESSES:
        mine = xcheck.rc_corner(pex, tmp_path / "own", process).read_text().splitlines()
        theirs = rc.corner_netlist(pex, tmp_path / "flow", process=process).read_text().splitlines()
        a = [l.split() for l in mine if l[:1] in ("R", "C")]
        b = [l.split() for l in theirs if l[:1] in ("R", "C")]
        assert len(a) == len(b) > 1000
        assert a == b, process
