"""Numpy model of the read column: each device's current from a small compact model, solved
against the native load for every level's data-line voltage.

Device model (one parameter set per device group, process corner and temperature), an EKV-style
charge interpolation written source-referenced (weak to strong inversion), with body effect,
a narrow-width threshold term, velocity saturation and channel-length modulation; bulk at vss:

    Vt    = vt0 + nw / W + gam (sqrt(0.8 + Vs) - sqrt(0.8))
    qf    = ln(1 + exp((Vgs - Vt) / (2 n Ut))),   qr = ln(1 + exp((Vgs - Vt - n Vds) / (2 n Ut)))
    I     = 2 n Ut^2 k (W - dW) (qf^2 - qr^2) (1 + lam Vds) / (1 + th 2 n Ut (qf - qr))

Groups: "lvt" (nfet_01v8_lvt at the cell L, source at vss: cells, ref_r12, ref_r23), "mux"
(the passgate at its W and L, source on the bitline: body effect), "r01" (nfet_01v8_lvt
W = cell.w1 at ref_r01's L) and "load" (nfet_03v3_nvt at the load W and L).  The
parameters are fitted once per corner and temperature to a few hundred ngspice DC points of lone
devices (`extract`: the lvt group at W 0.42, 1.0 and 3.0 only, so the model predicts the cell and
reference widths between them) and kept in column_model_params.json beside this file.  The
column itself is never simulated for the model: `solve` finds, for each branch, the bitline
voltage at which load, mux and cell carry one current (nested bisection), and `compare` holds
the result against column_dc's ngspice levels (the brief: within 15 %).

    python3 -m agquar.benches.column_model extract            # re-fit (3 ngspice runs)
    python3 -m agquar.benches.column_model compare --out X.json   # model vs ngspice, 9 corners

Supply, corners and temperatures are the spec's (agquar/spec/conditions.py).  The fit holds at
the supply it was made at (kept in the parameter JSON): a changed supply needs a re-fit.
"""
from __future__ import annotations

import argparse
import json
import sys
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import ngspice
from ..design import sizes as sizes_mod
from ..spec import conditions

HERE = Path(__file__).resolve().parent
PARAMS = HERE / "column_model_params.json"
KB_Q = 8.617333262e-5          # Boltzmann / q, V/K
LVT_FIT_W = (0.42, 1.0, 3.0)   # widths the lvt group is fitted at
NAMES = ("vt0", "gam", "nw", "n", "k", "dw", "th", "lam")
TOLERANCE = 0.15


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------ device model
def ids(p: dict, w, vg, vd, vs, temp):
    """Drain current (A) of one nfet with its bulk at 0 (vd >= vs); arrays broadcast."""
    ut = KB_Q * (temp + 273.15)
    w = np.asarray(w, float)
    vt = p["vt0"] + p["nw"] / w + p["gam"] * (np.sqrt(0.8 + vs) - np.sqrt(0.8))
    n = p["n"]
    qf = np.logaddexp(0.0, (vg - vs - vt) / (2 * n * ut))
    qr = np.logaddexp(0.0, (vg - vs - vt - n * (vd - vs)) / (2 * n * ut))
    weff = np.maximum(w - p["dw"], 1e-3)
    core = 2 * n * ut ** 2 * p["k"] * weff * (qf ** 2 - qr ** 2)
    return core * (1 + p["lam"] * (vd - vs)) / (1 + p["th"] * 2 * n * ut * np.abs(qf - qr))


# ------------------------------------------------------------------------------ extraction
def _extract_deck(sizes, corner, temps, lib):
    c, ld, r01 = sizes["cell"], sizes["load"], sizes["ref"]["r01"]
    vdd = conditions.VDD
    lines = [f"* column_model extraction: lone devices, {corner}",
             f'.lib "{lib}" {corner}', f".temp {temps[0]}", ".option noinit",
             f"Vg g 0 {vdd:g}", f"Vd d 0 {vdd / 2:g}", "Vs s 0 0", f"Vvdd vdd 0 {vdd:g}"]
    devs = [(f"lvt{i}", "nfet_01v8_lvt", w, c["l"]) for i, w in enumerate(LVT_FIT_W)]
    devs.append(("r01", "nfet_01v8_lvt", r01["w"], r01["l"]))
    devs.append(("mux", "nfet_01v8_lvt", sizes["mux"]["w"], sizes["mux"]["l"]))
    for name, model, w, l in devs:
        lines += [f"Vam_{name} d d_{name} 0",
                  f"X{name} d_{name} g s 0 sky130_fd_pr__{model} W={w:g} L={l:g} nf=1 m=1"]
    # the load as it sits in the column: drain and gate at vdd, source swept (node s)
    lines += ["Vam_load vdd d_load 0",
              f"Xload d_load vdd s 0 sky130_fd_pr__nfet_03v3_nvt W={ld['w']:g} L={ld['l']:g} nf=1 m=1"]
    names = [d[0] for d in devs] + ["load"]
    vec = "v(d) v(s) " + " ".join(f"i(vam_{n})" for n in names)
    lines += [ngspice.count_limits(),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for i, t in enumerate(temps):
        lines += [f"option temp={t}", f"dc vd 0 {vdd:g} 0.04 vs 0 {vdd:g} 0.1",
                  "if length(v(d)) < 10", "  quit 3", "end",
                  f"wrdata iv_{i}.txt {vec}", "destroy all"]
    lines += ['echo "@@ done"', "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _sweep(path, names):
    """The columns of one extraction sweep (wrdata with vector names), by lower-case name: every
    column a device group needs, each finite and of one length; else a run error naming the
    file."""
    try:
        hdr = Path(path).read_text().split("\n", 1)[0].split()
        with warnings.catch_warnings():          # an empty file: refused below, not warned of
            warnings.simplefilter("ignore", UserWarning)
            a = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as e:
        raise ModelError(f"{path}: unreadable sweep: {e}") from None
    want = ["v(d)", "v(s)"] + [f"i(vam_{n})" for n in names]
    hdr = [h.lower() for h in hdr]
    missing = [w for w in want if w not in hdr]
    if missing or a.shape[1] != len(hdr) or a.shape[0] < 10 or not np.isfinite(a).all():
        raise ModelError(f"{path}: sweep lacks {missing} or has {a.shape[0]} rows of "
                         f"{a.shape[1]} columns for {len(hdr)} names, or a value not finite")
    return {h: a[:, j] for j, h in enumerate(hdr)}


def _fit(vg, vd, vs, i_meas, w, temp, p0, fixed=None, imin=5e-7, vs_max=0.9):
    """Least squares in log current over the points that matter to the column (I > imin,
    Vs <= vs_max); parameters in `fixed` are held."""
    fixed = fixed or {}
    w = np.broadcast_to(np.asarray(w, float), np.shape(vd))
    m = (i_meas > imin) & (vd > vs + 1e-3) & (vs <= vs_max + 1e-9)
    vg, vd, vs, i_meas, w = (np.broadcast_to(vg, m.shape)[m], vd[m], vs[m], i_meas[m], w[m])
    keys = [k for k in NAMES if k not in fixed]
    sc = dict(vt0=0.3, gam=0.3, nw=0.02, n=1.0, k=1e-4, dw=0.05, th=1.0, lam=0.1)
    lo = dict(vt0=-1.0, gam=0.0, nw=-0.2, n=1.0, k=1e-7, dw=-0.2, th=0.0, lam=0.0)
    hi = dict(vt0=1.0, gam=1.5, nw=0.2, n=3.0, k=1e-2, dw=0.3, th=20.0, lam=2.0)
    scale = np.array([sc[k] for k in keys])

    def unpack(x):
        return dict(zip(keys, x * scale)) | fixed

    def res(x):
        return np.log(ids(unpack(x), w, vg, vd, vs, temp) + 1e-15) - np.log(i_meas)
    x0 = np.clip(np.array([p0[k] for k in keys]), [lo[k] for k in keys], [hi[k] for k in keys])
    sol = least_squares(res, x0 / scale, bounds=(np.array([lo[k] for k in keys]) / scale,
                                                 np.array([hi[k] for k in keys]) / scale))
    p = unpack(sol.x)
    p["rms_log_err"] = float(np.sqrt(np.mean(sol.fun ** 2)))
    p["max_log_err"] = float(np.max(np.abs(sol.fun)))
    p["points"] = int(m.sum())
    return {k: float(v) for k, v in p.items()}


def extract(sizes=None, corners=None, temps=None, rundir="build/h3/column_model",
            out=PARAMS) -> dict:
    """Run the lone-device sweeps and fit every group; write the parameter JSON.
    Default: the spec's processes and temperatures, at the spec's supply."""
    from concurrent.futures import ThreadPoolExecutor
    sizes = sizes or sizes_mod.load()
    corners = conditions.PROCESSES if corners is None else corners
    temps = conditions.TEMPS if temps is None else temps
    vdd = conditions.VDD
    lib = ngspice.model_lib()

    def one(corner):
        deck, names = _extract_deck(sizes, corner, temps, lib)
        rd = Path(rundir) / f"extract_{corner}"
        rd.mkdir(parents=True, exist_ok=True)
        log = ngspice.run(deck, rd, "extract")
        if "@@ done" not in log:
            raise ModelError(f"{rd}: extraction did not finish")
        fits = {}
        for i, t in enumerate(temps):
            col = _sweep(rd / f"iv_{i}.txt", names)
            vd, vs = col["v(d)"], col["v(s)"]
            vg = np.full_like(vd, vdd)
            # lvt group: all fit widths together (shared dW)
            vgs, vds_, vss_, ii, ww = [], [], [], [], []
            for j, w in enumerate(LVT_FIT_W):
                vgs.append(vg); vds_.append(vd); vss_.append(vs)
                ii.append(col[f"i(vam_lvt{j})"]); ww.append(np.full_like(vd, w))
            p0 = dict(vt0=0.4, gam=0.4, nw=0.0, n=1.4, k=3e-4, dw=0.05, th=1.0, lam=0.1)
            # cells (source at vss): the three fit widths together (shared dW, narrow-width term)
            lvt = _fit(*(np.concatenate(x) for x in (vgs, vds_, vss_, ii)), np.concatenate(ww),
                       t, p0, vs_max=0.0)
            # mux passgate (source = bitline, 0..0.9 V: body effect), at the mux width
            mux = _fit(vg, vd, vs, col["i(vam_mux)"], sizes["mux"]["w"], t, p0,
                       fixed=dict(dw=0.0, nw=0.0), imin=5e-6)
            # r01 (source at vss in the column): one width, so no dW / narrow-width terms
            r01 = _fit(vg, vd, vs, col["i(vam_r01)"], sizes["ref"]["r01"]["w"], t,
                       dict(vt0=0.4, gam=0.4, n=1.4, k=5e-5, th=0.5, lam=0.05),
                       fixed=dict(dw=0.0, nw=0.0), vs_max=0.0)
            # load: drain and gate at vdd, source = v(s); one point per vs (take the vd=0 sweep row
            # set, any vd gives the same load current)
            m = np.isclose(vd, vd.min())
            ld = sizes["load"]
            load = _fit(np.full(m.sum(), vdd), np.full(m.sum(), vdd), vs[m],
                        col["i(vam_load)"][m], ld["w"], t,
                        dict(vt0=-0.2, gam=0.5, n=1.3, k=2e-4, th=0.5),
                        fixed=dict(dw=0.0, nw=0.0, lam=0.0), imin=1e-9, vs_max=vdd)
            fit = dict(lvt=lvt, mux=mux, r01=r01, load=load)
            bad = [g for g, q in fit.items() if not all(np.isfinite(v) for v in q.values())]
            if bad:
                raise ModelError(f"{rd}: the fit of {bad} at {t} C is not finite")
            fits[f"{corner}/{t}"] = fit
        return fits

    with ThreadPoolExecutor(max_workers=3) as ex:
        allfits = {}
        for f in ex.map(one, list(corners)):
            allfits.update(f)
    data = dict(geometry=_geometry(sizes), fit_widths=list(LVT_FIT_W), vdd=vdd, params=allfits)
    if out:
        Path(out).write_text(json.dumps(data, indent=1))
    return data


def _geometry(sizes):
    return dict(cell_l=sizes["cell"]["l"], mux_w=sizes["mux"]["w"], mux_l=sizes["mux"]["l"],
                r01_w=sizes["ref"]["r01"]["w"],
                r01_l=sizes["ref"]["r01"]["l"], load_l=sizes["load"]["l"], load_w=sizes["load"]["w"])


def load_params(sizes, path=PARAMS) -> dict:
    data = json.loads(Path(path).read_text())
    g, want = data["geometry"], _geometry(sizes)
    for k in ("cell_l", "mux_w", "mux_l", "r01_w", "r01_l", "load_l"):
        if abs(g[k] - want[k]) > 1e-9:
            raise ModelError(f"{path} was fitted at {k}={g[k]}, sizes.yaml has {want[k]}: "
                             "re-run `python3 -m agquar.benches.column_model extract`")
    if "vdd" in data and abs(data["vdd"] - conditions.VDD) > 1e-9:   # older files: no vdd kept
        raise ModelError(f"{path} was fitted at vdd={data['vdd']} V, the spec's supply is "
                         f"{conditions.VDD} V: re-run `python3 -m agquar.benches.column_model extract`")
    return data


# ------------------------------------------------------------------------------ column solve
def _bisect(f, lo, hi, n=60):
    """Vectorised bisection for a decreasing f on [lo, hi] (arrays)."""
    lo, hi = np.array(lo, float), np.array(hi, float)
    for _ in range(n):
        mid = (lo + hi) / 2
        pos = f(mid) > 0
        lo, hi = np.where(pos, mid, lo), np.where(pos, hi, mid)
    return (lo + hi) / 2


def solve(params: dict, sizes: dict, temp: float, w_cell, cell_group="lvt"):
    """Data-line voltage (and current) of branches with cell widths w_cell (array; 0 = none)."""
    p_mux, p_cell, p_ld = params["mux"], params[cell_group], params["load"]
    ld, mx = sizes["load"], sizes["mux"]
    w_cell = np.atleast_1d(np.asarray(w_cell, float))
    w_ld = ld["w"] * params.get("_load_w_scale", 1.0)
    vdd = conditions.VDD

    def i_load(dl):
        return ids(p_ld, w_ld, vdd, vdd, dl, temp)

    def i_cell(bl):
        return np.where(w_cell > 0, ids(p_cell, np.maximum(w_cell, 1e-3), vdd, bl, 0.0, temp), 0.0)

    def dl_of_bl(bl):
        ic = i_cell(bl)
        # mux current rises with dl: find dl in [bl, vdd] with I_mux(dl, bl) = ic
        return _bisect(lambda dl: ic - ids(p_mux, mx["w"], vdd, dl, bl, temp),
                       bl, np.full_like(bl, vdd))

    def f(bl):     # decreasing in bl: load current minus cell current at the matching dl
        return i_load(dl_of_bl(bl)) - i_cell(bl)

    bl = _bisect(f, np.zeros_like(w_cell), np.full_like(w_cell, vdd))
    dl = np.where(w_cell > 0, dl_of_bl(bl), vdd)
    return dl, np.where(w_cell > 0, i_cell(bl), 0.0)


def predict(sizes=None, corner=None, temp=None, data=None) -> dict:
    """Model levels 0..3 and references (V) at one corner and temperature (default the spec's
    typical)."""
    sizes = sizes or sizes_mod.load()
    corner = conditions.TYPICAL[0] if corner is None else corner
    temp = conditions.TYPICAL[1] if temp is None else temp
    data = data or load_params(sizes)
    p = dict(data["params"][f"{corner}/{temp}"])
    p["_load_w_scale"] = sizes["load"]["w"] / data["geometry"]["load_w"]
    c, r = sizes["cell"], sizes["ref"]
    lv, il = solve(p, sizes, temp, [0.0, c["w"][1], c["w"][2], c["w"][3]])
    rv, ir = solve(p, sizes, temp, [r["r12"]["w"], r["r23"]["w"]])
    r01, i01 = solve(p, sizes, temp, [r["r01"]["w"]], cell_group="r01")
    return dict(corner=corner, temp=temp, levels=[float(x) for x in lv],
                refs={"r01": float(r01[0]), "r12": float(rv[0]), "r23": float(rv[1])},
                i_levels=[float(x) for x in il],
                i_refs={"r01": float(i01[0]), "r12": float(ir[0]), "r23": float(ir[1])})


def worst_error(rel_err: dict) -> float:
    """The model's error at one corner: its worst (largest) level or reference error."""
    vals = list(rel_err.values())
    if not vals or not all(np.isfinite(v) for v in vals):
        raise ModelError(f"model error: not a finite number at every level and reference: "
                         f"{rel_err}")
    return max(vals)


def rel_errors(model: dict, spice: dict, where: str) -> dict:
    """|V_model - V_ngspice| / V_ngspice of each level l0..l3 and reference r01, r12, r23; a
    missing, zero or non-finite ngspice value is a run error naming the corner."""
    try:
        pairs = [(f"l{k}", model["levels"][k], spice["levels"][k]) for k in range(4)]
        pairs += [(r, model["refs"][r], spice["refs"][r]) for r in ("r01", "r12", "r23")]
    except (KeyError, IndexError, TypeError) as e:
        raise ModelError(f"{where}: ngspice result lacks {e}") from None
    bad = [k for k, _, v in pairs if not (isinstance(v, (int, float)) and np.isfinite(v) and v)]
    if bad:
        raise ModelError(f"{where}: ngspice values of {bad} are missing, zero or not finite")
    return {k: abs(m - v) / v for k, m, v in pairs}


def compare(spice_results: list[dict], sizes=None, data=None) -> dict:
    """Relative error |V_model - V_ngspice| / V_ngspice of every level and reference; the
    worst over every corner is the largest (no corners: a run error, never a pass)."""
    if not spice_results:
        raise ModelError("model comparison: no ngspice results")
    sizes = sizes or sizes_mod.load()
    data = data or load_params(sizes)
    rows = []
    for s in spice_results:
        where = f"model comparison {s.get('corner')}/{s.get('temp')}"
        m = predict(sizes, s["corner"], s["temp"], data)
        errs = rel_errors(m, s, where)
        worst_error(errs)                          # every value finite, or a run error
        rows.append(dict(corner=s["corner"], temp=s["temp"], model=m,
                         spice=dict(levels=s["levels"], refs=s["refs"]), rel_err=errs))
    at = [(e, f"{r['corner']}/{r['temp']} {k}") for r in rows for k, e in r["rel_err"].items()]
    worst, where = max(at, key=lambda x: x[0])
    return dict(worst_rel_err=worst, worst_at=where, tolerance=TOLERANCE,
                passed=worst <= TOLERANCE, rows=rows)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("mode", choices=["extract", "compare", "predict"])
    ap.add_argument("--corners", default=",".join(conditions.PROCESSES))
    ap.add_argument("--temps", default=",".join(str(t) for t in conditions.TEMPS))
    ap.add_argument("--rundir", default="build/h3/column_model")
    ap.add_argument("--params", default=str(PARAMS))
    ap.add_argument("--out", default=None)
    a = ap.parse_args(argv)
    corners, temps = a.corners.split(","), [int(t) for t in a.temps.split(",")]
    sizes = sizes_mod.load()
    try:
        if a.mode == "extract":
            d = extract(sizes, corners, temps, a.rundir, a.params)
            for k, v in d["params"].items():
                print(k, " ".join(f"{g}: rms log err {p['rms_log_err']:.3f}" for g, p in v.items()))
            out = d
        elif a.mode == "predict":
            data = load_params(sizes, a.params)
            out = [predict(sizes, c, t, data) for c in corners for t in temps]
            for m in out:
                print(f"{m['corner']} {m['temp']:>4}: " + " ".join(f"{v:.3f}" for v in m["levels"])
                      + "  refs " + " ".join(f"{v:.3f}" for v in m["refs"].values()))
        else:
            from .column_dc import dc_corners
            spice = dc_corners(sizes, corners, temps, Path(a.rundir) / "dc")
            out = compare(spice, sizes, load_params(sizes, a.params))
            for r in out["rows"]:
                print(f"{r['corner']} {r['temp']:>4}: worst {100 * max(r['rel_err'].values()):.1f} % "
                      + " ".join(f"{k} {100 * v:.1f}" for k, v in r["rel_err"].items()))
            print(f"worst {100 * out['worst_rel_err']:.1f} % at {out['worst_at']} "
                  f"(limit {100 * TOLERANCE:.0f} %): {'PASS' if out['passed'] else 'FAIL'}")
    except (ngspice.BenchError, ModelError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(out, indent=1))
    return 0 if a.mode != "compare" or out["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
