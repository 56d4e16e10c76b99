"""Read-column benches: DC levels and references, fixed-seed mismatch, and a transient estimate.

One deck holds one data column per level (0..3) and the three reference branches, each built like
agquar/cells/column.py builds them (native nfet_03v3_nvt load, pfet_01v8_lvt precharge held off,
nfet_01v8_lvt mux passgate; the reference's mux replica has its gate at vdd) with an ammeter on
its vdd feed.  The selected bitline also carries rows-1 off cells of level-3 width (worst
bitline leakage); the unselected bitline a level-3 cell on the same word line.

    dc        operating point at a corner and temperatures -> levels and references (V), the
              six level-to-reference gaps and each branch's static current.  One ngspice run per
              process corner; the temperatures are swept inside it (option temp=...).
    mismatch  the same with the kit's <corner>_mm section: per seed setseed / mc_source / op
              (seeds 1..N; the first, unseeded parse is never analysed) -> per-seed results.
    tran      lumped line/bitline C from sizes.yaml timing (c_dl_ff, c_bl_ff): 'settle' = time
              from word line rise until each line stays within 10 mV of its final value;
              'cycle' = charge drawn from vdd in one read cycle of the sizes.yaml timing
              (precharge, word line for wl_to_sae + sae_width, then off to the end of the period).

ngspice exits 0 when an analysis fails, so every op is checked inside the deck (quit 3 on a
missing result) and the log is scanned for error words (agquar/benches/ngspice.py).

    python3 -m agquar.benches.column_dc dc --corners tt,ss,ff --temps -40,27,125 --out X.json
    python3 -m agquar.benches.column_dc mismatch --corners tt,ss --temps 27,-40 --seeds 20 --out X.json
    python3 -m agquar.benches.column_dc tran --corners tt,ss --temps 27,-40 --out X.json

Supply, default corners, temperatures and seeds are the spec's (agquar/spec/conditions.py): every
process x temperature, and the long form's seeds for mismatch.
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from ..cells.device import Device
from ..design import sizes as sizes_mod
from ..spec import conditions

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
LEVELS = (0, 1, 2, 3)
REFS = ("r01", "r12", "r23")
# (upper, lower) pairs in voltage order: level 0 is the highest line voltage
GAP_PAIRS = (("l0", "r01"), ("r01", "l1"), ("l1", "r12"), ("r12", "l2"), ("l2", "r23"),
             ("r23", "l3"))
ROWS = 16                 # bitline rows for the leakage load (4 now, 16 later: the worse one)
SETTLE_MV = 10.0
MAX_JOBS = 3              # at most three ngspice runs in parallel

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True)
# every deck is bounded by count (agquar/benches/ngspice.py): Newton caps, transient points
_env.globals.update(count_limits=ngspice.count_limits(), tran_cap=ngspice.tran_cap)


class ColumnBenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------------ netlist
def branches(sizes: dict, rows: int = ROWS) -> list[dict]:
    """Device lines of the 4 data columns and 3 reference branches."""
    ld, pc, mx, cl = sizes["load"], sizes["precharge"], sizes["mux"], sizes["cell"]
    out = []

    def common(name, line):
        feed = f"vdd_{name}"
        return [Device(f"{name}_load", "nfet_03v3_nvt", ld["w"], ld["l"], feed, "vdd", line, "vss"),
                Device(f"{name}_pre", "pfet_01v8_lvt", pc["w"], pc["l"], line, "pre_b", feed, "vdd")]

    for k in LEVELS:
        name, line, bl0, bl1 = f"l{k}", f"dl_l{k}", f"bl0_l{k}", f"bl1_l{k}"
        devs = common(name, line)
        devs += [Device(f"{name}_mux0", "nfet_01v8_lvt", mx["w"], mx["l"], line, "csel0", bl0, "vss"),
                 Device(f"{name}_mux1", "nfet_01v8_lvt", mx["w"], mx["l"], line, "csel1", bl1, "vss")]
        if k:
            devs.append(Device(f"{name}_cell", "nfet_01v8_lvt", cl["w"][k], cl["l"], bl0, "wl",
                               "vss", "vss"))
        devs += [Device(f"{name}_off{r}", "nfet_01v8_lvt", cl["w"][3], cl["l"], bl0, "wloff",
                        "vss", "vss") for r in range(1, rows)]
        devs.append(Device(f"{name}_cellu", "nfet_01v8_lvt", cl["w"][3], cl["l"], bl1, "wl",
                           "vss", "vss"))
        out.append(dict(name=name, kind="level", level=k, line=line, bitlines=[bl0, bl1],
                        devices=[d.spice() for d in devs]))
    for r in REFS:
        name, line, rbl = f"ref_{r}", f"ref_{r}", f"rbl_{r}"
        s = sizes["ref"][r]
        devs = common(name, line)
        devs += [Device(f"{name}_mux", "nfet_01v8_lvt", mx["w"], mx["l"], line, "vdd", rbl, "vss"),
                 Device(f"{name}_cell", "nfet_01v8_lvt", s["w"], s["l"], rbl, "rwl", "vss", "vss")]
        out.append(dict(name=name, kind="ref", ref=r, line=line, bitlines=[rbl],
                        devices=[d.spice() for d in devs]))
    return out


def _vectors(brs):
    return " ".join([f"v({b['line']})" for b in brs] + [f"i(vi_{b['name']})" for b in brs])


def dc_deck(sizes, corner, temps, seeds=None, rows=ROWS, lib=None):
    brs = branches(sizes, rows)
    return _env.get_template("column_dc.cir.j2").render(
        mode="mismatch" if seeds else "dc", section=f"{corner}_mm" if seeds else corner,
        temps=list(temps), seeds=list(seeds or []), rows=rows, lib=lib or ngspice.model_lib(),
        vdd=conditions.VDD, branches=brs, vectors=_vectors(brs), probe=f"v({brs[0]['line']})")


# ------------------------------------------------------------------------------------ results
def gaps(levels: list[float], refs: dict) -> dict:
    """Signed gaps (V) in voltage order; positive when the reference sits between its levels."""
    v = {f"l{k}": levels[k] for k in LEVELS} | dict(refs)
    return {f"{a}-{b}": v[a] - v[b] for a, b in GAP_PAIRS}


def _result(corner, temp, seed, vals, where="column log"):
    want = [f"v(dl_l{k})" for k in LEVELS] + [f"v(ref_{r})" for r in REFS] + \
        [f"i(vi_l{k})" for k in LEVELS] + [f"i(vi_ref_{r})" for r in REFS]
    missing = [k for k in want if k not in vals]
    if missing:
        raise ColumnBenchError(f"{where}: seed {seed} temp {temp}: no value of {missing}")
    levels = [vals[f"v(dl_l{k})"] for k in LEVELS]
    refs = {r: vals[f"v(ref_{r})"] for r in REFS}
    g = gaps(levels, refs)
    worst = min(g, key=g.get)                  # the smallest gap
    return dict(corner=corner, temp=temp, seed=seed, levels=levels, refs=refs,
                i_levels=[vals[f"i(vi_l{k})"] for k in LEVELS],
                i_refs={r: vals[f"i(vi_ref_{r})"] for r in REFS},
                gaps=g, gap_min=g[worst], gap_min_at=worst)


def parse_log(text: str, corner: str, source: str = "column log") -> list[dict]:
    """One result per `@@ seed s temp t` block, from its printed vectors; a vector line whose
    value is not a finite number, or a block that lacks a vector, is a run error naming the
    line (or the block)."""
    out, cur, key, start = [], None, None, 0
    for n, line in enumerate(text.splitlines(), 1):
        m = re.match(r"@@ (seed (\d+) temp (-?\d+(?:\.\d+)?)|done|miss.*)", line.strip())
        if m:
            if cur is not None:
                out.append(_result(corner, key[1], key[0], cur, f"{source}:{start}"))
            cur, key = None, None
            if m.group(2) is not None:
                cur, key, start = {}, (int(m.group(2)), float(m.group(3))), n
            elif line.strip().startswith("@@ miss"):
                raise ColumnBenchError(f"{source}:{n}: ngspice analysis missed: {line.strip()}")
            continue
        if cur is not None:
            mv = re.match(r"^\s*([vi]\([^)]+\))\s*=\s*(\S+)", line)
            if mv:
                try:
                    v = float(mv.group(2))
                except ValueError:
                    v = float("nan")
                if not np.isfinite(v):
                    raise ColumnBenchError(f"{source}:{n}: not a finite value: {line.strip()}")
                cur[mv.group(1).lower()] = v
    if cur is not None:
        raise ColumnBenchError(f"{source}:{start}: the last block has no end (`@@ done`)")
    return out


def _rundir(base, *parts):
    d = Path(base).joinpath(*[str(p) for p in parts])
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_dc(sizes=None, corner=None, temps=None, rundir="build/h3/column", rows=ROWS,
           seeds=None, name=None) -> list[dict]:
    """One ngspice run: every temperature (and every seed) at one process corner (default the
    spec's typical corner and temperature)."""
    sizes = sizes or sizes_mod.load()
    corner = conditions.TYPICAL[0] if corner is None else corner
    temps = (conditions.TYPICAL[1],) if temps is None else temps
    tag = name or ("mc" if seeds else "dc") + f"_{corner}"
    deck = dc_deck(sizes, corner, temps, seeds, rows)
    return run_deck(deck, _rundir(rundir, tag), corner, temps, seeds)


def run_deck(deck, rd, corner, temps, seeds=None) -> list[dict]:
    """Run a rendered column deck (dc_deck) in folder rd and read its results: one per
    temperature (and seed), in deck order; fewer, or no `@@ done`, is a run error."""
    log = ngspice.run(deck, rd, "column")
    res = parse_log(log, corner, f"{rd}/column.log")
    want = len(temps) * (len(seeds) if seeds else 1)
    if len(res) != want or "@@ done" not in log:
        raise ColumnBenchError(f"{rd}/column.log: {len(res)} results, expected {want}")
    for r in res:
        r["temp"] = int(r["temp"]) if float(r["temp"]).is_integer() else r["temp"]
    return res


def _pmap(fn, items, jobs=None):
    jobs = jobs or min(MAX_JOBS, int(os.environ.get("AGQUAR_JOBS", MAX_JOBS)))
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(items)))) as ex:
        return list(ex.map(fn, items))


def dc_corners(sizes=None, corners=None, temps=None, rundir="build/h3/column", rows=ROWS,
               seeds=None) -> list[dict]:
    """dc (or mismatch with seeds) over process corners in parallel; flat list of results.
    Default: the spec's processes and temperatures."""
    sizes = sizes or sizes_mod.load()
    corners = conditions.PROCESSES if corners is None else corners
    temps = conditions.TEMPS if temps is None else temps
    runs = _pmap(lambda c: run_dc(sizes, c, temps, rundir, rows, seeds), list(corners))
    return [r for rr in runs for r in rr]


def mc_summary(results: list[dict]) -> dict:
    """Per corner/temp: mean and sample sigma of each level, reference and gap over the seeds
    (two seeds at least: one has no sample sigma), each gap's smallest, and the smallest gap."""
    out = {}
    keys = sorted({(r["corner"], r["temp"]) for r in results}, key=str)
    for c, t in keys:
        rs = [r for r in results if (r["corner"], r["temp"]) == (c, t)]
        if len(rs) < 2:
            raise ColumnBenchError(f"mismatch {c}/{t}: {len(rs)} seed(s); the sample sigma "
                                   f"needs two at least")
        arr = lambda f: np.array([f(r) for r in rs])
        s = dict(n=len(rs))
        for k in LEVELS:
            a = arr(lambda r: r["levels"][k])
            s[f"l{k}"] = dict(mean=float(a.mean()), sigma=float(a.std(ddof=1)))
        for ref in REFS:
            a = arr(lambda r: r["refs"][ref])
            s[ref] = dict(mean=float(a.mean()), sigma=float(a.std(ddof=1)))
        for g in rs[0]["gaps"]:
            a = arr(lambda r: r["gaps"][g])
            s[g] = dict(mean=float(a.mean()), sigma=float(a.std(ddof=1)), min=float(a.min()))
        s["gap_min"] = float(min(r["gap_min"] for r in rs))
        out[f"{c}/{t}"] = s
    return out


# ------------------------------------------------------------------------------------ transient
def _pwl(pts):
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts)


def tran_deck(sizes, corner, temp, what="settle", c_scale=1.0, rows=ROWS, hold=20.0, lib=None):
    t = sizes["timing"]
    vdd = conditions.VDD
    e, tp = t["edge"], t["precharge"]
    if what == "settle":
        t_off, tstop = tp + hold, tp + hold
    elif what == "cycle":
        t_off, tstop = tp + t["wl_to_sae"] + t["sae_width"], t["period"]
    else:
        raise ValueError(what)
    pre = [(0, 0), (tp - e, 0), (tp, vdd)]                 # pre_b: low until just before wl
    wl = [(0, 0), (tp, 0), (tp + e, vdd)]
    if t_off < tstop:
        wl += [(t_off, vdd), (t_off + e, 0)]
    brs = branches(sizes, rows)
    vec = " ".join([f"v({b['line']})" for b in brs] + [f"v({bl})" for b in brs for bl in b["bitlines"]]
                   + [f"i(vi_{b['name']})" for b in brs])
    deck = _env.get_template("column_tran.cir.j2").render(
        what=what, section=corner, temp=temp, lib=lib or ngspice.model_lib(), vdd=vdd,
        pwl=dict(pre_b=_pwl(pre), wl=_pwl(wl)), branches=brs,
        c_dl_ff=t["c_dl_ff"] * c_scale, c_bl_ff=t["c_bl_ff"] * c_scale,
        step=min(t["step"], 0.01), tstop=tstop, out="tran.txt", vectors=vec)
    return deck, dict(t_wl=tp + e / 2, t_off=t_off, tstop=tstop, branches=brs, vdd=vdd)


def _load_waves(path):
    names = Path(path).read_text().split("\n", 1)[0].split()
    data = np.loadtxt(path, skiprows=1)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def run_tran(sizes=None, corner=None, temp=None, what="settle", c_scale=1.0,
             rundir="build/h3/column", rows=ROWS) -> dict:
    """Settle time (ns, word line 50 % to the last exit from a +-10 mV band around the final
    value) and charge / energy per branch over the run; 'cycle' uses the sizes.yaml timing.
    Default corner and temperature: the spec's typical."""
    sizes = sizes or sizes_mod.load()
    corner = conditions.TYPICAL[0] if corner is None else corner
    temp = conditions.TYPICAL[1] if temp is None else temp
    deck, info = tran_deck(sizes, corner, temp, what, c_scale, rows)
    rd = _rundir(rundir, f"tran_{what}_{corner}_{temp}_c{c_scale:g}")
    ngspice.run(deck, rd, "column_tran")
    w = _load_waves(rd / "tran.txt")
    tt = w["time"] * 1e9
    out = dict(corner=corner, temp=temp, what=what, c_scale=c_scale,
               c_dl_ff=sizes["timing"]["c_dl_ff"] * c_scale,
               c_bl_ff=sizes["timing"]["c_bl_ff"] * c_scale, branches={})
    for b in info["branches"]:
        v = w[f"v({b['line']})"]
        i = w[f"i(vi_{b['name']})"]
        q = float(np.trapezoid(i, w["time"]))
        rec = dict(energy_fj=q * info["vdd"] * 1e15, v_end=float(v[-1]))
        if what == "settle":
            final = v[-1]
            after = tt >= info["t_wl"]
            out_band = np.nonzero(after & (np.abs(v - final) > SETTLE_MV * 1e-3))[0]
            rec["settle_ns"] = float(tt[out_band[-1]] - info["t_wl"]) if len(out_band) else 0.0
            rec["i_end_ua"] = float(i[-1] * 1e6)
            rec["v_min_after_wl"] = float(v[after].min())
            rec["v_max_after_wl"] = float(v[after].max())
            rec["v_wl_plus"] = {f"{d:g}": float(np.interp(info["t_wl"] + d, tt, v))
                                for d in (0.5, 1.0, 1.5, 2.0, 3.0)}
        else:
            rec["v_sense"] = float(np.interp(info["t_wl"] + sizes["timing"]["wl_to_sae"], tt, v))
        out["branches"][b["name"]] = rec
    return out


def word_energy(cycle: dict, e_cmp_fj: float = 50.0, n_data: int = 8, n_cmp: int = 24) -> dict:
    """Energy of a 16-bit word from one 'cycle' run: n_data columns (all level 3 = worst, or the
    mean of the four levels) + the three reference branches + n_cmp comparator decisions."""
    b = cycle["branches"]
    e_lv = [b[f"l{k}"]["energy_fj"] for k in LEVELS]
    e_ref = sum(b[f"ref_{r}"]["energy_fj"] for r in REFS)
    e_cmp = n_cmp * e_cmp_fj
    worst = n_data * max(e_lv) + e_ref + e_cmp
    mean = n_data * float(np.mean(e_lv)) + e_ref + e_cmp
    return dict(e_level_fj=e_lv, e_refs_fj=e_ref, e_cmp_fj=e_cmp, worst_pj=worst / 1e3,
                mean_pj=mean / 1e3)


# ------------------------------------------------------------------------------------ CLI
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["dc", "mismatch", "tran"])
    ap.add_argument("--corners", default=",".join(conditions.PROCESSES))
    ap.add_argument("--temps", default=",".join(str(t) for t in conditions.TEMPS))
    ap.add_argument("--seeds", type=int, default=conditions.SEEDS_LONG,
                    help=f"mismatch: N seeds from {conditions.FIRST_SEED} (default: the spec's "
                         f"long form)")
    ap.add_argument("--rows", type=int, default=ROWS)
    ap.add_argument("--c-scale", type=float, default=1.0, help="tran: scale c_dl_ff and c_bl_ff")
    ap.add_argument("--rundir", default="build/h3/column")
    ap.add_argument("--sizes", default=None, help="sizes.yaml (default: the project's)")
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    corners = a.corners.split(",")
    temps = [int(t) for t in a.temps.split(",")]
    sizes = sizes_mod.load(a.sizes)
    try:
        if a.mode == "dc":
            res = dc_corners(sizes, corners, temps, a.rundir, a.rows)
            for r in res:
                print(f"{r['corner']} {r['temp']:>4}: levels " +
                      " ".join(f"{v:.3f}" for v in r["levels"]) + "  refs " +
                      " ".join(f"{r['refs'][x]:.3f}" for x in REFS) +
                      f"  gap_min {1e3 * r['gap_min']:.1f} mV ({r['gap_min_at']})")
            out = dict(mode="dc", results=res)
        elif a.mode == "mismatch":
            seeds = list(range(conditions.FIRST_SEED, conditions.FIRST_SEED + a.seeds))
            res = dc_corners(sizes, corners, temps, a.rundir, a.rows, seeds)
            summ = mc_summary(res)
            for k, s in summ.items():
                print(f"{k}: gap_min {1e3 * s['gap_min']:.1f} mV; sigma " +
                      " ".join(f"{n} {1e3 * s[n]['sigma']:.1f}" for n in
                               [f"l{k}" for k in LEVELS] + list(REFS)) + " mV")
            out = dict(mode="mismatch", seeds=seeds, summary=summ, results=res)
        else:
            items = [(c, t, w) for c in corners for t in temps for w in ("settle", "cycle")]
            res = _pmap(lambda x: run_tran(sizes, x[0], x[1], x[2], a.c_scale, a.rundir, a.rows),
                        items)
            for r in res:
                if r["what"] == "settle":
                    print(f"{r['corner']} {r['temp']:>4} settle (ns): " + " ".join(
                        f"{n} {b['settle_ns']:.2f}" for n, b in r["branches"].items()))
                else:
                    we = word_energy(r)
                    print(f"{r['corner']} {r['temp']:>4} cycle: word {we['worst_pj']:.2f} pJ "
                          f"(all level 3), {we['mean_pj']:.2f} pJ (mean level)")
                    r["word"] = we
            out = dict(mode="tran", c_scale=a.c_scale, results=res)
    except (ngspice.BenchError, ColumnBenchError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out["sizes"] = {k: sizes[k] for k in ("cell", "load", "precharge", "mux", "ref", "timing")}
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(out, indent=1, default=str))
    return 0


if __name__ == "__main__":
    sys.exit(main())
