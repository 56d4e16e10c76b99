"""Independent cross-check of every figure the flow reports: hand-written ngspice decks beside this
file, filled here by plain text replacement, run in batch, measured with their own .meas.

    from agquar.benches.xcheck import run as xcheck
    got = xcheck.figures("build/xh", [("tt", 27)], "build/xh/xcheck")
    got[("tt", 27)]["access_ns"], ...

Decks (nothing shared with the flow's templates or its analysis code):
  read_xcheck.cir        the extracted slice (R+C, at the interconnect corner the spec pairs with
                         the process) with the 16x16 array's load; 8 reads and one reference-only
                         period; .meas for the outputs, the word-line to output delay, the line
                         voltages at the sense instant and the energy drawn per period from every
                         supply and input.
  mc_xcheck.cir          the same read on the C-only netlist, kit `<corner>_mm` section, per seed
                         `setseed s` / `mc_source` / `tran` (slice first, array load second).
  insitu_xcheck.cir      the comparators in the read path of the C-only slice (their input gates
                         cut from the reference lines here, not by the flow's code), nominal
                         devices: the gaps, then a LADDER of shifts on each reference input in one
                         transient (the flow bisects, one transient a step), and a read without
                         sense enable for the kickback;
  insitu_timing_xcheck.cir  the decision time at the ladder's trip points -+ the overdrive, timed
                         from .meas crossings of each read whose output turned.
  column_dc_xcheck.cir   operating point of the schematic read column (one branch per level, the
                         three references), against the numpy column model's prediction.

Figures (per process / temperature corner):
  pattern        words whose (q1, q0), one edge before the end of the read, threshold VDD/2,
                 differ from the image's Gray code;
  access_ns      slowest output bit of the slowest read: word-line pin 50 % rising to the first
                 50 % crossing after it, in its expected direction, of every output bit that the
                 image makes toggle from read i-1 to read i (i >= 1); a bit that misses its read
                 counts with the delay to where it does toggle (inf if never): access_late()
                 lists them;
  energy_pj      costliest read: N_data_columns * (E_vdd(read) - E_vdd(ref-only) + E_vdd_cmp(read))
                 + E_vdd(ref-only) + energy of the five driver supplies and the nine logic inputs
                 in that read (the comparators' supply counts once per data column);
  gap_min_v      smallest signed distance, at the sense instant (sae through sense_at * VDD), from
                 the data line to each reference next to the read level (positive on the right
                 side);
  mc_errors      pattern errors summed over the Monte Carlo seeds (C-only netlist);
  margin_mv      the margin formed again, by this module's own code, from the per-seed gaps and
                 trip points the flow measured in situ (RUN/mc/<corner>/insitu.json): per pair
                 the smallest gap + the mean offset in its direction - 3 sample sigma, the
                 smallest pair; the trip points themselves are held against this module's
                 ladder at nominal (trip_dev_mv, within TRIP_TOL_MV);
  decision_ns    the slowest turn of a comparator's output from the sae pin's 50 %, at the
                 ladder's trip points -+ the overdrive (insitu_timing_xcheck.cir);
  kick_mv        the largest change of v(dl) - v(ref) over each sense window, with sense enable
                 against without it;
  model_err_pct  max over levels and references of |model - ngspice| / ngspice.

Agreement rule (agree()): a count (pattern, mc_errors) must be equal; any other figure agrees when
    |flow - xcheck| <= tol * max(|flow|, |xcheck|, floor)
with tol = conditions.TOLERANCES["crosscheck"].  floor is 0 for figures that stay well away from
zero (access, energy, gap, model error: a pure relative rule, so a factor of 2, a min for a max
or a wrong edge shows however small the figure is against its limit) and the row's limit for
the margin, which crosses zero (20 mV: agreement within 2 mV near zero).

Every ngspice run is bounded by count (Newton caps in the deck, `stop after N` with N = 100 x
tstop / step), one thread each, at most len(os.sched_getaffinity(0)) at once; supply, corners,
seeds, timing and tolerances come from agquar/spec/conditions.py and agquar/design/sizes.py.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from ...array.image import GRAY_OF_LEVEL, SPINE, read_image
from ...design import sizes as sizes_mod
from ...spec import check, conditions
from .. import column_model, rc

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[2]
IMAGE = REPO / "tests" / "cases" / "spine.hex"
LONG_REPORT = REPO / "reports" / "long.md"

REFS = ("r01", "r12", "r23")                # reference lines, falling voltage: level k between
LOAD_PORTS = "vdd vss wl0 wl1 wl2 wl3 csel0 csel1 pre_b rwl sae".split()
# nodes the read decks drive or watch: the slice's ports must be exactly these
SLICE_NODES = set("vdd vss vdd_cmp vdd_wl vdd_csel vdd_pre vdd_rwl vdd_sae wl0_in wl1_in wl2_in wl3_in "
                  "csel0_in csel1_in pre_b_in rwl_in sae_in wl0 wl1 wl2 wl3 csel0 csel1 pre_b "
                  "rwl sae q1 q0 dl ref_r01 ref_r12 ref_r23".split())
READS = SPINE.words                          # 8 addresses, then the reference-only period
POINTS_PER_STEP = 100                        # transient point cap: 100 x tstop / step
LOG_BAD = ("Timestep too small", "singular matrix", "aborted", "interrupted",
           "could not find a valid modelname", "unknown subckt", "Unknown model",
           "no such vector", "Error on line", "Fatal", "fatal", "Undefined parameter",
           "Expression err", "Formula() error", "Cannot compute")
# measures allowed to fail: an output that does not cross after a word line rises
MAY_FAIL = re.compile(r"^(q[01][rf]_\d+|tc_\w+)$")

# figure -> (spec row, the flow's figures file, count?)
FIGURES = {
    "pattern": ("pattern_errors", "bench", True),
    "access_ns": ("access_time", "bench", False),
    "energy_pj": ("energy_per_word", "bench", False),
    "gap_min_v": (None, "bench", False),
    "mc_errors": ("mc_read_errors", "mc", True),
    "margin_mv": ("margin", "mc", False),
    "model_err_pct": ("model_level_error", "model", False),
    "decision_ns": ("cmp_decision_time", "cmp", False),
    "kick_mv": ("cmp_kickback", "cmp", False),
}
# the flow's nominal in-situ trip points against this module's ladder: the ladder's half step
# (1.5) plus half the flow's bisection resolution (1.0), mV
TRIP_TOL_MV = 2.5
# figures that cross zero: their agreement has the row's limit as a floor (module doc)
FLOORED = ("margin_mv",)
READ_FIGURES = ("pattern", "access_ns", "energy_pj", "gap_min_v")
MC_FIGURES = ("mc_errors",)
CMP_FIGURES = ("decision_ns", "kick_mv")


class XcheckError(RuntimeError):
    pass


def cores():
    return len(os.sched_getaffinity(0))


# ------------------------------------------------------------------------------ agreement
def agree(flow, xcheck, floor=None, tol=None, count=False):
    """True when the flow's figure and the cross-check's agree (module docstring): counts equal;
    otherwise |flow - xcheck| <= tol * max(|flow|, |xcheck|, |floor|) (floor None: none)."""
    if flow is None or xcheck is None:
        return False
    tol = conditions.TOLERANCES["crosscheck"] if tol is None else tol
    if count:
        return int(flow) == int(xcheck) and float(flow) == float(xcheck)
    if flow == xcheck:                         # equal, infinities included (a latch that never turned)
        return True
    if not (np.isfinite(flow) and np.isfinite(xcheck)):
        return False
    scale = max(abs(flow), abs(xcheck), abs(floor) if floor is not None else 0.0)
    return abs(flow - xcheck) <= tol * scale


def floor_of(name, spec=None):
    """The agreement floor of figure `name`: its row's limit if it crosses zero, else None."""
    row = FIGURES[name][0]
    if name not in FLOORED or not row:
        return None
    return (spec or check.load_spec())["rows"][row]["limit"]


def agree_figure(name, flow, xcheck, spec=None, tol=None):
    """agree() with the floor and the count flag of figure `name` (FIGURES)."""
    return agree(flow, xcheck, floor_of(name, spec), tol, FIGURES[name][2])


# ------------------------------------------------------------------------------ decks
def fill(name, values):
    """The deck `name` beside this file with every {KEY} of `values` replaced; none may be left."""
    text = (HERE / name).read_text()
    for k, v in values.items():
        text = text.replace("{" + k + "}", str(v))
    left = sorted(set(re.findall(r"\{[^{}\n]*[A-Z][A-Z0-9_]+[^{}\n]*\}", text)))
    if left:
        raise XcheckError(f"{name}: placeholders left unfilled: {left}")
    return text


def run_deck(text, rundir, name):
    """ngspice -b on one deck, one thread; the log, after checking it for every failure sign."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / f"{name}.cir").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t = time.monotonic()
    p = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=rundir, env=env,
                       stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = p.stdout + "\n" + p.stderr
    (rundir / f"{name}.log").write_text(log)
    bad = [w for w in LOG_BAD if w in log]
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == "Error:" and w[1] == "measure":
            if not MAY_FAIL.match(w[2]):
                bad.append(line.strip())
        elif line.lstrip().startswith(("Error", "error")):
            bad.append(line.strip())
    if p.returncode != 0 or bad or "@@ done" not in log:
        raise XcheckError(f"ngspice failed on {rundir / name}.cir (exit {p.returncode}): "
                          f"{bad[:5] or 'no @@ done'}")
    return log, time.monotonic() - t


_MEAS = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def parse_meas(log):
    """[{measure: value}] per run: a run ends where the next `@@ seed` (or `@@ done`) starts."""
    runs, cur, seed = [], {}, None
    for line in log.splitlines():
        s = line.strip()
        if s.startswith("@@ seed") or s == "@@ done":
            if cur:
                runs.append(dict(cur, _seed=seed))
            cur = {}
            seed = int(float(s.split()[2])) if s.startswith("@@ seed") else None
            continue
        m = _MEAS.match(line)
        if m:
            cur[m.group(1)] = float(m.group(2))
    if cur:
        runs.append(dict(cur, _seed=seed))
    return runs


def subckt_ports(path, name):
    """Ports of `.subckt name` in a netlist file, in file order (continuation lines joined)."""
    lines = Path(path).read_text().splitlines()
    for i, line in enumerate(lines):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            ports = w[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                ports += nxt[1:].split()
            return [p for p in ports if "=" not in p]
    raise XcheckError(f"{path}: no .subckt {name}")


def kit_lib():
    """The kit's combined model library under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    lib = Path(root or "") / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not root or not lib.is_file():
        raise XcheckError(f"no kit model library at {lib} (set PDK_ROOT)")
    return lib


def timing():
    return sizes_mod.load()["timing"]


def read_values(netlist, load, section, temp):
    """Placeholder values of the read and MC decks."""
    ports = subckt_ports(netlist, "spine")
    if set(ports) != SLICE_NODES or len(ports) != len(SLICE_NODES):
        raise XcheckError(f"{netlist}: slice ports {ports} are not the ones the deck drives")
    if subckt_ports(load, "array_load") != LOAD_PORTS:
        raise XcheckError(f"{load}: array_load ports differ from {LOAD_PORTS}")
    t = timing()
    tstop = t["settle"] + (READS + 1) * t["period"]
    return dict(LIB=kit_lib(), SECTION=section, TEMP=temp, NETLIST=Path(netlist).resolve(),
                LOAD=Path(load).resolve(), PORTS=" ".join(ports), VDD=conditions.VDD,
                SETTLE=t["settle"], PERIOD=t["period"], PRECHARGE=t["precharge"],
                WL_TO_SAE=t["wl_to_sae"], SAE_WIDTH=t["sae_width"], EDGE=t["edge"],
                SENSE_AT=t["sense_at"], C_OUT=t["c_out"], STEP=t["step"], TSTOP=tstop,
                POINTS=int(round(POINTS_PER_STEP * tstop / t["step"])))


# ------------------------------------------------------------------------------ image
def expected(image=IMAGE):
    """Level and (q1, q0) of each address."""
    img = read_image(image, SPINE)
    levels = [img.level(a // SPINE.mux, a % SPINE.mux) for a in range(SPINE.words)]
    return levels, [((GRAY_OF_LEVEL[v] >> 1) & 1, GRAY_OF_LEVEL[v] & 1) for v in levels]


def neighbours(level):
    """(reference, sign): gap = sign * (v(dl) - v(ref)), positive on the right side."""
    return [(REFS[k], +1 if k >= level else -1) for k in (level - 1, level) if 0 <= k < len(REFS)]


# ------------------------------------------------------------------------------ figures of a run
def words_read(m):
    vh = conditions.VDD / 2
    return [(int(m[f"q1e_{i}"] > vh), int(m[f"q0e_{i}"] > vh)) for i in range(READS)]


def pattern_errors(m, bits):
    return sum(got != want for got, want in zip(words_read(m), bits))


def gaps(m, levels):
    """[(read, ref, gap V)] at the sense instant of each read."""
    return [(i, r, s * (m[f"dl_{i}"] - m[f"{r}_{i}"]))
            for i, lv in enumerate(levels) for r, s in neighbours(lv)]


def access_ns(m, bits):
    """Slowest toggling output bit of the slowest read, ns: word line 50 % rising in read i to the
    bit's first 50 % crossing in its expected direction after that.  A bit that does not toggle
    inside its read is timed to where it does (a later read: longer than a period), inf when it
    never does; access_late() lists those bits."""
    worst = None
    for i, b, q, want in _toggles(bits):
        t = m.get(f"{q}{'r' if want else 'f'}_{i}")
        d = float("inf") if t is None else t - m[f"tw_{i}"]
        worst = d if worst is None else max(worst, d)
    return None if worst is None else worst * 1e9


def access_late(m, bits):
    """[(read, bit)] of the toggling bits whose crossing is missing or falls after the read."""
    t = timing()
    out = []
    for i, b, q, want in _toggles(bits):
        end = (t["settle"] + (i + 1) * t["period"]) * 1e-9
        x = m.get(f"{q}{'r' if want else 'f'}_{i}")
        if x is None or x > end:
            out.append((i, q))
    return out


def _toggles(bits):
    """(read, bit index, output name, new value) of every output bit the image makes toggle."""
    return [(i, b, q, bits[i][b]) for i in range(1, READS) for b, q in enumerate(("q1", "q0"))
            if bits[i][b] != bits[i - 1][b]]


def energy_pj(m):
    """Costliest read, pJ: the slice's one data column stands for each of the word's columns."""
    s = sizes_mod.load()["array16"]
    columns = int(s["cols"]) // SPINE.mux
    ref = m[f"ev_{READS}"]
    return 1e12 * max(columns * (m[f"ev_{i}"] - ref + m[f"ec_{i}"]) + ref + m[f"ed_{i}"]
                      for i in range(READS))


def read_figures(m, image=IMAGE):
    levels, bits = expected(image)
    return dict(pattern=pattern_errors(m, bits), access_ns=access_ns(m, bits),
                energy_pj=energy_pj(m), gap_min_v=min(g for _, _, g in gaps(m, levels)),
                words=words_read(m), expected=bits, access_late=access_late(m, bits))


# ------------------------------------------------------------------------------ runs
def pex_files(run):
    run = Path(run)
    files = dict(rc=run / "pex" / "spine_pex.spice", c=run / "pex" / "spine_pex_c.spice",
                 load=run / "array_load.spice")
    missing = [str(p) for p in files.values() if not p.is_file()]
    if missing:
        raise XcheckError(f"run {run} lacks {missing}: run the flow's build and pex stages")
    return files


def read_job(run, process, temp, rundir):
    f = pex_files(run)
    rd = Path(rundir) / f"read_{process}_{temp}"
    net = rc.corner_netlist(f["rc"], rd, process)
    log, secs = run_deck(fill("read_xcheck.cir", read_values(net, f["load"], process, temp)),
                         rd, "read")
    runs = parse_meas(log)
    if len(runs) != 1:
        raise XcheckError(f"{rd}: {len(runs)} result sets, expected 1")
    return dict(read_figures(runs[0]), meas=runs[0], seconds=secs)


def mc_job(run, process, temp, seeds, rundir, scale_c=True):
    f = pex_files(run)
    tag = f"mc_{process}_{temp}_s{seeds[0]}-{seeds[-1]}"
    rd = Path(rundir) / tag
    net = rc.corner_netlist(f["c"], rd, process) if scale_c else f["c"]
    vals = read_values(net, f["load"], f"{process}_mm", temp)
    vals.update(SEED_FIRST=seeds[0], SEED_LAST=seeds[-1])
    runs, secs = seeded_run("mc_xcheck.cir", vals, seeds, rd, "mc")
    return dict(runs=runs, seconds=secs)


def seeded_run(deck, vals, seeds, rd, name):
    """Run a deck that loops over consecutive seeds; its .meas results, one dict a seed."""
    if list(seeds) != list(range(seeds[0], seeds[-1] + 1)):
        raise XcheckError(f"seeds must be consecutive: {seeds}")
    log, secs = run_deck(fill(deck, vals), rd, name)
    runs = parse_meas(log)
    if [r["_seed"] for r in runs] != list(seeds):
        raise XcheckError(f"{rd}: results for seeds {[r['_seed'] for r in runs]}, want {seeds}")
    return runs, secs


def dc_job(process, temp, rundir):
    s = sizes_mod.load()
    c, ref = s["cell"], s["ref"]
    vals = dict(LIB=kit_lib(), SECTION=process, TEMP=temp, VDD=conditions.VDD,
                ROWS=int(s["array16"]["rows"]), CELL_L=c["l"], CELL_W1=c["w"][1],
                CELL_W2=c["w"][2], CELL_W3=c["w"][3], LOAD_W=s["load"]["w"],
                LOAD_L=s["load"]["l"], PRE_W=s["precharge"]["w"], PRE_L=s["precharge"]["l"],
                MUX_W=s["mux"]["w"], MUX_L=s["mux"]["l"],
                **{f"{r.upper()}_{k.upper()}": ref[r][k] for r in REFS for k in ("w", "l")})
    rd = Path(rundir) / f"dc_{process}_{temp}"
    log, secs = run_deck(fill("column_dc_xcheck.cir", vals), rd, "column")
    runs = parse_meas(log)
    if len(runs) != 1:
        raise XcheckError(f"{rd}: {len(runs)} result sets, expected 1")
    m = runs[0]
    spice = dict(levels=[m[f"l{k}"] for k in range(4)], refs={r: m[r] for r in REFS})
    model = column_model.predict(s, process, temp)
    err = {f"l{k}": abs(model["levels"][k] - spice["levels"][k]) / spice["levels"][k]
           for k in range(4)}
    err |= {r: abs(model["refs"][r] - spice["refs"][r]) / spice["refs"][r] for r in REFS}
    return dict(spice=spice, model=dict(levels=model["levels"], refs=model["refs"]),
                rel_err=err, model_err_pct=100 * max(err.values()), seconds=secs)


def _chunks(seq, n):
    n = max(1, min(n, len(seq)))
    k, r = divmod(len(seq), n)
    out, i = [], 0
    for j in range(n):
        out.append(seq[i:i + k + (j < r)])
        i += k + (j < r)
    return out


def insitu_margin(seeds):
    """Margin (mV) from the flow's in-situ seed data [{pair: {gap, offset, side, ...}}]: per pair
    the smallest gap over the seeds + side x mean offset - 3 sample sigma; the smallest pair."""
    worst = None
    for p in seeds[0]:
        offs = np.array([s[p]["offset"] for s in seeds])
        side = seeds[0][p]["side"]
        m = min(s[p]["gap"] for s in seeds) + side * offs.mean() - 3 * offs.std(ddof=1)
        worst = m if worst is None else min(worst, m)
    return 1e3 * worst


def figures(run, wanted, rundir, long=False, jobs=None, image=IMAGE, scale_mc_c=True):
    """Run the decks each figure needs and return {(process, temp): {figure: value, ...}}.

    `wanted` = {(process, temp): [figure names]} (or a list of corners: every figure there).
    Read, Monte Carlo (seeds split over workers) and column DC decks start at once; a corner's
    comparator offset decks start as soon as its Monte Carlo reads are in (they run at the mean
    reference voltages).  One pool of `jobs` workers (default: the cores this process may use)
    bounds the ngspice runs at any moment."""
    if not isinstance(wanted, dict):
        wanted = {tuple(c): list(FIGURES) for c in wanted}
    jobs = jobs or cores()
    seeds = conditions.seeds(long)
    levels, bits = expected(image)
    need = {tuple(c): set(v) for c, v in wanted.items()}
    corners = list(need)
    unknown = set().union(*need.values()) - set(FIGURES)
    if unknown:
        raise XcheckError(f"unknown figures {sorted(unknown)}")
    mc_corners = [c for c in corners if need[c] & set(MC_FIGURES)]
    n_chunks = max(1, -(-jobs // max(1, len(mc_corners))))
    out = {c: dict(seconds={}) for c in corners}
    mc = {c: [] for c in corners}
    od = check.load_spec()["comparator"]["overdrive_mv"] / 1e3
    t0 = time.monotonic()

    def note(c, what, secs):
        out[c]["seconds"][what] = out[c]["seconds"].get(what, 0.0) + secs

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        pending = {}
        for c in corners:                              # longest first: the R+C reads
            if need[c] & set(READ_FIGURES):
                pending[ex.submit(read_job, run, *c, rundir)] = ("read", c, None)
        for c in corners:          # the trip points are held against the ladder at typical
            if need[c] & set(CMP_FIGURES) or (c == tuple(conditions.TYPICAL)
                                              and "margin_mv" in need[c]):
                pending[ex.submit(insitu_job, run, *c, rundir, od)] = ("insitu", c, None)
        for c in mc_corners:
            for ch in _chunks(seeds, n_chunks):
                pending[ex.submit(mc_job, run, *c, ch, rundir, scale_mc_c)] = ("mc", c, ch)
        for c in corners:
            if "model_err_pct" in need[c]:
                pending[ex.submit(dc_job, *c, rundir)] = ("dc", c, None)
        for fut in as_completed(list(pending)):
            kind, c, extra = pending[fut]
            res = fut.result()
            if kind == "read":
                out[c].update({k: res[k] for k in READ_FIGURES if k in need[c]})
                out[c]["read"] = dict(words=res["words"], expected=res["expected"],
                                      access_late=res["access_late"], meas=res["meas"])
                note(c, "read", res["seconds"])
            elif kind == "dc":
                out[c]["model_err_pct"] = res["model_err_pct"]
                out[c]["model"] = {k: res[k] for k in ("spice", "model", "rel_err")}
                note(c, "dc", res["seconds"])
            elif kind == "insitu":
                out[c].update({k: res[k] for k in CMP_FIGURES if k in need[c]})
                out[c]["insitu"] = {k: res[k] for k in ("gaps", "trips", "offsets", "turns")}
                out[c]["trip_dev_mv"] = trip_deviation(run, c, res["trips"])
                note(c, "insitu", res["seconds"])
            else:
                mc[c] += res["runs"]
                note(c, "mc", res["seconds"])
    for c in corners:
        if "margin_mv" in need[c]:
            f = Path(run) / "mc" / f"{c[0]}_{c[1]}" / "insitu.json"
            if not f.is_file():
                raise XcheckError(f"no in-situ Monte Carlo data {f}: run the flow's mc stage")
            out[c]["margin_mv"] = insitu_margin(json.loads(f.read_text())["seeds"])
    for c in mc_corners:
        mc[c].sort(key=lambda m: m["_seed"])
        if "mc_errors" in need[c]:
            out[c]["mc_errors"] = sum(pattern_errors(m, bits) for m in mc[c])
        out[c]["mc_words"] = {m["_seed"]: words_read(m) for m in mc[c]}
        out[c]["mc_gap_min_v"] = {m["_seed"]: min(g for _, _, g in gaps(m, levels))
                                  for m in mc[c]}
    wall = time.monotonic() - t0
    for c in corners:
        out[c]["seconds"]["wall_all_corners"] = wall
    return out


def trip_deviation(run, corner, trips):
    """Largest |flow - ladder| (mV) over the pairs' nominal trip points at `corner` (the flow's
    from its cmp stage, RUN/cmp/<corner>/result.json)."""
    f = Path(run) / "cmp" / f"{corner[0]}_{corner[1]}" / "result.json"
    if not f.is_file():
        raise XcheckError(f"no in-situ comparator results {f}: run the flow's cmp stage")
    flow = json.loads(f.read_text())["pairs"]
    if set(flow) != set(trips):
        raise XcheckError(f"{f}: pairs {sorted(flow)} differ from the ladder's {sorted(trips)}")
    return 1e3 * max(abs(flow[p]["trip"] - trips[p]) for p in trips)


# ------------------------------------------------------------------------------ the flow's side
def flow_figures(run):
    """{figure: {(process, temp): value}} from the flow's figures files and result.json."""
    run = Path(run)
    out = {k: {} for k in FIGURES}
    by_row = {row: k for k, (row, _, _) in FIGURES.items() if row}
    for stage in sorted({st for _, st, _ in FIGURES.values()}):
        path = run / "figures" / f"{stage}.json"
        if not path.is_file():
            continue
        for f in json.loads(path.read_text())["figures"]:
            if f["row"] in by_row and "/" in str(f["corner"]):
                p, t = f["corner"].split("/")
                out[by_row[f["row"]]][(p, int(t))] = f["value"]
    for res in (run / "bench").glob("*/result.json"):
        p, t = res.parent.name.split("_", 1)
        g = json.loads(res.read_text()).get("gap_min")
        if g is not None:
            out["gap_min_v"][(p, int(t))] = g
    return out


def worst_corners(report=LONG_REPORT):
    """{figure: (process, temp)}: each row's worst corner in the committed long-form report."""
    worst = check.parse_worst(Path(report).read_text())
    out = {}
    for k, (row, _, _) in FIGURES.items():
        if row and row in worst and "/" in worst[row]:
            p, t = worst[row].split("/")
            out[k] = (p, int(t))
    return out


def plan(report=LONG_REPORT):
    """{corner: [figures]}: every figure at the typical corner and at its row's worst corner.
    Where a read deck runs, it measures every read figure: the gap (no row) and any read figure
    whose row ties at every corner of the report (no worst corner: each corner is as bad)."""
    typ = tuple(conditions.TYPICAL)
    want = {typ: list(FIGURES)}
    worst = worst_corners(report)
    for k, c in worst.items():
        want.setdefault(c, [])
        if k not in want[c]:
            want[c].append(k)
    for c, ks in want.items():
        if set(ks) & set(READ_FIGURES):
            ks += [k for k in READ_FIGURES if k not in ks and k not in worst]
    return want


def compare(run, xcheck, spec=None, tol=None):
    """Rows (figure, corner, flow, xcheck, relative difference, agree) for every cross-checked
    figure."""
    spec = spec or check.load_spec()
    fl = flow_figures(run)
    rows = []
    for c, figs in xcheck.items():
        for k in FIGURES:
            if k not in figs:
                continue
            a, b = fl[k].get(c), figs[k]
            rel = None
            if a is not None and b is not None and max(abs(a), abs(b)) > 0:
                rel = (b - a) / max(abs(a), abs(b))
            rows.append(dict(figure=k, corner=f"{c[0]}/{c[1]}", flow=a, xcheck=b, rel=rel,
                             agree=agree_figure(k, a, b, spec, tol)))
    return rows


def compare_md(rows):
    """The comparison as a short Markdown table."""
    out = ["| figure | corner | flow | cross-check | difference | agree |", "|---|---|---|---|---|---|"]
    for r in rows:
        rel = "-" if r["rel"] is None else f"{100 * r['rel']:+.2f} %"
        a, b = ("-" if v is None else f"{v:.6g}" for v in (r["flow"], r["xcheck"]))
        out.append(f"| {r['figure']} | {r['corner']} | {a} | {b} | {rel} | "
                   f"{'yes' if r['agree'] else 'NO'} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", required=True, help="flow run folder (build, pex and its figures)")
    ap.add_argument("--out", default=None, help="json of the comparison")
    ap.add_argument("--corner", action="append", default=None,
                    help="process/temp (every figure there); default: typical + worst corners")
    ap.add_argument("--long", action="store_true", help="the long form's Monte Carlo seeds")
    a = ap.parse_args(argv)
    if a.corner:
        want = [(c.split("/")[0], int(c.split("/")[1])) for c in a.corner]
    else:
        want = plan()
    rundir = Path(a.run) / "xcheck"
    got = figures(a.run, want, rundir, long=a.long)
    rows = compare(a.run, got)
    for r in rows:
        rel = "-" if r["rel"] is None else f"{100 * r['rel']:+.1f} %"
        print(f"{r['figure']:14s} {r['corner']:7s} flow {r['flow']!s:>12.12} xcheck "
              f"{r['xcheck']!s:>12.12} {rel:>9s} {'ok' if r['agree'] else 'DISAGREE'}")
    for c, v in got.items():
        secs = {k: round(s, 1) for k, s in v["seconds"].items()}
        print(f"{c[0]}/{c[1]}: seconds {json.dumps(secs)}")
    if a.out:
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        Path(a.out).write_text(json.dumps(dict(
            rows=rows, xcheck={f"{c[0]}/{c[1]}": v for c, v in got.items()}), indent=1,
            default=str))
    return 0 if all(r["agree"] for r in rows) else 1


if __name__ == "__main__":
    raise SystemExit(main())


# ------------------------------------------------------------------------------ comparators in situ
# ladder of insitu_xcheck.cir: shifts gap + centre + (g - 1 - KHALF) x DSTEP, g = 1..2 KHALF + 1;
# centre: the flow's nominal offset of the pair (RUN/cmp), so that a short ladder spans its trip
# point; a flow trip point off by more than the ladder's half span leaves no turn on it (an error)
INSITU_LADDER = dict(khalf=3, dstep_mv=3.0, kstep_ns=0.05)
LEVEL_ORDER = (3, 0, 1, 2, 3)     # a level-3 read first: every measured read has one before it


def cut_gates(src, dst):
    """The C-only slice with every transistor gate on a reference line moved to a new port
    xg_<ref> (the shift source joins it to the line at the top).  Returns the new ports."""
    lines, found = [], []
    for line in Path(src).read_text().splitlines():
        w = line.split()
        if w and w[0][0] in "Xx" and len(w) > 5 and w[2] in {f"ref_{r}" for r in REFS}:
            r = w[2][4:]
            w[2] = f"xg_{r}"
            found.append(r)
            line = " ".join(w)
        lines.append(line)
    refs = sorted(set(found))
    if refs != sorted(REFS):
        raise XcheckError(f"{src}: comparator gates found on {refs}, want {sorted(REFS)}")
    out = []
    for line in lines:
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == "spine":
            line += " " + " ".join(f"xg_{r}" for r in REFS)
        out.append(line)
    Path(dst).write_text("\n".join(out) + "\n")
    return [f"xg_{r}" for r in REFS]


def insitu_pairs(levels):
    """(name, ref, read index, thermometer index, sign) of each comparator next to each level of
    the group after its first read; sign +1 where the line should sit above the reference."""
    out = []
    for i, lv in enumerate(LEVEL_ORDER):
        if i:
            for r, s in neighbours(lv):
                out.append((f"{r}_l{lv}", r, i, REFS.index(r) + 1, s))
    return out


def group_drives(addresses, groups, t, vdd, sae=True):
    """PWL text of each logic input for `groups` groups of reads of `addresses`."""
    e = t["edge"]
    on = {f"wl{k}_in": [] for k in range(4)} | {f"csel{k}_in": [] for k in range(2)}
    on |= {"pre_b_in": [], "rwl_in": [], "sae_in": []}
    for g in range(groups):
        for i, a in enumerate(addresses):
            s = t["settle"] + (g * len(addresses) + i) * t["period"]
            w0 = s + t["precharge"]
            s0 = w0 + t["wl_to_sae"]
            w1 = s0 + t["sae_width"]
            on[f"csel{a % SPINE.mux}_in"].append((s, s + t["period"] - e))
            on["pre_b_in"].append((s, w0 - e))
            on[f"wl{a // SPINE.mux}_in"].append((w0, w1))
            on["rwl_in"].append((w0, w1))
            if sae:
                on["sae_in"].append((s0, w1))
    out = {}
    for pin, pulses in on.items():
        hi, lo = (0.0, vdd) if pin == "pre_b_in" else (vdd, 0.0)
        pts = [f"0 {lo}"]
        for a, b in pulses:
            pts += [f"{a:.4f}n {lo}", f"{a + e:.4f}n {hi}", f"{b:.4f}n {hi}", f"{b + e:.4f}n {lo}"]
        out[pin] = " ".join(pts)
    return out


def _shift_pwl(r, values, t, n_reads):
    """alter vector of ref r's shift source: values[j] (control expressions) over read j."""
    pts = [f"0 {values[0]}"]
    for j in range(1, n_reads):
        s = t["settle"] + j * t["period"]
        pts += [f"{s:.4f}n {values[j - 1]}", f"{s + t['edge']:.4f}n {values[j]}"]
    return f"alter @vx_{r}[pwl] = [ {' '.join(pts)} ]"


def insitu_values(run, process, temp, rundir):
    """Placeholders common to both in-situ decks, the pairs and the read addresses."""
    f = pex_files(run)
    rd = Path(rundir)
    net = rc.corner_netlist(f["c"], rd, process)
    cut = rd / "slice_cut.spice"
    new_ports = cut_gates(net, cut)
    levels, _ = expected()
    addresses = [levels.index(lv) for lv in LEVEL_ORDER]
    ports = subckt_ports(cut, "spine")
    t = timing()
    return dict(LIB=kit_lib(), SECTION=process, TEMP=temp, NETLIST=cut.resolve(),
                LOAD=Path(f["load"]).resolve(), PORTS=" ".join(ports), VDD=conditions.VDD,
                C_OUT=t["c_out"], STEP=t["step"],
                GROUP_NS=t["settle"] + len(addresses) * t["period"],
                SOURCES="\n".join(f"Vx_{r} xg_{r} ref_{r} PWL(0 0 1n 0)" for r in REFS)), \
        insitu_pairs(levels), addresses, t, new_ports


def phase_of(pairs):
    """pair -> 1 for the first pair of each comparator in read order, 2 for the second: a pair
    is measured while the read before it on the same comparator is unshifted."""
    seen, out = {}, {}
    for p, r, *_ in pairs:
        seen[r] = seen.get(r, 0) + 1
        out[p] = seen[r]
    return out


def insitu_job(run, process, temp, rundir, overdrive):
    """Trip points, kickback (mV) and decision time (ns) of every pair at one corner."""
    rd = Path(rundir) / f"insitu_{process}_{temp}"
    rd.mkdir(parents=True, exist_ok=True)
    vals, pairs, addresses, t, _ = insitu_values(run, process, temp, rd)
    phase = phase_of(pairs)
    f = Path(run) / "cmp" / f"{process}_{temp}" / "result.json"
    centre = {p: d["offset"] for p, d in json.loads(f.read_text())["pairs"].items()} \
        if f.is_file() else {}
    gap, trips, kick_mv, secs = {}, {}, None, 0.0
    for ph in (1, 2):
        mine = [q for q in pairs if phase[q[0]] == ph]
        res = ladder_job(vals, mine, addresses, t, rd, f"ladder{ph}", centre)
        gap.update(res["gaps"])
        trips.update(res["trips"])
        kick_mv = res["kick_mv"] if kick_mv is None else max(kick_mv, res["kick_mv"])
        secs += res["seconds"]
    dec = decision_job(vals, pairs, addresses, t, trips, overdrive, rd, phase)
    return dict(gaps=gap, trips=trips, offsets={p: trips[p] - gap[p] for p in trips},
                kick_mv=kick_mv, decision_ns=dec["decision_ns"], turns=dec["turns"],
                seconds=secs + dec["seconds"])


def ladder_job(vals, pairs, addresses, t, rd, name, centre):
    """The ladder deck for `pairs` (the others unshifted): their gaps, trips and the kick."""
    vdd, n = conditions.VDD, len(addresses)
    lad = INSITU_LADDER
    ng = 2 * lad["khalf"] + 1
    groups = ng + 1
    drives = group_drives(addresses, groups, t, vdd)
    sense = t["sense_at"] * vdd
    ksteps = int(round(t["sae_width"] / lad["kstep_ns"])) + 1

    def sae_at(i):
        return t["settle"] + i * t["period"] + t["precharge"] + t["wl_to_sae"]

    gaps = [f"meas tran xl_{p} find v(dl) when v(sae)={sense:g} rise=1 td={t['settle'] + i * t['period']:.4f}n\n"
            f"meas tran xr_{p} find v(ref_{r}) when v(sae)={sense:g} rise=1 td={t['settle'] + i * t['period']:.4f}n\n"
            f"echo \"@@gap {p} $&xl_{p} $&xr_{p}\""
            for p, r, i, _, _ in pairs]

    def kick(tag):
        out = []
        for p, r, i, _, _ in pairs:
            for k in range(ksteps):
                at = sae_at(i) + k * lad["kstep_ns"]
                out.append(f"meas tran {tag}l_{p}_{k} find v(dl) at={at:.4f}n\n"
                           f"meas tran {tag}r_{p}_{k} find v(ref_{r}) at={at:.4f}n\n"
                           f"echo \"@@{tag} {p} {k} $&{tag}l_{p}_{k} $&{tag}r_{p}_{k}\"")
        return out
    ladder = []
    for p, r, i, _, _ in pairs:
        ladder.append(f"let xb_{p} = xl_{p} - xr_{p} + ({centre.get(p, 0.0):.6g})")
        for g in range(1, ng + 1):
            ladder.append(f"let tmp = xb_{p} + {(g - 1 - lad['khalf']) * lad['dstep_mv'] / 1e3:g}\n"
                          f"set s_{p}_{g} = \"$&tmp\"")
    by_read = {(q[1], q[2]): q[0] for q in pairs}          # (ref, read) -> pair
    for r in REFS:
        values = [f"$s_{by_read[(r, i)]}_{g}" if g and (r, i) in by_read else "0"
                  for g in range(groups) for i in range(n)]
        ladder.append(_shift_pwl(r, values, t, groups * n))
    meas_ladder = [f"meas tran xt_{p}_{g} find v(xdut.t{idx}) "
                   f"at={t['settle'] + (g * n + i + 1) * t['period'] - t['edge']:.4f}n\n"
                   f"echo \"@@step {p} {g} $s_{p}_{g} $&xt_{p}_{g}\""
                   for g in range(1, ng + 1) for p, r, i, idx, _ in pairs]
    nosae = [f"alter @vsae_in[pwl] = [ 0 0 {vals['GROUP_NS']}n 0 ]"] + \
        [f"alter @vx_{r}[pwl] = [ 0 0 1n 0 ]" for r in REFS]
    tladder = t["settle"] + groups * n * t["period"]
    v1 = dict(vals, DRIVES="\n".join(f"V{pin} {pin} 0 PWL({pwl})" for pin, pwl in drives.items()),
              LADDER_NS=tladder, POINTS=int(round(POINTS_PER_STEP * tladder / t["step"])),
              MEAS_GAPS="\n".join(gaps), MEAS_KICK="\n".join(kick("kw")),
              LADDER="\n".join(ladder), MEAS_LADDER="\n".join(meas_ladder),
              NOSAE="\n".join(nosae), MEAS_KICK_NOSAE="\n".join(kick("kn")))
    log, secs = run_deck(fill("insitu_xcheck.cir", v1), rd, name)
    gap, steps, kw, kn = {}, {}, {}, {}
    for line in log.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "@@gap":
            gap[w[1]] = float(w[2]) - float(w[3])
        elif w[0] == "@@step":
            steps.setdefault(w[1], []).append((float(w[3]), float(w[4]) > vdd / 2))
        elif w[0] in ("@@kw", "@@kn"):
            (kw if w[0] == "@@kw" else kn)[(w[1], int(w[2]))] = float(w[3]) - float(w[4])
    trips = {}
    for p, *_ in pairs:
        zeros = [s_ for s_, t1 in steps[p] if not t1]
        ones = [s_ for s_, t1 in steps[p] if t1]
        if not zeros or not ones or max(zeros) > min(ones):
            raise XcheckError(f"{rd}/{name}: pair {p}: no single turn on the ladder "
                              f"{sorted(steps[p])}")
        trips[p] = (max(zeros) + min(ones)) / 2
    return dict(gaps=gap, trips=trips, kick_mv=1e3 * max(abs(kw[k] - kn[k]) for k in kw),
                seconds=secs)


def decision_job(vals, pairs, addresses, t, trips, overdrive, rd, phase):
    """Decision time (ns): the slowest read whose t turned, sae 50 % rising to t's 50 %; four
    groups, each phase's pairs at their trip points + and - the overdrive, the rest unshifted."""
    vdd, n = conditions.VDD, len(addresses)
    drives = group_drives(addresses, 1, t, vdd)

    by_read = {(q[1], q[2]): q[0] for q in pairs}          # (ref, read) -> pair

    def shifts(ph, sign):
        out = []
        for r in REFS:
            values = [f"{trips[by_read[(r, i)]] + sign * overdrive:.6g}"
                      if phase.get(by_read.get((r, i))) == ph else "0" for i in range(n)]
            out.append(_shift_pwl(r, values, t, n))
        return "\n".join(out)
    meas = []
    for p, r, i, idx, _ in pairs:
        s = t["settle"] + i * t["period"]
        meas += [f".meas tran ts_{p} when v(sae)={vdd / 2:g} rise=1 td={s:.4f}n",
                 f".meas tran te_{p} find v(xdut.t{idx}) at={s + t['period'] - t['edge']:.4f}n",
                 f".meas tran tp_{p} find v(xdut.t{idx}) at={max(s - t['edge'], 0.01):.4f}n",
                 f".meas tran tc_{p} when v(xdut.t{idx})={vdd / 2:g} cross=1 "
                 f"td={s + t['precharge']:.4f}n"]
    v2 = dict(vals, DRIVES="\n".join(f"V{pin} {pin} 0 PWL({pwl})" for pin, pwl in drives.items()),
              POINTS=int(round(POINTS_PER_STEP * vals["GROUP_NS"] / t["step"])),
              SHIFT_1=shifts(1, 1), SHIFT_2=shifts(1, -1), SHIFT_3=shifts(2, 1),
              SHIFT_4=shifts(2, -1), MEAS="\n".join(meas))
    log, secs = run_deck(fill("insitu_timing_xcheck.cir", v2), rd, "timing")
    worst, turns = 0.0, []
    for m in parse_meas(log):
        ph = 1 if m["_seed"] <= 2 else 2
        for p, *_ in (q for q in pairs if phase[q[0]] == ph):
            if (m[f"te_{p}"] > vdd / 2) == (m[f"tp_{p}"] > vdd / 2):
                continue                          # no turn in this read: nothing to time
            tc = m.get(f"tc_{p}")
            late = tc is None or tc - m[f"ts_{p}"] > t["period"] * 1e-9
            d = float("inf") if late else tc - m[f"ts_{p}"]
            turns.append((m["_seed"], p, d))
            worst = max(worst, d)
    return dict(decision_ns=1e9 * worst if turns else None, turns=turns, seconds=secs)
