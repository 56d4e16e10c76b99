"""Comparator and decoder benches: fixed-seed Monte Carlo offset, delay, energy, hold, shortest
sense-enable pulse, and the Gray decoder's truth table.

cmp_lvt (preamp with an lvt input pair, NMOS StrongARM latch, NAND SR latch) serves ref_r01, cmp_nvt
(the same with a native nfet_03v3_nvt input pair) ref_r12 and ref_r23; the preamp's enable (en)
is tied to vdd in these cell benches.  The margin row no longer uses them: it takes the offsets
in the read path itself (insitu.py).  Both are netlisted from their xschem schematics
with sizes from agquar/design/sizes.yaml, and carry the extracted slice's wire C (WIRE_FF) and a
20 fF load on t and tb, so the cell benches predict the extracted delays.
Every stimulus drives inp (the reference) and inn (the data line); t must be 1 iff inn < inp.

offset_mc     the kit's ``<corner>_mm`` section; per seed ``setseed s`` / ``mc_source`` (the first,
              unseeded parse is never analysed) and a binary search of d = v(inp) - v(inn), each
              step clocked as the read clocks it (OFF, off_clock: a decision before the measured
              one, t read a period after it; templates/cmp_offset.cir.j2). The offset of
              a seed is the d at which t flips; mean and sample sigma per comparator, reference
              common mode and corner. ``mismatch=False`` + ``t_init`` give the systematic offset
              for either previous decision (hysteresis); ``src`` puts a source R/C on the inputs
              (kickback).
transient     nominal models, +-vd about each common mode, six decisions with the inputs changing
              while sae is low (templates/cmp_tran.cir.j2): delay from sae rise (50 %) to t and tb
              both past 50 %, right decision, t held through reset, glitches on repeated
              decisions, energy per decision (vdd, minus the reset-phase leakage over the bench
              period, plus the sae line's charge x VDD), leakage, kickback charge on each input.
sae_min_width shortest sae pulse after which t holds the right +-vd decision (templates/cmp_sae.cir.j2).
decoder_tran  gray_dec through every level and one-level step with 10 fF loads (templates/gray_dec.cir.j2).

The benches add drain/source junction estimates (kit template: AD = W * 0.29 um, PD = 2 (W + 0.29))
and the wire C to the numeric netlist, since the LVS-form netlist carries neither; in the slice,
layout extraction replaces both.
At most ``--jobs`` (3) ngspice runs at a time, one thread each, each in its own folder
(rundir/<kind>/<run name>/, run_folder).  A bench that cannot run fails: a log without AGQ_DONE
or with a failure word, a missing or unparsed measure (glitches included), a search at its
limit, or fewer than two seeds for a sigma raises BenchError; a decision or decoder edge that
did not happen leaves its delay None, which no check passes.
Supply, corners, temperatures and seeds come from the spec (agquar/spec/conditions.py): the long
form runs the transient benches at every process x temperature, the short form at the spec's
short corners; the Monte Carlo runs at the short corners in both forms.

    python3 -m agquar.benches.cmp_offset --seeds 40 --out build/h4/cmp.json        # full (~35 min)
    python3 -m agquar.benches.cmp_offset --short --out build/h4/cmp_short.json     # CI form (~3 min)
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import statistics
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from . import ngspice
from ..cells.schematic import load_sizes, netlist
from ..spec import conditions

REPO = Path(__file__).resolve().parents[2]
CELLS_DIR = REPO / "agquar" / "cells"
TEMPLATES = Path(__file__).resolve().parent / "templates"

# design ranges of the three references (V): min, nominal, max over all corners
REFS = {"r01": (0.95, 1.05, 1.15), "r12": (0.65, 0.75, 0.85), "r23": (0.35, 0.45, 0.60)}
CELL_REFS = {"cmp_lvt": ("r01",), "cmp_nvt": ("r12", "r23")}
REF_CELL = {r: c for c, rs in CELL_REFS.items() for r in rs}

# stimulus (bench values, not design sizes)
C_OUT = 20e-15          # load on t and tb (decoder gates and wire: 5-33 fF in the extracted slice)
# Wire C (fF, to vss) that the extracted slice puts on each comparator's internal nets (Magic C,
# build of the spine slice, rounded and made symmetric so it adds no offset); the benches add it
# so that the cell predicts the extracted delay.  Every device sits in one row over a routing
# channel, so even a local net carries its track and the stubs across the channel.
WIRE_FF = {
    "cmp_lvt": {"an": 15, "ap": 15, "lp": 22, "ln": 22, "dp": 12, "dn": 12, "ptail": 14,
                "ltail": 7, "x": 22, "xb": 22, "xm": 2, "xbm": 2},
    "cmp_nvt": {"an": 15, "ap": 15, "lp": 22, "ln": 22, "dp": 12, "dn": 12, "ptail": 14,
                "ltail": 7, "x": 22, "xb": 22, "xm": 2, "xbm": 2},
}
T_EDGE = 50e-12         # sae edge
# Offset search: each step clocks the comparator as the read does (sae_width high every period,
# sizes.yaml timing) for `pre` decisions on the same input, then reads t one period after the last
# decision's sae edge.  A comparator decided once sits in the state a read finds it in (dp/dn
# near 0.55-0.6 V after the equaliser, not at the 1.0 V of the DC operating point); started
# from the operating point, the offsets came out ~1.4x smaller than in the clocked state
# (found by the cross-check, agquar/benches/xcheck/, tt 27 ref_r01: sigma 9.2
# against 13.3 mV).  The offset still depends on the decisions before it: 1, 2 and 4 of them
# gave sigma 13.3, 12.3 and 12.0 mV (tt 27 ref_r01, 8 seeds), and at ss 125 the same-input
# search gave 22.0 mV where the cross-check's up-and-down ramp gave 19.8.  So the search forces
# the decision before the measured one to each side in turn (a full-scale input that ends half a
# period before it) and takes the mean of the two trip points, as the ramp's mean of its up and
# down flips does: the offset without the comparator's memory, whose half-width is kept apart
# (hysteresis_mV).  The offset in the read path itself is measured in situ (benches/insitu.py).  The search
# spans +-150 mV (the forced decision uses the same step): at ss 125 seed 22's cmp_n at ref_r01,
# after a forced t = 0, did not flip within +-60 mV.
OFF = dict(t_sae=0.2e-9, t_step=5e-12, vmax=0.15, niter=11, pre=1)


def off_clock(timing, pre):
    """sae period, width and the stop time (s) of one offset search step with `pre` decisions
    before the measured one; `timing` is sizes.yaml's (ns)."""
    period, width = 1e-9 * timing["period"], 1e-9 * timing["sae_width"]
    return dict(t_period=period, t_width=width, t_stop=OFF["t_sae"] + (pre + 1) * period,
                t_switch=OFF["t_sae"] + (pre - 0.5) * period)

TRAN = dict(t0=1e-9, t_high=4e-9, period=8e-9, t_step=2e-12)
PATTERN = (+1, -1, +1, +1, -1, -1)   # sign of v(inn) - v(inp) per cycle: -1 -> t = 1

BAD_LOG = ("aborted", "singular matrix", "Timestep too small", "could not find a valid modelname",
           "Error on line", "unknown subckt", "Unknown model", "no such vector",
           "interrupted")      # the transient point cap stopped a run short of its end

_env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                          trim_blocks=True, lstrip_blocks=True)
# every deck is bounded by count (agquar/benches/ngspice.py): Newton caps, transient points
_env.globals.update(count_limits=ngspice.count_limits(), tran_cap=ngspice.tran_cap)


BenchError = ngspice.BenchError     # one error class for every bench (old name kept for imports)
model_lib = ngspice.model_lib       # the kit's combined library; "nokit" when PDK_ROOT is missing


def add_diffusion(subckt: str, ldiff: float = 0.29) -> str:
    """Append junction area/perimeter estimates to each transistor line (bench use only)."""
    out = []
    for line in subckt.splitlines():
        m = re.search(r"\bW=([0-9.eE+-]+)", line)
        if line.startswith("X") and "sky130_fd_pr__" in line and m:
            w = float(m.group(1))
            a, p = w * ldiff, 2 * (w + ldiff)
            line += f" ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"
        out.append(line)
    return "\n".join(out) + "\n"


def add_wire(subckt: str, wire: dict) -> str:
    """Append a grounded C per internal net (fF) just before .ends (bench use only)."""
    caps = "".join(f"Cw_{net} {net} vss {c:g}f\n" for net, c in wire.items())
    head, sep, tail = subckt.rpartition(".ends")
    if not sep:
        raise BenchError("no .ends in the comparator netlist")
    return head + caps + sep + tail


def cell_subckt(cell: str, sizes: dict | None = None, diffusion: bool = True,
                wire: bool = True) -> str:
    """The comparator netlisted from its schematic, with junction estimates and, unless
    ``wire=False``, the extracted slice's wire C on its internal nets (WIRE_FF)."""
    sub = netlist(CELLS_DIR / f"{cell}.sch", sizes if sizes is not None else load_sizes())
    if diffusion:
        sub = add_diffusion(sub)
    return add_wire(sub, WIRE_FF[cell]) if wire else sub


_IN_USE: set = set()                 # run folders of the runs in progress in this process
_IN_USE_LOCK = threading.Lock()


def run_folder(rundir, name: str) -> Path:
    """The run's own folder, rundir/name: one folder per ngspice run, so that runs side by side
    never share a working folder (nor the files ngspice leaves in it)."""
    return Path(rundir) / name


def run_ngspice(deck: str, rundir: Path, name: str) -> str:
    """Run one deck single-threaded in its own folder (run_folder); return stdout+log.  Raise on
    a run that failed quietly, and on a second run given a folder a run in progress holds.
    (No wall-clock limit: every deck bounds its own work by count, e.g. niter, seeds.)"""
    folder = run_folder(rundir, name).resolve()
    with _IN_USE_LOCK:
        if folder in _IN_USE:
            raise BenchError(f"{folder}: another run in progress uses this folder")
        _IN_USE.add(folder)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        cir = folder / f"{name}.cir"
        cir.write_text(deck)
        env = dict(os.environ, OMP_NUM_THREADS="1")
        try:
            p = subprocess.run(["ngspice", "-b", cir.name], cwd=folder, env=env,
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise BenchError(f"{cir}: ngspice not found on PATH") from None
        text = p.stdout + "\n" + p.stderr
        (folder / f"{name}.log").write_text(text)
    finally:
        with _IN_USE_LOCK:
            _IN_USE.discard(folder)
    check_log(text, p.returncode, folder / f"{name}.log")
    return text


def check_log(text: str, returncode: int, where) -> None:
    """Raise BenchError unless the run exited 0, printed AGQ_DONE and shows no BAD_LOG word."""
    bad = [w for w in BAD_LOG if w in text]
    if returncode != 0 or bad or "AGQ_DONE" not in text:
        raise BenchError(f"{where}: ngspice run failed (exit {returncode}, "
                         f"{bad or 'no AGQ_DONE'})")


def _stats(xs: list[float]) -> dict:
    if len(xs) < 2:
        raise BenchError(f"{len(xs)} offsets: a sample sigma needs two or more seeds")
    mean = statistics.fmean(xs)
    sigma = statistics.stdev(xs)
    return {"n": len(xs), "mean_mV": 1e3 * mean, "sigma_mV": 1e3 * sigma,
            "three_sigma_mV": 3e3 * sigma,
            "worst_abs_mean_plus_3sigma_mV": 1e3 * (abs(mean) + 3 * sigma),
            "min_mV": 1e3 * min(xs), "max_mV": 1e3 * max(xs)}


def _subckt_lib(cell, sizes, subckt, lib):
    """The cell's netlist and the model library, unless given (decks rendered without a kit)."""
    return (subckt if subckt is not None else cell_subckt(cell, sizes),
            lib if lib is not None else model_lib())


def offset_deck(cell: str, vcm: float, corner: str, temp: float, seeds, sizes: dict | None = None,
                src: dict | None = None, mismatch: bool = True, t_init: int = 0,
                subckt: str | None = None, lib=None, pre: int | None = None,
                prev_t: int | None = None) -> str:
    """The Monte Carlo offset deck at the spec's supply (see offset_mc)."""
    subckt, lib = _subckt_lib(cell, sizes, subckt, lib)
    off = dict(OFF, pre=OFF["pre"] if pre is None else int(pre))
    if prev_t is not None and off["pre"] < 1:
        raise ValueError("a forced previous decision needs pre >= 1")
    return _env.get_template("cmp_offset.cir.j2").render(
        cell=cell, subckt=subckt, lib=lib, section=f"{corner}_mm" if mismatch else corner,
        temp=temp, vdd=conditions.VDD, vcm=vcm, seeds=[int(s) for s in seeds], c_out=C_OUT,
        t_edge=T_EDGE, src=src, t_init=int(t_init), prev_t=prev_t, **off,
        **off_clock((sizes or load_sizes())["timing"], off["pre"]))


def offset_mc(cell: str, vcm: float, corner: str, temp: float, seeds, rundir,
              sizes: dict | None = None, name: str | None = None, src: dict | None = None,
              mismatch: bool = True, t_init: int = 0, pre: int | None = None,
              prev: str | int | None = "both") -> dict:
    """Input offsets (V, + means t needs v(inp) - v(inn) above it) for each seed.

    ``prev="both"`` (default): the mean of two searches whose decision before the measured one is
    forced to t = 0 and to t = 1 (OFF); ``hysteresis_mV`` is half their difference.  ``prev`` 0 or
    1: that one search; ``None``: the decisions before run on the searched input itself.
    ``src`` = dict(r_inp, c_inp, r_inn, c_inn) puts a source impedance on the inputs (kickback);
    ``mismatch=False`` uses the plain corner section (systematic offset only); ``t_init`` is the
    decision held in the SR latch at the start (with ``pre=0`` the one just before the measured
    decision); ``pre`` decisions come first (default OFF["pre"], as the read clocks it).
    """
    seeds = [int(s) for s in seeds]
    name = name or f"off_{cell}_{corner}_{temp}_{vcm:g}"
    t0 = time.time()
    if prev == "both":
        lo, hi = (_search(cell, vcm, corner, temp, seeds, rundir, sizes, f"{name}_prev{p}", src,
                          mismatch, t_init, pre, p) for p in (0, 1))
        offs = [(a + b) / 2 for a, b in zip(lo, hi)]
        hyst = [(b - a) / 2 for a, b in zip(lo, hi)]
    else:
        offs = _search(cell, vcm, corner, temp, seeds, rundir, sizes, name, src, mismatch,
                       t_init, pre, prev)
        hyst = None
    out = {"cell": cell, "vcm": vcm, "corner": corner, "temp": temp, "seeds": seeds,
           "offsets_mV": [round(1e3 * o, 4) for o in offs],
           "resolution_mV": 1e3 * OFF["vmax"] / 2 ** (OFF["niter"] - 1),
           "runtime_s": round(time.time() - t0, 1)}
    if hyst is not None:
        out["hysteresis_mV"] = [round(1e3 * h, 4) for h in hyst]
    out.update(_stats(offs))
    return out


def _search(cell, vcm, corner, temp, seeds, rundir, sizes, name, src, mismatch, t_init, pre,
            prev_t):
    """One bisection deck: the trip point (V) of each seed."""
    deck = offset_deck(cell, vcm, corner, temp, seeds, sizes, src, mismatch, t_init, pre=pre,
                       prev_t=prev_t)
    log = run_ngspice(deck, Path(rundir), name)
    got = {int(a): float(b) for a, b in re.findall(r"AGQ_SEED (\d+) OFFSET (\S+)", log)}
    if sorted(got) != sorted(seeds):
        raise BenchError(f"{name}: offsets for seeds {sorted(got)}, expected {seeds}")
    res = OFF["vmax"] / 2 ** (OFF["niter"] - 1)
    sat = [s for s in seeds if abs(got[s]) > OFF["vmax"] - res]
    if sat:
        raise BenchError(f"{name}: offset search hit its +-{OFF['vmax']} V limit for seeds {sat}")
    return [got[s] for s in seeds]


def _pwl(vd: float) -> str:
    pts, tr = [(0.0, PATTERN[0] * vd)], 0.1e-9
    for k in range(1, len(PATTERN)):
        tk = TRAN["t0"] + k * TRAN["period"]
        tchg = tk - 0.5 * (TRAN["period"] - TRAN["t_high"])   # middle of the reset phase
        pts += [(tchg, PATTERN[k - 1] * vd), (tchg + tr, PATTERN[k] * vd)]
    return " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)


def _meas(log: str, where="log") -> dict:
    """{measure: value} of a log (or one block of it).  A measure whose value is not a finite
    number, or one given twice, raises: an unparsed line is never dropped."""
    vals = {}
    for m in re.finditer(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)", log, re.M):
        name, text = m.group(1), m.group(2)
        try:
            x = float(text)
        except ValueError:
            x = math.nan
        if not math.isfinite(x):
            raise BenchError(f"{where}: measure {name} = {text!r} is not a finite number")
        if name in vals:
            raise BenchError(f"{where}: measure {name} twice")
        vals[name] = x
    return vals


def _need(m: dict, names, where) -> None:
    """Raise BenchError naming the measures of `names` missing from `m`."""
    missing = [n for n in names if n not in m]
    if missing:
        raise BenchError(f"{where}: measures missing {missing[:6]}")


def tran_deck(cell: str, cms, corner: str, temp: float, vd: float = 0.02,
              sizes: dict | None = None, src: dict | None = None, subckt: str | None = None,
              lib=None) -> str:
    """The nominal transient deck at the spec's supply (see transient)."""
    cms = [float(c) for c in cms]
    subckt, lib = _subckt_lib(cell, sizes, subckt, lib)
    return _env.get_template("cmp_tran.cir.j2").render(
        cell=cell, subckt=subckt, lib=lib, section=corner, temp=temp, vdd=conditions.VDD, vd=vd,
        cms=cms, vcm0=cms[0], pattern=PATTERN, pwl=_pwl(vd), c_out=C_OUT, t_edge=T_EDGE,
        t_stop=TRAN["t0"] + len(PATTERN) * TRAN["period"], src=src, **TRAN)


def transient(cell: str, cms, corner: str, temp: float, rundir, vd: float = 0.02,
              sizes: dict | None = None, name: str | None = None,
              src: dict | None = None) -> list[dict]:
    """Nominal transient at each common mode in ``cms``; one dict per common mode."""
    cms = [float(c) for c in cms]
    n = len(PATTERN)
    vdd = conditions.VDD
    deck = tran_deck(cell, cms, corner, temp, vd, sizes, src)
    name = name or f"tran_{cell}_{corner}_{temp}"
    log = run_ngspice(deck, Path(rundir), name)
    return transient_results(log, cell, corner, temp, cms, vd, run_folder(rundir, name))


def repeated_cycles() -> list[int]:
    """Cycles k (1-based) whose decision repeats the one before: glitches are measured there."""
    return [k for k in range(2, len(PATTERN) + 1) if PATTERN[k - 1] == PATTERN[k - 2]]


def transient_results(log: str, cell: str, corner: str, temp: float, cms, vd: float,
                      where="transient") -> list[dict]:
    """One dict per common mode from a transient deck's log.  Every level, hold, glitch, charge
    and current measure of the template must be there (a missing or unparsed one raises); a
    delay whose crossing did not happen (the output did not turn) stays None, which no check
    passes."""
    n = len(PATTERN)
    vdd = conditions.VDD
    blocks = re.split(r"AGQ_CM \d+ \S+", log)[1:]
    if len(blocks) != len(cms):
        raise BenchError(f"{where}: {len(blocks)} result blocks for {len(cms)} common modes")
    repeats = repeated_cycles()
    if not repeats:
        raise BenchError("PATTERN repeats no decision: no glitch is measured")
    results = []
    for cm, blk in zip(cms, blocks):
        at = f"{where} (common mode {cm:g} V)"
        m = _meas(blk, at)
        _need(m, [f"c{k}_{x}" for k in range(1, n + 1) for x in ("t", "tb", "th")]
              + [f"c{k}_{x}" for k in repeats for x in ("gmax", "gmin", "gbmax", "gbmin")]
              + ["q_vdd", "q_sae", "q_kick_inn", "q_kick_inp", "i_static"], at)
        r = {"cell": cell, "corner": corner, "temp": temp, "vcm": cm, "vd": vd,
             "decisions_ok": True, "hold_ok": True, "cycles": []}
        delays, glitches = [], []
        for k in range(1, n + 1):
            want_t = PATTERN[k - 1] < 0
            vt, vtb, vth = m[f"c{k}_t"], m[f"c{k}_tb"], m[f"c{k}_th"]
            ok = (vt > 0.9 * vdd and vtb < 0.1 * vdd if want_t else vt < 0.1 * vdd and vtb > 0.9 * vdd)
            hold = vth > 0.9 * vdd if want_t else vth < 0.1 * vdd
            cyc = {"k": k, "t_expected": int(want_t), "t": vt, "tb": vtb, "t_after_sae_fall": vth,
                   "ok": bool(ok), "hold": bool(hold)}
            if k > 1 and PATTERN[k - 1] != PATTERN[k - 2]:
                dt, dtb = m.get(f"c{k}_dt"), m.get(f"c{k}_dtb")
                cyc["delay_t_ps"] = None if dt is None else 1e12 * dt
                cyc["delay_tb_ps"] = None if dtb is None else 1e12 * dtb
                delays.append(None if dt is None or dtb is None else max(dt, dtb))
            if k in repeats:        # a repeated decision: t and tb must not glitch
                if want_t:
                    g = max(vdd - m[f"c{k}_gmin"], m[f"c{k}_gbmax"])
                else:
                    g = max(m[f"c{k}_gmax"], vdd - m[f"c{k}_gbmin"])
                cyc["glitch_mV"] = 1e3 * g
                glitches.append(1e3 * g)
            r["decisions_ok"] &= bool(ok)
            r["hold_ok"] &= bool(hold)
            r["cycles"].append(cyc)
        r["delay_ps"] = None if (not delays or None in delays) else 1e12 * max(delays)
        r["glitch_mV"] = max(glitches)
        r["energy_vdd_fJ"] = -1e15 * vdd * m["q_vdd"] / (n - 1)
        r["energy_sae_fJ"] = -1e15 * vdd * m["q_sae"]
        r["energy_fJ"] = r["energy_vdd_fJ"] + r["energy_sae_fJ"]
        for side in ("inn", "inp"):   # charge the input takes in the first 0.3 ns of sae high
            r[f"kick_{side}_fC"] = -1e15 * m[f"q_kick_{side}"]
        r["i_static_nA"] = -1e9 * m["i_static"]
        # per decision without the leakage of this bench's long period
        r["energy_dyn_fJ"] = r["energy_fJ"] - 1e15 * vdd * (-m["i_static"]) * TRAN["period"]
        results.append(r)
    return results


SAE_W_MAX = 3e-9      # s, the longest sae pulse the shortest-pulse search tries


def sae_deck(cell: str, vcm: float, corner: str, temp: float, vd: float = 0.02,
             sizes: dict | None = None, subckt: str | None = None, lib=None) -> str:
    """The shortest-sae-pulse deck at the spec's supply (see sae_min_width)."""
    subckt, lib = _subckt_lib(cell, sizes, subckt, lib)
    return _env.get_template("cmp_sae.cir.j2").render(
        cell=cell, subckt=subckt, lib=lib, section=corner, temp=temp, vdd=conditions.VDD, vd=vd,
        vcm=vcm, c_out=C_OUT, t_edge=T_EDGE, w_max=SAE_W_MAX, niter=9, t_step=2e-12,
        t_stop=9.5e-9)


def sae_min_width(cell: str, vcm: float, corner: str, temp: float, rundir, vd: float = 0.02,
                  sizes: dict | None = None, name: str | None = None) -> dict:
    """Shortest sae pulse (50 % to 50 %) after which t holds the right value, both directions."""
    deck = sae_deck(cell, vcm, corner, temp, vd, sizes)
    name = name or f"sae_{cell}_{corner}_{temp}_{vcm:g}"
    log = run_ngspice(deck, Path(rundir), name)
    where = run_folder(rundir, name) / f"{name}.log"
    found = re.findall(r"AGQ_SAEMIN (-?\d+) (\S+)", log)
    got = {int(a): _meas(f"w = {b}", where)["w"] for a, b in found}
    if len(found) != 2 or sorted(got) != [-1, 1]:
        raise BenchError(f"{where}: results {found}, want one for each direction")
    w = max(got.values())
    if w > SAE_W_MAX:       # the search never held: hi stayed at w_max (undecided)
        raise BenchError(f"{where}: the shortest sae pulse search reached its "
                         f"{1e9 * SAE_W_MAX:g} ns limit")
    return {"cell": cell, "corner": corner, "temp": temp, "vcm": vcm, "vd": vd,
            "sae_min_ps": 1e12 * w, "limited": False,
            "sae_min_t_rise_ps": 1e12 * got[1], "sae_min_t_fall_ps": 1e12 * got[-1]}


GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}
DEC_LEVELS = (0, 1, 2, 3, 2, 1, 0, 2, 0, 3, 1, 3, 0)   # every level, and each one-level step


def decoder_deck(corner: str, temp: float, sizes: dict | None = None, c_load: float = 10e-15,
                 step: float = 2e-9, edge: float = 50e-12, subckt: str | None = None,
                 lib=None) -> str:
    """The gray_dec deck at the spec's supply, with one meas per output edge (see decoder_tran)."""
    vdd = conditions.VDD
    if subckt is None:
        subckt = add_diffusion(netlist(CELLS_DIR / "gray_dec.sch",
                                       sizes if sizes is not None else load_sizes()))
    bits = {"t1": lambda L: L >= 1, "t2b": lambda L: L < 2, "t3b": lambda L: L < 3}
    pwl = {}
    for net, f in bits.items():
        pts = [(0.0, vdd * f(DEC_LEVELS[0]))]
        for k in range(1, len(DEC_LEVELS)):
            pts += [(k * step, vdd * f(DEC_LEVELS[k - 1])), (k * step + edge, vdd * f(DEC_LEVELS[k]))]
        pwl[net] = " ".join(f"{t:.4g} {v:.4g}" for t, v in pts)
    t_stop = len(DEC_LEVELS) * step
    deck = _env.get_template("gray_dec.cir.j2").render(
        subckt=subckt, lib=lib if lib is not None else model_lib(), section=corner, temp=temp,
        vdd=vdd, pwl=pwl, levels=DEC_LEVELS, step=step, c_load=c_load, t_step=2e-12, t_stop=t_stop)
    # delays: one meas per output edge, 50 % of the input edge to 50 % of the output
    meas = []
    for k in range(1, len(DEC_LEVELS)):
        a, b = GRAY[DEC_LEVELS[k - 1]], GRAY[DEC_LEVELS[k]]
        for i, q in enumerate(("q1", "q0")):
            if a[i] != b[i]:
                tk = k * step + edge / 2
                meas.append(f"meas tran d{k}_{q} when v({q})={vdd / 2} td={tk:.6g} "
                            f"{'rise' if b[i] else 'fall'}=1")
    return deck.replace("meas tran e_vdd", "\n".join(meas) + "\nmeas tran e_vdd")


def decoder_tran(corner: str, temp: float, rundir, sizes: dict | None = None,
                 c_load: float = 10e-15, step: float = 2e-9, edge: float = 50e-12) -> dict:
    """Drive gray_dec through DEC_LEVELS; check q1 q0 per level and measure the worst delay."""
    vdd = conditions.VDD
    deck = decoder_deck(corner, temp, sizes, c_load, step, edge)
    name = f"dec_{corner}_{temp}"
    log = run_ngspice(deck, Path(rundir), name)
    return decoder_results(log, corner, temp, c_load, step, edge, run_folder(rundir, name))


def decoder_edges() -> list[tuple[int, str]]:
    """(step k, output) of every output edge DEC_LEVELS makes: each has its delay measure."""
    return [(k, q) for k in range(1, len(DEC_LEVELS)) for i, q in enumerate(("q1", "q0"))
            if GRAY[DEC_LEVELS[k - 1]][i] != GRAY[DEC_LEVELS[k]][i]]


def decoder_results(log: str, corner: str, temp: float, c_load: float = 10e-15,
                    step: float = 2e-9, edge: float = 50e-12, where="decoder") -> dict:
    """The decoder's rows, slowest edge and energy from its deck's log.  Every level and the
    energy measure must be there (else BenchError); an output edge that did not happen leaves
    the delay None (listed in `untimed`), which no check passes."""
    vdd = conditions.VDD
    m = _meas(log, where)
    _need(m, [f"s{k}_{q}" for k in range(len(DEC_LEVELS)) for q in ("q1", "q0")] + ["e_vdd"],
          where)
    rows, ok = [], True
    for k, L in enumerate(DEC_LEVELS):
        q1, q0 = m[f"s{k}_q1"], m[f"s{k}_q0"]
        got = (int(q1 > vdd / 2), int(q0 > vdd / 2))
        good = (got == GRAY[L] and min(abs(q1 - vdd / 2), abs(q0 - vdd / 2)) > 0.4 * vdd)
        ok &= bool(good)
        rows.append({"level": L, "q1": q1, "q0": q0, "want": "".join(map(str, GRAY[L])),
                     "ok": bool(good)})
    edges = decoder_edges()
    untimed = [f"d{k}_{q}" for k, q in edges if f"d{k}_{q}" not in m]
    delays = [m[f"d{k}_{q}"] - (k * step + edge / 2) for k, q in edges if f"d{k}_{q}" in m]
    return {"corner": corner, "temp": temp, "c_load_fF": c_load * 1e15, "ok": ok, "rows": rows,
            "delay_ps": 1e12 * max(delays) if delays and not untimed else None,
            "untimed": untimed,
            "energy_fJ": -1e15 * vdd * m["e_vdd"] / (len(DEC_LEVELS) - 1)}


def cms_for(cell: str, which: str = "all") -> list[float]:
    idx = {"nom": (1,), "ext": (0, 2), "all": (0, 1, 2)}[which]
    return [REFS[r][i] for r in CELL_REFS[cell] for i in idx]


def _where(r) -> str:
    return f"{r['corner']}/{r['temp']}"


def run_all(rundir, seeds, mc_corners=None, pvt=None, mc_cm="nom", jobs=3,
            sizes: dict | None = None, sae_cm="all") -> dict:
    """Every bench: MC offset, transient, shortest sae pulse, decoder; one JSON-able dict.
    Corners default to the spec's: Monte Carlo at the short corners, the rest at every
    process x temperature."""
    rundir = Path(rundir)
    mc_corners = conditions.corners(long=False) if mc_corners is None else list(mc_corners)
    pvt = conditions.corners(long=True) if pvt is None else list(pvt)
    typical = tuple(conditions.TYPICAL)
    sizes = sizes if sizes is not None else load_sizes()
    idx = {"nom": (1,), "ext": (0, 2), "all": (0, 1, 2)}[mc_cm]
    tasks = []
    for corner, temp in mc_corners:
        for ref, rng in REFS.items():
            for i in idx:
                tasks.append(("mc", ref, dict(cell=REF_CELL[ref], vcm=rng[i], corner=corner,
                                              temp=temp, seeds=seeds, rundir=rundir / "mc",
                                              sizes=sizes)))
    for corner, temp in pvt:
        for cell in CELL_REFS:
            tasks.append(("tran", None, dict(cell=cell, cms=cms_for(cell), corner=corner,
                                             temp=temp, rundir=rundir / "tran", sizes=sizes)))
            for vcm in cms_for(cell, sae_cm):
                tasks.append(("sae", None, dict(cell=cell, vcm=vcm, corner=corner, temp=temp,
                                                rundir=rundir / "sae", sizes=sizes)))
        tasks.append(("dec", None, dict(corner=corner, temp=temp, rundir=rundir / "dec",
                                        sizes=sizes)))
    fn = {"mc": offset_mc, "tran": transient, "sae": sae_min_width, "dec": decoder_tran}

    def work(t):
        kind, ref, kw = t
        try:
            r = fn[kind](**kw)
        except BenchError as e:   # keep the rest; report the miss
            return "error", {"kind": kind, "ref": ref, "args": {k: v for k, v in kw.items()
                                                                 if k not in ("sizes", "rundir", "seeds")},
                             "error": str(e)}
        if kind == "mc":
            r["ref"] = ref
        return kind, r

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        done = list(ex.map(work, tasks))
    errors = [r for k, r in done if k == "error"]
    mc = [r for k, r in done if k == "mc"]
    tran = [x for k, r in done if k == "tran" for x in r]
    sae = [r for k, r in done if k == "sae"]
    dec = [r for k, r in done if k == "dec"]
    summary = summarise(mc, tran, sae, dec, typical)
    summary["errors"] = len(errors)
    return {"vdd": conditions.VDD, "seeds": list(seeds), "errors": errors,
            "sizes": {k: sizes.get(k) for k in ("cmp_lvt", "cmp_nvt", "decoder")},
            "summary": summary, "offset": mc, "transient": tran, "sae_min": sae, "decoder": dec}



def _greatest(values):
    """The greatest of `values` (None when there are none); a None or NaN among them raises."""
    values = list(values)
    if any(v is None or not math.isfinite(v) for v in values):
        raise BenchError(f"a value to reduce is missing or not finite: {values}")
    return max(values) if values else None


def summarise(mc, tran, sae, dec, typical) -> dict:
    """Per comparator cell and for the decoder: every decision and hold right, the slowest
    decision (None when one is untimed, and where), the greatest glitch, dynamic energy,
    leakage, shortest sae pulse, offset sigma and |mean| + 3 sigma; the decoder's slowest edge
    (None when one is untimed)."""
    summary = {}
    for cell in CELL_REFS:
        ts = [t for t in tran if t["cell"] == cell]
        ms = [m for m in mc if m["cell"] == cell]
        ss = [x for x in sae if x["cell"] == cell]
        dl = [t["delay_ps"] for t in ts]
        timed = [t for t in ts if t["delay_ps"] is not None]
        slowest = max(timed, key=lambda t: t["delay_ps"]) if timed else None
        summary[cell] = {
            "all_decisions_ok": bool(ts) and all(t["decisions_ok"] for t in ts),
            "all_hold_ok": bool(ts) and all(t["hold_ok"] for t in ts),
            "worst_delay_ps": None if (None in dl or not dl) else max(dl),
            # where the slowest decision was (from the data, not assumed), and the untimed ones
            "worst_delay_at": None if slowest is None or None in dl else _where(slowest),
            "untimed_at": sorted({_where(t) for t in ts if t["delay_ps"] is None}),
            "worst_glitch_mV": _greatest(t["glitch_mV"] for t in ts),
            "energy_dyn_fJ_max": _greatest(t["energy_dyn_fJ"] for t in ts),
            "typical": "/".join(map(str, typical)),
            "energy_dyn_fJ_typical": {f"{t['vcm']:g}": round(t["energy_dyn_fJ"], 1)
                                      for t in ts if (t["corner"], t["temp"]) == typical},
            "i_static_nA_max": _greatest(t["i_static_nA"] for t in ts),
            "worst_sae_min_ps": _greatest(x["sae_min_ps"] for x in ss),
            "worst_sigma_mV": _greatest(m["sigma_mV"] for m in ms),
            "worst_abs_mean_plus_3sigma_mV": _greatest(m["worst_abs_mean_plus_3sigma_mV"]
                                                       for m in ms),
        }
    dd = [d["delay_ps"] for d in dec]
    summary["gray_dec"] = {"all_ok": bool(dec) and all(d["ok"] for d in dec),
                           "worst_delay_ps": None if (None in dd or not dd) else max(dd)}
    return summary


def _corner_text(cs) -> str:
    return ", ".join(f"{p} {t}" for p, t in cs)


def main(argv=None):
    short = conditions.corners(long=False)
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--seeds", type=int, default=None,
                    help=f"seeds {conditions.FIRST_SEED}.. (N of them; default the spec's long "
                         f"form, {conditions.SEEDS_LONG})")
    ap.add_argument("--short", action="store_true",
                    help=f"CI form: the spec's {conditions.SEEDS_SHORT} short-form seeds, MC and "
                         f"transient at the short corners ({_corner_text(short)}), MC at the "
                         f"nominal common mode")
    ap.add_argument("--mc-cm", choices=("nom", "ext", "all"), default="all")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--rundir", default=str(REPO / "build" / "cmp_bench"))
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    if a.seeds is None:
        seeds = conditions.seeds(long=not a.short)
    else:
        seeds = list(range(conditions.FIRST_SEED, conditions.FIRST_SEED + a.seeds))
    if a.short:
        res = run_all(a.rundir, seeds, short, short, "nom", a.jobs, sae_cm="ext")
    else:
        res = run_all(a.rundir, seeds, short, conditions.corners(long=True), a.mc_cm, a.jobs)
    text = json.dumps(res, indent=1)
    out = Path(a.out) if a.out else Path(a.rundir) / "cmp_bench.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(json.dumps(res["summary"], indent=1))
    for m in res["offset"]:
        print(f"{m['cell']:6s} {m['ref']} vcm {m['vcm']:.2f} {m['corner']} {m['temp']:>4}: "
              f"mean {m['mean_mV']:+.2f} mV sigma {m['sigma_mV']:.2f} mV "
              f"3sigma {m['three_sigma_mV']:.1f} mV (n={m['n']})")
    for x in res["sae_min"]:
        print(f"{x['cell']:6s} {x['corner']} {x['temp']:>4} vcm {x['vcm']:.2f}: shortest sae "
              f"{x['sae_min_ps']:.0f} ps")
    for d in res["decoder"]:
        print(f"gray_dec {d['corner']} {d['temp']:>4}: ok {d['ok']} delay {d['delay_ps']:.0f} ps")
    for t in res["transient"]:
        print(f"{t['cell']:6s} {t['corner']} {t['temp']:>4} vcm {t['vcm']:.2f}: delay "
              f"{t['delay_ps'] if t['delay_ps'] is None else round(t['delay_ps'])} ps, "
              f"E {t.get('energy_dyn_fJ', float('nan')):.1f} fJ (+leak {t.get('i_static_nA', 0):.0f} nA), "
              f"ok {t['decisions_ok']}, "
              f"hold {t['hold_ok']}")
    for e in res["errors"]:
        print(f"ERROR {e['kind']} {e['args']}: {e['error']}")
    print(f"wrote {out}")
    return 2 if res["errors"] else 0         # a bench that could not run: a run error


if __name__ == "__main__":
    raise SystemExit(main())
