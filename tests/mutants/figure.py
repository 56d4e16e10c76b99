"""The flow's figures formed again from a flow run's stored results, by the `agquar` package this
script imports (put a copy of the source tree first on PYTHONPATH; tests/test_mutations.py puts
a copy with one mutant patch applied).  Not a test bug itself: the harness the mutants run in.

    python3 figure.py RUN JOBS.json      # JOBS: [[figure, process, temp], ...]; prints JSON

Figures, each as the flow forms it (agquar/flow.py):
  access_ns, energy_pj, gap_min_v, pattern   RUN/bench/<p>_<t>/result.json's .meas results
  mc_errors, margin_mv                       RUN/mc/<p>_<t>/results.json and insitu.json
  model_err_pct                              RUN/model/compare.json's errors per level
  decision_ns, kick_mv                       RUN/cmp/<p>_<t>/result.json
  access_deck                                the read deck rendered and run again, C-only
                                             netlist, in RUN_DECKS/<p>_<t> (argument 3)
  mc_errors_of                               the errors summed over a results list (JSON file
                                             named in place of the process)
The output names the package's folder, so that a caller sees which tree it ran.
"""
import json
import sys
from pathlib import Path

import agquar
from agquar.benches import column_model, insitu, read
from agquar.flow import Flow


def key(p, t):
    return f"{p}_{t}"


def figure(f, fig, p, t, decks=None):
    if fig in ("access_ns", "energy_pj", "gap_min_v", "pattern"):
        res = json.loads(f.path("bench", key(p, t), "result.json").read_text())
        got = f.figures_of(res["meas"])
        return {"access_ns": got["access"], "energy_pj": 1e12 * got["e_word"],
                "gap_min_v": got["gap_min"], "pattern": got["errors"]}[fig]
    if fig == "mc_errors":
        stored = json.loads(f.path("mc", key(p, t), "results.json").read_text())
        return read.errors_over_seeds([f.figures_of(r["meas"]) for r in stored])
    if fig == "margin_mv":
        seeds = json.loads(f.path("mc", key(p, t), "insitu.json").read_text())["seeds"]
        return 1e3 * insitu.margin(seeds)[0]
    if fig == "model_err_pct":
        rows = json.loads(f.path("model", "compare.json").read_text())["rows"]
        row = next(r for r in rows if (r["corner"], r["temp"]) == (p, t))
        return 100 * column_model.worst_error(row["rel_err"])
    if fig in ("decision_ns", "kick_mv"):
        res = json.loads(f.path("cmp", key(p, t), "result.json").read_text())
        if fig == "decision_ns":
            return 1e9 * insitu.decision_figure(res)
        return 1e3 * insitu.kick_figure(res)
    if fig == "access_deck":
        rd = Path(decks) / key(p, t)
        deck = f.read_deck(f.pex_netlist(kind="c"), rd, p, t)
        res = f.run_read(deck, rd)[0]
        acc = [l for l in deck.splitlines() if l.startswith(".meas tran acc_")]
        return dict(access=res["access"], acc_lines=acc)
    if fig == "mc_errors_of":
        return read.errors_over_seeds(json.loads(Path(p).read_text()))
    raise SystemExit(f"figure.py: unknown figure {fig}")


def main(argv):
    run, jobs = Path(argv[0]), json.loads(Path(argv[1]).read_text())
    decks = argv[2] if len(argv) > 2 else None
    f = Flow(run)
    out = []
    for fig, p, t in jobs:
        v = figure(f, fig, p, t, decks)
        out.append([fig, p, t, v])
    print(json.dumps(dict(package=str(Path(agquar.__file__).parent), figures=out)))


if __name__ == "__main__":
    main(sys.argv[1:])
