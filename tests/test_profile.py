"""The profile of the flow's ngspice runs (agquar/benches/profile.py, written by ngspice.run):
where the rusage lines go, the increments read from a real ngspice-45 log whose counters restart
(tests/cases/profile_two_circuits_log.txt: its .cir run through ngspice.run; .txt because git
ignores *.log here), a run whose counters cannot be read (incomplete, never 0), grouping by stage
and corner, and one real run."""
import json
from pathlib import Path

import pytest

from agquar.benches import ngspice, profile
from agquar.spec.conditions import PROCESSES

CASES = Path(__file__).parent / "cases"
FIXTURE_DECK = (CASES / "profile_two_circuits.cir").read_text()
FIXTURE_LOG = (CASES / "profile_two_circuits_log.txt").read_text()

DECK = """* tran op dc in the title and the netlist are not analyses
V1 a 0 1
Rtran a b 1k
tran 1n 10n
.control
set num_threads=1
option temp=27
TRAN 1n 10n
meas tran x find v(b) at=5n
foreach s 1 2
  mc_source
  op
end
dc V1 0 1 0.1
.endc
op
.end
"""


def test_rusage_follows_each_analysis_of_the_control_section_only():
    out = profile.instrument(DECK).split("\n")
    analyses = [i for i, l in enumerate(out) if l.split()[:1] in (["TRAN"], ["op"], ["dc"])
                and out.index(".control") < i < out.index(".endc")]
    assert [out[i].split()[0] for i in analyses] == ["TRAN", "op", "dc"]
    for i in analyses:
        pad = out[i][:len(out[i]) - len(out[i].lstrip())]
        assert out[i - 1] == f'{pad}echo "{profile.MARK} {out[i].split()[0].lower()}"'
        assert out[i + 1] == pad + profile.RUSAGE
    assert sum(profile.RUSAGE in l for l in out) == 3              # not after the netlist's lines
    plain = [l for l in out if profile.RUSAGE not in l and profile.MARK not in l]
    assert "\n".join(plain) == DECK                                 # nothing else changed


def test_fixture_increments_restart_with_each_new_circuit():
    incs, circuits = profile.increments(profile.readings(FIXTURE_LOG))
    assert circuits == 3                                            # first parse, mc_source, reset
    assert [(k, int(v["points"]), int(v["rejected"])) for k, v in incs] == [
        ("tran", 1174, 157), ("op", 0, 0), ("tran", 588, 77),
        ("tran", 3545, 476),    # after mc_source: more than the 1762 before, yet a new circuit
        ("tran", 1174, 157)]    # after reset: the counters drop
    assert incs[1][1]["time"] == pytest.approx(0.00760928 - 0.00753479)


def test_fixture_record():
    rec = profile.record(FIXTURE_LOG, FIXTURE_DECK, 0.05, "profile_two_circuits.cir")
    assert rec["complete"] and rec["problem"] is None
    assert (rec["analyses"], rec["transients"], rec["circuits"]) == (5, 4, 3)
    assert (rec["points"], rec["accepted"], rec["rejected"]) == (6481, 5614, 867)
    assert rec["points"] == rec["accepted"] + rec["rejected"]       # as ngspice counts them
    assert rec["points_per_transient"] == pytest.approx(6481 / 4)
    assert rec["analysis_s"] == pytest.approx(0.00753479 + 0.0112924 - 0.00753479
                                              + 0.0226804 + 0.00734789, abs=1e-6)
    assert rec["load_s"] == pytest.approx(0.05 - rec["analysis_s"], abs=1e-6)


def _without(log, start, n=1):
    """The log without its n-th line starting with `start`."""
    lines, seen = log.split("\n"), 0
    for i, l in enumerate(lines):
        if l.startswith(start):
            seen += 1
            if seen == n:
                return "\n".join(lines[:i] + lines[i + 1:])
    raise AssertionError(f"no line {n} starting {start!r}")


@pytest.mark.parametrize("log", [
    _without(FIXTURE_LOG, "Rejected timepoints", 2),
    _without(FIXTURE_LOG, "Total analysis time", 4),
    FIXTURE_LOG.replace("Transient timepoints = 3545", "Transient timepoints = ***"),
    "\n".join(l for l in FIXTURE_LOG.split("\n") if not l.startswith(("Total", "Trans", "Acc",
                                                                        "Rej"))),
    FIXTURE_LOG.split("Total analysis time")[0],        # ngspice stopped in the first analysis
    "",                                                 # no log at all
], ids=["a line removed", "the time removed", "a value garbled", "no rusage", "cut", "no log"])
def test_counters_that_cannot_be_read_make_the_run_incomplete_not_zero(log, tmp_path):
    rec = profile.record(log, FIXTURE_DECK, 0.05, "x.cir")
    assert rec["complete"] is False and rec["problem"]
    assert all(rec[k] is None for k in profile.LOG_COUNTS)
    good = profile.record(FIXTURE_LOG, FIXTURE_DECK, 0.05, "y.cir")
    for name, r in (("x", rec), ("y", good)):
        d = tmp_path / "bench" / "tt_27"
        d.mkdir(parents=True, exist_ok=True)
        profile.write_record(d / f"{name}.profile.json", r)
    (row,) = profile.collect(tmp_path)
    assert row["complete"] is False and row["incomplete_runs"] == 1 and row["points"] is None
    md = profile.markdown([row])
    for line in md.splitlines()[2:]:                    # the corner's row and the stage total
        cells = [c.strip() for c in line.strip("|").split("|")]
        assert cells[4:] == ["incomplete"] * 4, line
        assert cells[2] == "2" and cells[3] == "0.1"    # runs and wall time are still known


def test_analyses_the_profile_cannot_see_make_the_run_incomplete():
    dot = FIXTURE_DECK.replace(".control", ".tran 1n 10n\n.control", 1)
    assert profile.record(FIXTURE_LOG, dot, 1.0, "x.cir")["problem"].startswith("analyses")
    for command in ("run", "tf v(out) V1"):
        deck = FIXTURE_DECK.replace("op\n", command + "\n", 1)
        assert not profile.record(FIXTURE_LOG, deck, 1.0, "x.cir")["complete"]


def _rec(wall, analysis, transients, points, complete=True):
    return dict(deck="d.cir", wall_s=wall, complete=complete, analyses=transients + 1,
                transients=transients, analysis_s=analysis, load_s=wall - analysis,
                points=points)


def test_runs_group_by_stage_and_corner(tmp_path):
    tree = {"bench/tt_27/read": _rec(10, 8, 1, 5000),
            "bench/ss_-40/read": _rec(20, 17, 1, 7000),
            "mc/tt_27/read0/read": _rec(30, 24, 4, 16000),
            "mc/tt_27/insitu1/offset": _rec(50, 44, 10, 20000),
            "mc/ss_-40/read0/read": _rec(5, 4, 1, 1000),
            "faults/net_open/bench/read": _rec(7, 1, 1, 300),
            "model/extract_tt/extract": _rec(3, 1, 0, 0)}
    for path, rec in tree.items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        profile.write_record(tmp_path / f"{path}.profile.json", rec)
    (tmp_path / "bench" / "tt_27" / "result.json").write_text("{}")      # not a record
    rows = {(r["stage"], r["corner"]): r for r in profile.collect(tmp_path)}
    assert sorted(rows) == [("bench", "ss_-40"), ("bench", "tt_27"), ("faults", "-"),
                            ("mc", "ss_-40"), ("mc", "tt_27"), ("model", "-")]
    in_spec_order = sorted(["ss_-40", "tt_27"], key=lambda c: PROCESSES.index(c[:2]))
    assert [c for s, c in rows if s == "bench"] == in_spec_order
    mc = rows[("mc", "tt_27")]
    assert (mc["runs"], mc["wall_s"], mc["analysis_s"], mc["load_s"], mc["transients"]) == \
        (2, 80, 68, 12, 14)
    assert mc["points_per_transient"] == pytest.approx(36000 / 14)   # total over total
    assert rows[("model", "-")]["points_per_transient"] is None     # no transient
    md = profile.write(tmp_path, {"build": 4.0, "bench": 21.5, "mc": 60.0})
    assert (tmp_path / "profile.md").read_text() == md
    assert json.loads((tmp_path / "profile.json").read_text())[0]["corner"] == in_spec_order[0]
    lines = md.splitlines()
    assert "| mc | total | 3 | 85.0 | 13.0 | 72.0 | 15 | 2467 |" in lines
    assert "| model | - | 1 | 3.0 | 2.0 | 1.0 | 0 | - |" in lines
    assert "| bench | 21.5 | 30.0 |" in lines and "| build | 4.0 | - |" in lines


def test_cli(tmp_path, capsys):
    assert profile.main([str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("error:")
    d = tmp_path / "cmp" / "ff_125"
    d.mkdir(parents=True)
    profile.write_record(d / "trips.profile.json", _rec(9, 6, 3, 900))
    (tmp_path / "stage_times.json").write_text(json.dumps({"cmp": 12.0, "total": 30.0}))
    assert profile.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "| cmp | ff_125 | 1 | 9.0 | 3.0 | 6.0 | 3 | 300 |" in out
    assert "| total | 30.0 | - |" in out


RC = """* a small RC: no kit needed
V1 a 0 pulse(0 1 0 10p 10p 5n 10n)
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 0.1n 20n
op
.endc
.end
"""


def test_a_real_run_writes_its_profile(tmp_path):
    log = ngspice.run(RC, tmp_path, "rc")
    assert profile.RUSAGE in (tmp_path / "rc.cir").read_text()
    rec = json.loads((tmp_path / "rc.profile.json").read_text())
    assert rec["complete"], rec["problem"]
    assert (rec["analyses"], rec["transients"], rec["circuits"]) == (2, 1, 1)
    assert rec["points"] > 0 and rec["points"] == rec["accepted"] + rec["rejected"]
    assert 0 <= rec["analysis_s"] <= rec["wall_s"]
    assert rec["load_s"] == pytest.approx(rec["wall_s"] - rec["analysis_s"], abs=1e-5)
    # what the inserted lines print trips none of run()'s failure words
    printed = [l for l in log.splitlines()
               if l.split(" =")[0] in profile.COUNTERS or l.startswith(profile.MARK)]
    assert len(printed) == 2 * 6
    assert not [w for w in ngspice.BAD_LOG_WORDS for l in printed if w in l]
