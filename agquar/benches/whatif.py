"""What-if runs: the flow run again on a copy of the source tree with one named change, to test a
cause before the project names it (a figure moves when the suspected part is taken away), or to
record a design attempt beside the design in force.

    python3 -m agquar.benches.whatif NAME [NAME ...] [--out build/whatif] [--image F]
    make whatif                       # every what-if, one after the other

Nothing here is a switch in the product.  Each what-if copies `agquar/` into OUT/NAME/tree, edits
values of the copy's sizes.yaml or spec.yaml (the copy's own one source of truth), or edits a view
the copy's flow has built (after a named stage), and then runs the copy's own flow stages in
OUT/NAME/run.  OUT/NAME/summary.md gets the rows it reads, at each corner, with the run's id.

An edit names a value that must exist exactly once; anything else is a run error (exit 2), and a
stage that exits 2 stops the what-if with its error line.  A stage that exits 1 (a row misses)
is what a what-if is there to measure, and goes on.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_IMAGE = ROOT / "tests" / "cases" / "spine.hex"
TO_CMP = ("build", "drc", "lvs", "pex", "cmp")

# The comparators' sizes that the three attempts on cmp_decision_time widen (both kinds).
OUT_STAGE = {"w_sp": 6.0, "w_sn": 4.0, "w_op": 8.0, "w_on": 4.0, "w_sf": 1.68}
REGEN = {"w_cn": 8.0, "w_cp": 4.0, "w_rs": 1.68}
LATCH = {"w_lt": 8.0, "w_l": 8.0}


def both_kinds(values):
    return {f"{kind}.{k}": v for kind in ("cmp_lvt", "cmp_nvt") for k, v in values.items()}


class WhatIfError(RuntimeError):
    pass


# ---------------------------------------------------------------- edits of a copy
def set_sizes(text, key, value):
    """sizes.yaml text with `section.key` set to `value` (the line's comment kept)."""
    section, name = key.split(".")
    m = re.search(rf"^{re.escape(section)}:.*$", text, flags=re.M)
    if not m:
        raise WhatIfError(f"sizes.yaml: no section {section}")
    end = re.search(r"^\S", text[m.end() + 1:], flags=re.M)
    body_end = m.end() + 1 + end.start() if end else len(text)
    body = text[m.end():body_end]
    new, n = re.subn(rf"^(  {re.escape(name)}: *)[^ #\n]+", lambda g: f"{g.group(1)}{value}",
                     body, flags=re.M)
    if n != 1:
        raise WhatIfError(f"sizes.yaml: {key} found {n} times, not once")
    return text[:m.end()] + new + text[body_end:]


def set_spec(text, key, value):
    """spec.yaml text with the top-level line `key: ...` replaced by `key: value`."""
    new, n = re.subn(rf"^{re.escape(key)}:[^\n]*$", f"{key}: {value}", text, flags=re.M)
    if n != 1:
        raise WhatIfError(f"spec.yaml: top-level {key} found {n} times, not once")
    return new


COMPARATOR_NET = re.compile(r"^(cmp_r\d\d_\w+|t\d+b?)$")


def strip_comparator_wire(netlist_text):
    """A C-only extracted netlist with every capacitor on a comparator's own nets removed: its
    internal nodes (cmp_<ref>_*) and its outputs (t<i>, t<i>b).  Device junction C stays (it is
    written on the devices); wire C and coupling to the lines go.  Returns (text, removed)."""
    out, removed = [], 0
    for line in netlist_text.splitlines():
        w = line.split()
        if w and w[0][:1] in "Cc" and len(w) >= 4 and any(COMPARATOR_NET.match(n) for n in w[1:3]):
            removed += 1
            continue
        out.append(line)
    if not removed:
        raise WhatIfError("no capacitor on a comparator net: not the slice's C-only extraction")
    return "\n".join(out) + "\n", removed


def strip_view(run):
    """After the pex stage: the comparators' wire C out of the run's C-only extraction."""
    p = Path(run) / "pex" / "spine_pex_c.spice"
    if not p.is_file():
        raise WhatIfError(f"{p}: no C-only extraction to edit")
    text, n = strip_comparator_wire(p.read_text())
    p.write_text(text)
    return f"removed {n} capacitors on comparator nets from {p.name}"


VIEW_EDITS = {"strip_comparator_wire": strip_view}

CMP_ROWS = ("cmp_decision_time", "cmp_kickback")
MC_ROWS = ("margin", "mc_read_errors", "pattern_errors")

WHATIFS = {
    "as_drawn": dict(
        why="the design in force, run the same way as the what-ifs beside it",
        stages=TO_CMP, rows=CMP_ROWS),
    "cmp_out_stage_2x": dict(
        why="attempt on cmp_decision_time: SR latch and output inverters twice as wide",
        sizes=both_kinds(OUT_STAGE), stages=TO_CMP, rows=CMP_ROWS),
    "cmp_regen_2x": dict(
        why="attempt: as cmp_out_stage_2x, and the StrongARM's cross-coupled pair and reset "
            "pfets twice as wide",
        sizes=both_kinds({**OUT_STAGE, **REGEN}), stages=TO_CMP, rows=CMP_ROWS),
    "cmp_all_2x": dict(
        why="attempt: as cmp_regen_2x, and the StrongARM's input pair and tail twice as wide",
        sizes=both_kinds({**OUT_STAGE, **REGEN, **LATCH}), stages=TO_CMP, rows=CMP_ROWS),
    "cmp_no_wire": dict(
        why="cause: the comparators' wire C (internal nodes and outputs) taken out of the "
            "extraction, devices and the lines' own C kept",
        view=("pex", "strip_comparator_wire"), stages=TO_CMP, rows=CMP_ROWS),
    "late_sense": dict(
        why="cause: sense enable 3.5 ns after the word line instead of 1.8 (the lines nearer "
            "their settled values; the read period 10 ns instead of 8, so the outputs are "
            "sampled after they settle), Monte Carlo of 40 seeds at the two corners whose margin "
            "misses in the long form",
        sizes={"timing.wl_to_sae": 3.5, "timing.period": 10.0},
        spec={"mc_short_corners": "[[tt, 125], [ss, 125]]",
              "cmp_short_corners": "[[tt, 125], [ss, 125]]",
              "short_corners": "[[tt, 125], [ss, 125]]",
              "monte_carlo": "{seeds_long: 40, seeds_short: 40, first_seed: 1}"},
        stages=TO_CMP + ("bench", "mc"), rows=MC_ROWS),
}


def make_copy(name, out):
    """OUT/NAME/tree: a copy of agquar/ with this what-if's value edits."""
    w = WHATIFS[name]
    tree = Path(out) / name / "tree"
    shutil.rmtree(tree, ignore_errors=True)
    shutil.copytree(ROOT / "agquar", tree / "agquar",
                    ignore=shutil.ignore_patterns("__pycache__"))
    for rel, edit, values in (("agquar/design/sizes.yaml", set_sizes, w.get("sizes", {})),
                              ("agquar/spec/spec.yaml", set_spec, w.get("spec", {}))):
        p = tree / rel
        text = p.read_text()
        for k, v in values.items():
            text = edit(text, k, v)
        p.write_text(text)
    return tree


def run_stage(tree, run, image, stage):
    env = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
           "OMP_NUM_THREADS": "1"}
    p = subprocess.run([sys.executable, "-m", "agquar.flow", "--run", str(run), "--image",
                        str(image), stage], cwd=tree, env=env, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if p.returncode not in (0, 1):
        last = (p.stdout.strip().splitlines() or ["(no output)"])[-1]
        raise WhatIfError(f"{run}: stage {stage} exited {p.returncode}: {last}")
    return p.stdout


def run(name, out, image=DEFAULT_IMAGE):
    """Copy, edit, run the stages; OUT/NAME/summary.md.  Returns the summary text."""
    if name not in WHATIFS:
        raise WhatIfError(f"no what-if {name!r} (known: {', '.join(WHATIFS)})")
    w = WHATIFS[name]
    tree = make_copy(name, out)
    rundir = (Path(out) / name / "run").resolve()
    shutil.rmtree(rundir, ignore_errors=True)
    log, notes = [], []
    for stage in w["stages"]:
        log.append(run_stage(tree, rundir, Path(image).resolve(), stage))
        if w.get("view") and w["view"][0] == stage:
            notes.append(VIEW_EDITS[w["view"][1]](rundir))
    (Path(out) / name / "flow.log").write_text("".join(log))
    text = summary(name, rundir, notes)
    (Path(out) / name / "summary.md").write_text(text)
    return text


def summary(name, rundir, notes=()):
    """Markdown: the what-if, its run id and its rows at each corner (from the run's figures)."""
    w = WHATIFS[name]
    m = json.loads((rundir / "manifest.json").read_text())
    figs = {}
    for f in sorted((rundir / "figures").glob("*.json")):
        for r in json.loads(f.read_text())["figures"]:
            if r["row"] in w["rows"]:
                figs.setdefault(r["row"], {})[r["corner"]] = r["value"]
    missing = [r for r in w["rows"] if r not in figs]
    if missing:
        raise WhatIfError(f"{rundir}: no figures for {', '.join(missing)}")
    corners = sorted({c for v in figs.values() for c in v})
    lines = [f"## what-if {name} (run {m['run_id']})", "", w["why"] + ".", ""]
    lines += [f"- {n}" for n in notes]
    lines += ["", "| row | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for row in w["rows"]:
        cells = [figs[row].get(c) for c in corners]
        lines.append(f"| {row} | " + " | ".join(
            "-" if v is None else f"{v:.4g}" for v in cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("names", nargs="+", choices=list(WHATIFS))
    ap.add_argument("--out", default=str(ROOT / "build" / "whatif"))
    ap.add_argument("--image", default=str(DEFAULT_IMAGE))
    a = ap.parse_args(argv)
    try:
        texts = []
        for n in a.names:
            texts.append(run(n, a.out, a.image))
            print(texts[-1], flush=True)
        Path(a.out, "whatif.md").write_text("\n".join(texts))
    except (WhatIfError, OSError, json.JSONDecodeError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
