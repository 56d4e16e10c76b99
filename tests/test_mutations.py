"""Each way the flow could mis-measure a figure, planted on purpose, fails the independent
cross-check (agquar/benches/xcheck/, tests/test_crosscheck.py).

A mutant is a patch (tests/mutants/<name>.patch) that changes one step of the flow's own
measurement - a reduction (min for max), a sign, a scale, the seeds counted, or the deck's trigger
edge.  It is applied to a copy of the source tree, never to the product, and the copy's own code
forms the figure again the flow's way (tests/mutants/figure.py): from the .meas results the flow
stored (RUN/bench/*/result.json, RUN/mc/*/results.json, RUN/model/compare.json, RUN/cmp), or, for
a deck mutant, from a fresh run of the copy's read deck.  The unpatched copy must give the flow's
reported figure (so the mutants act on the path the flow uses), and every mutant must disagree
with the cross-check at the typical corner and at the row's worst corner.
"""
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from agquar.benches.xcheck import run as xcheck
from agquar.spec import conditions

REPO = Path(__file__).resolve().parents[1]
MUTANTS_DIR = REPO / "tests" / "mutants"
TYPICAL = tuple(conditions.TYPICAL)
WORST = xcheck.worst_corners()
FIGURES = ("access_ns", "energy_pj", "gap_min_v", "pattern", "mc_errors", "margin_mv",
           "model_err_pct", "decision_ns", "kick_mv")


def corners(fig):
    """The typical corner and the figure's row's worst (the gap has no row: typical only)."""
    return sorted({TYPICAL, WORST.get(fig, TYPICAL)})


def key(c):
    return f"{c[0]}_{c[1]}"


# ---------------------------------------------------------------- a copy of the tree, patched
def apply_patch(tree, patch):
    """Apply a unified diff to the files under `tree`: each hunk's old lines (context and
    removed) must occur exactly once in its file, and become the hunk's new lines.  No fuzz,
    no offset guessing: a patch that does not fit the current source fails here."""
    text = patch.read_text()
    files = text.split("\n--- ")[1:]
    assert files, f"{patch.name}: no file in the patch"
    for block in files:
        lines = block.splitlines()
        assert lines[1].startswith("+++ b/"), (patch.name, lines[:2])
        target = tree / lines[1][len("+++ b/"):].strip()
        src = target.read_text()
        hunks, cur = [], None
        for line in lines[2:]:
            if line.startswith("@@"):
                cur = ([], [])
                hunks.append(cur)
            elif cur is not None and line[:1] in (" ", "-", "+", ""):
                body = line[1:]
                if line[:1] in (" ", "-", ""):
                    cur[0].append(body)
                if line[:1] in (" ", "+", ""):
                    cur[1].append(body)
        assert hunks, f"{patch.name}: no hunk for {target}"
        for old, new in hunks:
            old_t, new_t = "\n".join(old) + "\n", "\n".join(new) + "\n"
            assert src.count(old_t) == 1, (patch.name, target, src.count(old_t), old_t)
            src = src.replace(old_t, new_t)
        target.write_text(src)


def tree_copy(dst, patch=None):
    """The source tree (agquar/ and the test cases the flow reads) copied to dst, with `patch`
    applied there (apply_patch)."""
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(REPO / "agquar", dst / "agquar", ignore=ignore)
    shutil.copytree(REPO / "tests" / "cases", dst / "tests" / "cases", ignore=ignore)
    if patch is not None:
        apply_patch(dst, patch)
    return dst


def figures_in(tree, run, jobs, decks=None):
    """{(figure, corner): value} formed by the copy's code (tests/mutants/figure.py)."""
    jf = tree / "jobs.json"
    jf.write_text(json.dumps([[fig, c[0], c[1]] for fig, c in jobs]))
    env = dict(os.environ, PYTHONPATH=str(tree), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, str(MUTANTS_DIR / "figure.py"), str(run), str(jf),
                        *([str(decks)] if decks else [])], cwd=tree, env=env,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr[-3000:]
    out = json.loads(p.stdout.splitlines()[-1])
    assert Path(out["package"]) == tree / "agquar", out["package"]    # the copy ran, not the tree
    return {(fig, (pr, t)): v for fig, pr, t, v in out["figures"]}


# ---------------------------------------------------------------- the mutants
# name -> the figure it must move out of the cross-check's agreement
MUTANTS = {
    "access_min_over_reads": "access_ns",
    "access_halved": "access_ns",
    "energy_halved": "energy_pj",
    "energy_from_lowest_read": "energy_pj",
    "gap_doubled": "gap_min_v",
    "margin_plus_3_sigma": "margin_mv",
    "margin_max_not_min": "margin_mv",
    "margin_gap_max_over_seeds": "margin_mv",
    "decision_min_not_max": "decision_ns",
    "kick_min_not_max": "kick_mv",
    "model_min_not_max": "model_err_pct",
}
DECK_MUTANTS = {"access_from_sae": ("sae", "rise"),        # sense enable, not the word line
                "access_from_wl_fall": ("wl", "fall")}     # the swapped edge


def test_every_patch_in_the_folder_is_a_named_mutant_and_says_it_is_a_test_bug():
    names = {p.stem for p in MUTANTS_DIR.glob("*.patch")}
    assert names == set(MUTANTS) | set(DECK_MUTANTS) | {"mc_errors_first_seed_only"}, names
    for p in MUTANTS_DIR.glob("*.patch"):
        assert p.read_text().startswith("Deliberate test bug"), p.name


@pytest.mark.parametrize("patch", sorted(MUTANTS_DIR.glob("*.patch")), ids=lambda p: p.stem)
def test_each_patch_fits_the_current_source_and_changes_one_line_of_a_copy(patch, tmp_path):
    tree = tree_copy(tmp_path / "tree", patch)
    changed = []
    for f in sorted((tree / "agquar").rglob("*.py")):
        before = (REPO / f.relative_to(tree)).read_text().splitlines()
        after = f.read_text().splitlines()
        if before != after:
            assert len(before) == len(after), f
            changed += [(f.name, a) for a, b in zip(after, before) if a != b]
    assert len(changed) == 1, changed
    assert "test bug" in changed[0][1] or "trig v(" in changed[0][1], changed


def test_the_product_keeps_no_hook_for_the_mutants():
    """The mutants act through patches: no module setting or helper that only they used."""
    from agquar.benches import insitu, read
    for module, name in ((read, "ACCESS_TRIGGER"), (read, "slowest"), (read, "highest"),
                         (read, "smallest"), (insitu, "smallest")):
        assert not hasattr(module, name), (module.__name__, name)


@pytest.fixture(scope="module")
def mutated(flow, tmp_path_factory):
    """{mutant or None (the unpatched copy): {(figure, corner): value}}, each from its copy."""
    f, _ = flow
    root = tmp_path_factory.mktemp("mutants")

    def one(name):
        tree = tree_copy(root / (name or "unpatched"),
                         None if name is None else MUTANTS_DIR / f"{name}.patch")
        figs = FIGURES if name is None else [MUTANTS[name]]
        return name, figures_in(tree, f.run, [(fig, c) for fig in figs for c in corners(fig)])
    with ThreadPoolExecutor(4) as ex:
        return dict(ex.map(one, [None] + list(MUTANTS)))


@pytest.mark.parametrize("fig", FIGURES)
def test_the_recomputation_is_the_flows_own_figure(mutated, crosscheck, fig):
    fl, _ = crosscheck
    for c in corners(fig):
        assert mutated[None][(fig, c)] == pytest.approx(fl[fig][c], rel=1e-9, abs=1e-12), c


CASES = [(m, c) for m, fig in MUTANTS.items() for c in corners(fig)]


@pytest.mark.parametrize("mutant, corner", CASES, ids=[f"{m}-{key(c)}" for m, c in CASES])
def test_each_mutant_fails_the_cross_check(mutated, crosscheck, mutant, corner):
    _, got = crosscheck
    fig = MUTANTS[mutant]
    value = mutated[mutant][(fig, corner)]
    assert value != mutated[None][(fig, corner)], (mutant, "the patch moved nothing")
    assert not xcheck.agree_figure(fig, value, got[corner][fig]), \
        (mutant, corner, "mutated flow", value, "xcheck", got[corner][fig])


# ---------------------------------------------------------------- deck mutants: the trigger edge
@pytest.fixture(scope="module")
def deck_mutants(flow, tmp_path_factory):
    """The read bench at the typical corner from each patched copy, run side by side on the
    C-only netlist (a fifth of the R+C run; a mutated trigger moves the access time by the
    word-line pulse or the word-line-to-sae wait, 2-3 ns of about 4, far more than the wire R
    does)."""
    f, _ = flow
    root = tmp_path_factory.mktemp("deck_mutants")

    def one(name):
        tree = tree_copy(root / name, MUTANTS_DIR / f"{name}.patch")
        got = figures_in(tree, f.run, [("access_deck", TYPICAL)], root / name / "decks")
        return name, got[("access_deck", TYPICAL)]
    with ThreadPoolExecutor(len(DECK_MUTANTS)) as ex:
        return dict(ex.map(one, DECK_MUTANTS))


@pytest.mark.parametrize("mutant", sorted(DECK_MUTANTS))
def test_a_mutated_trigger_fails_the_cross_check(deck_mutants, crosscheck, mutant):
    _, got = crosscheck
    res = deck_mutants[mutant]
    line, edge = DECK_MUTANTS[mutant]
    acc = res["acc_lines"]
    assert acc and all(f"trig v({line}" in l and f" {edge}=1 " in l.split("targ")[0]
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
        return a.result(), b.result(), rd


def test_errors_counted_over_every_seed_agree_and_first_seed_only_does_not(faulty_mc):
    """The flow's count over the seeds agrees with the cross-check's; the patch that counts the
    first seed only (tests/mutants/mc_errors_first_seed_only.patch) does not."""
    from agquar.benches import read
    results, xc, rd = faulty_mc
    assert len(results) >= 3 and all(r["errors"] >= 1 for r in results), results
    assert xcheck.agree_figure("mc_errors", read.errors_over_seeds(results), xc)
    stored = rd / "results.json"
    stored.write_text(json.dumps([dict(errors=r["errors"]) for r in results]))
    got = {}
    for name in (None, "mc_errors_first_seed_only"):
        tree = tree_copy(rd / (name or "unpatched"),
                         None if name is None else MUTANTS_DIR / f"{name}.patch")
        got[name] = figures_in(tree, rd, [("mc_errors_of", (str(stored), 0))])[
            ("mc_errors_of", (str(stored), 0))]
    assert got[None] == read.errors_over_seeds(results)
    assert not xcheck.agree_figure("mc_errors", got["mc_errors_first_seed_only"], xc)
