"""Where the flow's ngspice time goes: a profile of every ngspice run, per stage and corner.

    python3 -m agquar.benches.profile RUN      # prints the Markdown table of RUN's runs

ngspice.run() runs each deck with instrument()'s lines around every analysis of its .control:
an echo naming the analysis before it and `rusage` after it.  Measured on ngspice-45,
`rusage time tranpoints accept rejected traniter` prints (a blank line between the items):

    Total analysis time (seconds) = 0.0077837
    Transient timepoints = 1174
    Accepted timepoints = 1017
    Rejected timepoints = 157
    Transient iterations = 2998

- The counters are cumulative over the analyses of one circuit; they restart at 0 when
  mc_source or reset loads the circuit again, which ngspice announces with a
  "Circuit: <title>" line.  A restart cannot be told from the values alone: a later circuit's
  first analysis may count more than the earlier circuit's whole total (seen: 2029 points,
  then 4053 after mc_source), so the "Circuit:" line marks it and a value that drops is
  taken as one too.
- "Transient timepoints" = accepted + rejected (seen: 1174 = 1017 + 157); op and dc add none.
- The analysis time counts op and dc as well, and it is wall-clock time, not CPU time: two
  runs of one deck sharing one core each reported 18.4 s of analysis in 18.4 s of wall time,
  where the deck alone takes 9.7 s (9.6 s of CPU).  So load_s = wall time minus analysis
  time is the wall time outside the analyses (reading the deck and the kit's models), and
  waiting for a core shows in the analysis time too, not only in load_s.

Each run's record is RUN/<stage>/.../<name>.profile.json; collect() groups them by stage
(the first folder under RUN) and corner (the first folder named <process>_<temp>, else '-').
A run whose counters could not all be read is incomplete: its counts are null, never 0, and
the table says 'incomplete'.
"""
import json
import re
import sys
from pathlib import Path

from ..spec import conditions

MARK = "AGQUAR_PROFILE"
RUSAGE = "rusage time tranpoints accept rejected traniter"
ANALYSES = ("tran", "dc", "op", "ac", "noise")      # .control commands that run an analysis
COUNTERS = {"Total analysis time (seconds)": "time", "Transient timepoints": "points",
            "Accepted timepoints": "accepted", "Rejected timepoints": "rejected",
            "Transient iterations": "iterations"}
# analyses the profile does not count: dot cards (batch mode runs them) anywhere, and .control
# commands other than ANALYSES that run one; a deck with any is profiled as incomplete
OTHER_ANALYSES = ("pz", "sens", "tf", "disto", "pss", "sp")
UNSEEN_CARDS = {"." + a for a in ANALYSES + OTHER_ANALYSES}
UNSEEN_COMMANDS = {"run", "resume", *OTHER_ANALYSES}
LOG_COUNTS = ("analyses", "transients", "circuits", "analysis_s", "load_s", "points",
              "accepted", "rejected", "iterations", "points_per_transient")


# ---------------------------------------------------------------- the deck
def _first_word(line):
    w = line.split()
    return w[0].lower() if w else ""


def instrument(deck):
    """`deck` with, around each analysis command of its .control sections, an echo naming the
    analysis before it and RUSAGE after it; every other line unchanged."""
    out, control = [], False
    for line in deck.split("\n"):
        word = _first_word(line)
        control = (control or word == ".control") and word != ".endc"
        kind = word if control and word in ANALYSES else None
        pad = line[:len(line) - len(line.lstrip())]
        if kind:
            out.append(f'{pad}echo "{MARK} {kind}"')
        out.append(line)
        if kind:
            out.append(pad + RUSAGE)
    return "\n".join(out)


def unseen_analysis(deck):
    """The first line of `deck` that runs an analysis instrument() does not profile, else None."""
    control = False
    for line in deck.split("\n"):
        word = _first_word(line)
        control = (control or word == ".control") and word != ".endc"
        if word in UNSEEN_CARDS or (control and word in UNSEEN_COMMANDS):
            return line.strip()
    return None


# ---------------------------------------------------------------- the log
def readings(log):
    """[(kind, {counter: value or None}, new_circuit)] per profiled analysis of the log, in
    order; new_circuit: a "Circuit:" line came since the reading before."""
    out, new = [], False
    for line in log.splitlines():
        s = line.strip()
        if s.startswith("Circuit:"):
            new = True
        elif s.split()[:1] == [MARK]:
            out.append((s.split()[1] if len(s.split()) > 1 else "?", {}, new))
            new = False
        elif out and "=" in s:
            label, _, value = s.partition("=")
            key = COUNTERS.get(label.strip())
            if key and key not in out[-1][1]:
                out[-1][1][key] = _number(value)
    return out


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def _missing(reads):
    """Why the readings cannot be summed (a counter missing or unreadable), else None."""
    for i, (kind, vals, _) in enumerate(reads):
        bad = [k for k in COUNTERS.values() if vals.get(k) is None]
        if bad:
            return f"analysis {i + 1} ({kind}): no readable {', '.join(bad)}"
    return None


def increments(reads):
    """Each analysis's own counts from the cumulative readings, and the number of circuits.
    A circuit that starts again (a "Circuit:" line, or any counter lower than before) counts
    from 0, so its first reading is its own increment."""
    prev, out, circuits = None, [], 0
    for kind, vals, new in reads:
        if prev is None or new or any(vals[k] < prev[k] for k in vals):
            circuits, prev = circuits + 1, dict.fromkeys(vals, 0.0)
        out.append((kind, {k: vals[k] - prev[k] for k in vals}))
        prev = vals
    return out, circuits


def problem(log, deck, reads):
    """Why the run's counts cannot be known, else None."""
    unseen = unseen_analysis(deck)
    if unseen:
        return f"analyses the profile cannot see: {unseen!r}"
    if not log.strip():
        return "no log"
    if not reads and instrument(deck) != deck:
        return "no analysis was profiled"
    return _missing(reads)


def record(log, deck, wall_s, name):
    """The profile of one run: `log` its log text ('' when none), `deck` the deck as given,
    wall_s the subprocess's wall time, name the deck file's name."""
    rec = dict(deck=name, wall_s=round(wall_s, 6), complete=True, problem=None)
    reads = readings(log)
    why = problem(log, deck, reads)
    if why:
        return dict(rec, complete=False, problem=why, **dict.fromkeys(LOG_COUNTS))
    incs, circuits = increments(reads)
    total = {k: sum(v[k] for _, v in incs) for k in COUNTERS.values()}
    tran = sum(kind == "tran" for kind, _ in incs)
    return dict(rec, analyses=len(incs), transients=tran, circuits=circuits,
                analysis_s=round(total["time"], 6), load_s=round(wall_s - total["time"], 6),
                points=int(total["points"]), accepted=int(total["accepted"]),
                rejected=int(total["rejected"]), iterations=int(total["iterations"]),
                points_per_transient=total["points"] / tran if tran else None)


def write_record(path, rec):
    Path(path).write_text(json.dumps(rec, indent=1))


# ---------------------------------------------------------------- the run folder
def corner_of(parts):
    """The first folder name of `parts` that names a corner (<process>_<temp>), else '-'."""
    pat = re.compile(rf"^({'|'.join(map(re.escape, conditions.PROCESSES))})_-?\d+$")
    return next((p for p in parts if pat.match(p)), "-")


def _load(path):
    """A record file's record; an unreadable one is an incomplete run of unknown wall time."""
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError):
        return dict(deck=Path(path).name, wall_s=None, complete=False, problem="unreadable record",
                    **dict.fromkeys(LOG_COUNTS))


def _sum(recs, key):
    vals = [r.get(key) for r in recs]
    return None if any(v is None for v in vals) else sum(vals)


def group(stage, corner, recs):
    """One row: the runs of `recs` summed; the log's counts None unless every run is complete."""
    complete = all(r.get("complete") for r in recs)
    row = dict(stage=stage, corner=corner, runs=len(recs), wall_s=_sum(recs, "wall_s"),
               complete=complete, incomplete_runs=sum(not r.get("complete") for r in recs))
    if not complete:
        return dict(row, **{k: None for k in ("analyses", "transients", "load_s", "analysis_s",
                                               "points", "points_per_transient")})
    tran, points = _sum(recs, "transients"), _sum(recs, "points")
    return dict(row, analyses=_sum(recs, "analyses"), transients=tran,
                load_s=_sum(recs, "load_s"), analysis_s=_sum(recs, "analysis_s"), points=points,
                points_per_transient=points / tran if tran else None)


def _corner_key(corner):
    p, _, t = corner.partition("_")
    if p not in conditions.PROCESSES:
        return (1, 0, 0)
    return (0, conditions.PROCESSES.index(p), int(t))


def collect(run):
    """Rows, one per (stage, corner), of every RUN/**/*.profile.json, sorted by stage, corner."""
    run, groups = Path(run), {}
    for f in sorted(run.glob("**/*.profile.json")):
        folders = f.relative_to(run).parts[:-1]
        key = (folders[0] if folders else "-", corner_of(folders))
        groups.setdefault(key, []).append(_load(f))
    keys = sorted(groups, key=lambda k: (k[0], _corner_key(k[1])))
    return [group(s, c, groups[(s, c)]) for s, c in keys]


# ---------------------------------------------------------------- the table
HEAD = ("stage", "corner", "ngspice runs", "wall s (sum over runs)", "load s", "analysis s",
        "transients", "points a transient")


def _cell(value, fmt, known=True):
    """A number; 'incomplete' where not every run's count is known; '-' where none applies."""
    if not known:
        return "incomplete"
    return "-" if value is None else format(value, fmt)


def _line(row):
    ok, wall = row["complete"], row["wall_s"]
    return [row["stage"], row["corner"], str(row["runs"]), _cell(wall, ".1f", wall is not None),
            _cell(row["load_s"], ".1f", ok), _cell(row["analysis_s"], ".1f", ok),
            _cell(row["transients"], "d", ok), _cell(row["points_per_transient"], ".0f", ok)]


def _table(head, lines):
    out = ["| " + " | ".join(head) + " |", "|" + "|".join(["---"] * 2 + ["---:"] * (len(head) - 2))
           + "|"]
    return out + ["| " + " | ".join(l) + " |" for l in lines]


def stage_totals(rows):
    """{stage: a row summing its corners' rows} (incomplete if any of them is)."""
    by = {}
    for r in rows:
        by.setdefault(r["stage"], []).append(r)
    return {s: dict(group(s, "total", rs), runs=sum(r["runs"] for r in rs),
                    incomplete_runs=sum(r["incomplete_runs"] for r in rs))
            for s, rs in by.items()}


def markdown(rows, stage_times=None):
    """The profile table: a row per stage and corner and a total row per stage; with
    stage_times ({stage: seconds} as the flow measured each stage) a second table of each
    stage's wall time beside its ngspice runs' summed wall time."""
    if not rows:
        return "No ngspice profile records.\n"
    totals, lines = stage_totals(rows), []
    for stage, total in totals.items():
        lines += [_line(r) for r in rows if r["stage"] == stage]
        lines.append(_line(total))
    out = _table(HEAD, lines)
    if stage_times:
        out += ["", *_times_table(stage_times, totals)]
    return "\n".join(out) + "\n"


def _times_table(stage_times, totals):
    lines = []
    for stage, seconds in stage_times.items():
        wall = totals[stage]["wall_s"] if stage in totals else None
        lines.append([stage, f"{seconds:.1f}",
                      _cell(wall, ".1f", stage not in totals or wall is not None)])
    return _table(("stage", "stage wall s (flow)", "ngspice wall s (sum over runs)"), lines)


def write(run, stage_times=None):
    """RUN/profile.json (the rows) and RUN/profile.md (the table); returns the table."""
    rows = collect(run)
    md = markdown(rows, stage_times)
    Path(run, "profile.json").write_text(json.dumps(rows, indent=1))
    Path(run, "profile.md").write_text(md)
    return md


def main(argv=None):
    """Print RUN's table (with RUN/stage_times.json's stage times when the flow wrote them)."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m agquar.benches.profile RUN", file=sys.stderr)
        return 2
    run = Path(argv[0])
    rows = collect(run) if run.is_dir() else []
    if not rows:
        print(f"error: {run}: no ngspice profile records (*.profile.json)", file=sys.stderr)
        return 2
    times = run / "stage_times.json"
    print(markdown(rows, json.loads(times.read_text()) if times.is_file() else None), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
