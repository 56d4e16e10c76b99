"""Cross-check of every figure the flow reports: ngspice decks beside this file, written apart from
the flow's templates and analysis code, filled here by plain text replacement, run in batch and
measured with their own .meas.

    from agquar.benches.xcheck import run as xcheck
    got = xcheck.figures("build/xh", [("tt", 27)], "build/xh/xcheck")
    got[("tt", 27)]["access_ns"], ...

What it shares with the flow, and why (everything else - stimulus, measurements, the scaling of
the extracted netlist to its interconnect corner, the cut of the comparator gates, the trip-point
method, every reduction - is this module's own):
  - the flow run's netlists: the extracted slice (R+C and C-only) and the array load
    (RUN/pex, RUN/array_load.spice): the cross-check measures the design the flow measured;
  - the specification and the design data: agquar/spec (supply, corners, the interconnect pairs
    and factors, seeds, tolerances), agquar/design/sizes.yaml (timing, sizes), the image;
  - model_err_pct: the figure is the column model's own error, so this module calls the model
    (column_model.predict) and holds it against its own DC deck; the model is what is checked;
  - margin_mv: formed by this module's own code from the per-seed gaps and trip points the flow
    measured in situ (RUN/mc/<corner>/insitu.json), not from runs of its own: one ladder deck
    takes about a minute (tt 27, one core), and a ladder per seed and phase would be 16 decks a
    corner in the short form (8 seeds), 80 in the long form, far more than the CI time the whole
    cross-check has.  Its own Monte Carlo reads give no stand-in for the gaps: a gap depends on
    the read before it, and those reads follow the image, not the in-situ group.  What is
    checked of the margin: the reduction (gap over seeds,
    mean and sample sigma of the offsets, the smallest pair), and the flow's nominal trip points
    against this module's ladder (trip_dev_mv, within TRIP_TOL_MV);
  - the ladder's centre: each pair's nominal offset from the flow's cmp stage
    (RUN/cmp/<corner>/result.json) places the short ladder about its trip point; the trip point
    is this module's own, and a flow offset off by more than the ladder's half span leaves no turn
    on it (an error).  A ladder wide enough without it would double the in-situ decks' time.

Decks (no template or analysis code of the flow's):
  read_xcheck.cir        the extracted slice (R+C, scaled here to the interconnect corner the
                         spec pairs with the process: rc_corner()) with the 16x16 array's
                         load; 8 reads and one reference-only period; .meas for the outputs, the word-line to output delay, the line
                         voltages at the sense instant and the energy drawn per period from every
                         supply and input.
  mc_xcheck.cir          the same read on the C-only netlist (its C scaled as above), kit `<corner>_mm` section, per seed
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
                 ladder's trip points -+ the overdrive (insitu_timing_xcheck.cir); every pair
                 must end at t = 1 at + and t = 0 at -, and so turn in one of its two reads
                 (decision_of(): a pair that never turns is undecided, an error);
  kick_mv        the largest change of v(dl) - v(ref) over each sense window, with sense enable
                 against without it, over both ladder decks (kick_of());
  model_err_pct  max over levels and references of |model - ngspice| / ngspice (model_error()).

Agreement rule (agree()): a count (pattern, mc_errors) must be equal; any other figure agrees when
    |flow - xcheck| <= tol * max(|flow|, |xcheck|, floor)
with tol = conditions.TOLERANCES["crosscheck"].  floor is 0 for figures that stay well away from
zero (access, energy, gap, model error: a pure relative rule, so a factor of 2, a min for a max
or a wrong edge shows however small the figure is against its limit) and the row's limit for
the margin, which crosses zero (20 mV: agreement within 2 mV near zero).  A figure that is
missing, not a number or infinite on either side never agrees: an undecided result (a latch
that never turned, an output that never toggled) is no agreement.

A check that cannot run fails: a missing file, a deck that does not end (`@@ done`), a failed
or missing measurement (other than the output crossings that may legitimately be absent), a
value that is not a finite number, a pair with no single turn on the ladder or none at its trip
point -+ the overdrive: each raises XcheckError naming the file, and main() exits 2 on it
(1 when a figure disagrees, 0 when every compared figure agrees and at least one was compared).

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
from .. import column_model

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
    try:
        flow, xcheck = float(flow), float(xcheck)
    except (TypeError, ValueError):
        return False
    if not (np.isfinite(flow) and np.isfinite(xcheck)):
        return False                           # undecided (a latch that never turned): no agreement
    tol = conditions.TOLERANCES["crosscheck"] if tol is None else tol
    if count:
        return flow == xcheck and flow == int(flow)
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
    try:
        text = (HERE / name).read_text()
    except OSError as e:
        raise XcheckError(f"{HERE / name}: {e.strerror or e}") from None
    for k, v in values.items():
        text = text.replace("{" + k + "}", str(v))
    left = sorted(set(re.findall(r"\{[^{}\n]*[A-Z][A-Z0-9_]+[^{}\n]*\}", text)))
    if left:
        raise XcheckError(f"{name}: placeholders left unfilled: {left}")
    return text


def run_deck(text, rundir, name):
    """ngspice -b on one deck, one thread, in its own folder (one folder per worker: the caller's
    rundir is the job's); the log, after check_log()."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / f"{name}.cir").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    t = time.monotonic()
    try:
        p = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=rundir, env=env,
                           stdin=subprocess.DEVNULL, capture_output=True, text=True)
    except FileNotFoundError:
        raise XcheckError(f"{rundir / name}.cir: ngspice not found on PATH") from None
    log = p.stdout + "\n" + p.stderr
    (rundir / f"{name}.log").write_text(log)
    check_log(log, p.returncode, f"{rundir / name}.log")
    return log, time.monotonic() - t


def check_log(log, returncode, where):
    """Raise XcheckError unless the run exited 0, reached its `@@ done` and shows no failure
    sign: an analysis stopped (the point cap's "interrupted" included), a solver failure, an
    error line, or a failed measurement other than the crossings of MAY_FAIL."""
    bad = [w for w in LOG_BAD if w in log]
    for line in log.splitlines():
        w = line.split()
        if len(w) >= 3 and w[0] == "Error:" and w[1] == "measure":
            if not MAY_FAIL.match(w[2]):
                bad.append(line.strip())
        elif line.lstrip().startswith(("Error", "error")):
            bad.append(line.strip())
    done = any(line.strip() == "@@ done" for line in log.splitlines())
    if returncode != 0 or bad or not done:
        raise XcheckError(f"{where}: ngspice run failed (exit {returncode}): "
                          f"{bad[:5] or 'no @@ done'}")


_MEAS = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
_DECK_MEAS = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([a-z][a-z0-9_]*)\s", re.I | re.M)


def number(text, where):
    """A finite float, or XcheckError naming `where` (an unparsed or NaN value is no figure)."""
    try:
        x = float(text)
    except (TypeError, ValueError):
        raise XcheckError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(x):
        raise XcheckError(f"{where}: {text!r} is not a finite number")
    return x


def parse_meas(log, where="log"):
    """[{measure: value}] per run: a run starts at each `@@ seed` and ends at the next marker
    (`@@ seed` or `@@ done`); a log without markers before `@@ done` is one run.  A measure line
    whose value is not a finite number, or a measure given twice in one run, raises; a failed
    crossing of MAY_FAIL is left out (its absence is what the caller reads)."""
    runs, cur, seed, opened = [], {}, None, False
    for k, line in enumerate(log.splitlines(), 1):
        s = line.strip()
        if s.startswith("@@ seed") or s == "@@ done":
            if cur or opened:
                runs.append(dict(cur, _seed=seed))
            cur, opened = {}, s.startswith("@@ seed")
            seed = int(number(s.split()[2] if len(s.split()) > 2 else "", f"{where}:{k}")) \
                if opened else None
            continue
        m = _MEAS.match(line)
        if m:
            name, val = m.group(1), m.group(2)
            if val.lower() == "failed" and MAY_FAIL.match(name):
                continue
            if name in cur:
                raise XcheckError(f"{where}:{k}: measure {name} twice in one run")
            cur[name] = number(val, f"{where}:{k}: {name}")
    if cur or opened:
        runs.append(dict(cur, _seed=seed))
    return runs


def measures(log, deck, where, n_runs=None):
    """parse_meas() of a log, with every .meas of its deck (but the crossings of MAY_FAIL) in
    every run, and `n_runs` runs when given."""
    runs = parse_meas(log, where)
    if n_runs is not None and len(runs) != n_runs:
        raise XcheckError(f"{where}: {len(runs)} result sets, expected {n_runs}")
    if not runs:
        raise XcheckError(f"{where}: no results")
    want = [n.lower() for n in _DECK_MEAS.findall(deck) if not MAY_FAIL.match(n.lower())]
    for r in runs:
        missing = [n for n in want if n not in r]
        if missing:
            raise XcheckError(f"{where}: run {r['_seed']}: measures missing {missing[:5]}")
    return runs


def subckt_ports(path, name):
    """Ports of `.subckt name` in a netlist file, in file order (continuation lines joined)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as e:
        raise XcheckError(f"{path}: {e.strerror or e}") from None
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


def gap_min_of(m, levels):
    """The smallest gap of a read run (V): over every read and each reference next to its level."""
    return min(g for _, _, g in gaps(m, levels))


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
                energy_pj=energy_pj(m), gap_min_v=gap_min_of(m, levels),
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


# values Magic writes for R (ohm) and C (with its unit); the scale letters ngspice reads
_RC_VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m|k|meg)?$", re.I)


def rc_corner(pex, rundir, process):
    """A copy of the extracted netlist `pex` with every R and C scaled to the interconnect
    corner the specification pairs with `process` (conditions.RC_CORNERS, RC_SCALE), written
    here apart from the flow's benches/rc.py.  Every R or C line must read `name node node
    value` with a plain value; any other form (more tokens, a parameter, an expression, a
    continuation line) raises, never stays unscaled.  Returns the copy's path."""
    if process not in conditions.RC_CORNERS:
        raise XcheckError(f"no interconnect corner paired with process {process!r}")
    corner = conditions.RC_CORNERS[process]
    f = conditions.RC_SCALE[corner]
    out, last_rc, n = [], False, {"r": 0, "c": 0}
    lines = Path(pex).read_text().splitlines()
    for k, line in enumerate(lines, 1):
        w = line.split()
        kind = w[0][0].lower() if w else ""
        if kind in "rc" and w:
            m = _RC_VALUE.match(w[3]) if len(w) == 4 else None
            if not m:
                raise XcheckError(f"{pex}:{k}: an R or C line not of the form "
                                  f"'name node node value': {line.strip()[:80]}")
            if f[kind] != 1.0:
                w[3] = f"{float(m.group(1)) * f[kind]:.6g}{m.group(2) or ''}"
                line = " ".join(w)
            n[kind] += 1
        elif kind == "+" and last_rc:
            raise XcheckError(f"{pex}:{k}: a continuation of an R or C line")
        last_rc = kind in "rc" and bool(w)
        out.append(line)
    if not n["c"]:
        raise XcheckError(f"{pex}: no C lines to scale")
    dst = Path(rundir) / f"{Path(pex).stem}_{corner}.spice"
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def read_job(run, process, temp, rundir):
    f = pex_files(run)
    rd = Path(rundir) / f"read_{process}_{temp}"
    net = rc_corner(f["rc"], rd, process)
    deck = fill("read_xcheck.cir", read_values(net, f["load"], process, temp))
    log, secs = run_deck(deck, rd, "read")
    m = measures(log, deck, rd / "read.log", n_runs=1)[0]
    return dict(read_figures(m), meas=m, seconds=secs)


def mc_job(run, process, temp, seeds, rundir, scale_c=True):
    f = pex_files(run)
    tag = f"mc_{process}_{temp}_s{seeds[0]}-{seeds[-1]}"
    rd = Path(rundir) / tag
    net = rc_corner(f["c"], rd, process) if scale_c else f["c"]
    vals = read_values(net, f["load"], f"{process}_mm", temp)
    vals.update(SEED_FIRST=seeds[0], SEED_LAST=seeds[-1])
    runs, secs = seeded_run("mc_xcheck.cir", vals, seeds, rd, "mc")
    return dict(runs=runs, seconds=secs)


def seeded_run(deck, vals, seeds, rd, name):
    """Run a deck that loops over consecutive seeds; its .meas results, one dict a seed."""
    if list(seeds) != list(range(seeds[0], seeds[-1] + 1)):
        raise XcheckError(f"seeds must be consecutive: {seeds}")
    text = fill(deck, vals)
    log, secs = run_deck(text, rd, name)
    runs = measures(log, text, Path(rd) / f"{name}.log")
    if [r["_seed"] for r in runs] != list(seeds):
        raise XcheckError(f"{rd}: results for seeds {[r['_seed'] for r in runs]}, want {seeds}")
    return runs, secs


DC_NAMES = ("l0", "l1", "l2", "l3") + REFS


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
    m = measures(log, "", rd / "column.log", n_runs=1)[0]
    missing = [k for k in DC_NAMES if k not in m]
    if missing:
        raise XcheckError(f"{rd / 'column.log'}: values missing {missing}")
    spice = dict(levels=[m[f"l{k}"] for k in range(4)], refs={r: m[r] for r in REFS})
    model = column_model.predict(s, process, temp)
    err, worst = model_error(model, spice, rd / "column.log")
    return dict(spice=spice, model=dict(levels=model["levels"], refs=model["refs"]),
                rel_err=err, model_err_pct=worst, seconds=secs)


def model_error(model, spice, where="column"):
    """({line: |model - ngspice| / ngspice}, the greatest of them in %) over the four levels and
    the three references; a zero or non-finite voltage on either side raises."""
    pairs = {f"l{k}": (model["levels"][k], spice["levels"][k]) for k in range(4)}
    pairs |= {r: (model["refs"][r], spice["refs"][r]) for r in REFS}
    err = {}
    for k, (a, b) in pairs.items():
        a, b = number(a, f"{where}: model {k}"), number(b, f"{where}: ngspice {k}")
        if b == 0:
            raise XcheckError(f"{where}: ngspice {k} is 0 V: no relative error")
        err[k] = abs(a - b) / abs(b)
    return err, 100 * max(err.values())


def _chunks(seq, n):
    n = max(1, min(n, len(seq)))
    k, r = divmod(len(seq), n)
    out, i = [], 0
    for j in range(n):
        out.append(seq[i:i + k + (j < r)])
        i += k + (j < r)
    return out


def insitu_margin(seeds, where="insitu.json"):
    """Margin (mV) from the flow's in-situ seed data [{pair: {gap, offset, side, ...}}]: per pair
    the smallest gap over the seeds + side x mean offset - 3 sample sigma; the smallest pair.
    At least two seeds, every seed with the same pairs, finite numbers, one side a pair; a trip
    point the flow marks clipped (at its bracket's end: a bound, not a trip point) is undecided.
    Each of these raises XcheckError."""
    if not isinstance(seeds, list) or len(seeds) < 2:
        raise XcheckError(f"{where}: {len(seeds) if isinstance(seeds, list) else 0} seeds: "
                          f"a sample sigma needs two or more")
    pairs = sorted(seeds[0]) if isinstance(seeds[0], dict) else []
    if not pairs:
        raise XcheckError(f"{where}: no pairs in the first seed")
    per_pair = []
    for p in pairs:
        gap, offs, sides = [], [], set()
        for k, s in enumerate(seeds):
            d = s.get(p) if isinstance(s, dict) else None
            if not isinstance(d, dict) or set(s) != set(pairs):
                raise XcheckError(f"{where}: seed {k} lacks pair {p} or has others")
            if d.get("clipped"):
                raise XcheckError(f"{where}: seed {k}, pair {p}: the trip point is clipped at "
                                  f"the bracket's end (undecided)")
            at = f"{where}: seed {k}, pair {p}"
            gap.append(number(d.get("gap"), f"{at}: gap"))
            offs.append(number(d.get("offset"), f"{at}: offset"))
            sides.add(number(d.get("side"), f"{at}: side"))
        if len(sides) != 1 or sides - {1.0, -1.0}:
            raise XcheckError(f"{where}: pair {p}: side {sorted(sides)}, want one of +1, -1")
        o = np.array(offs)
        per_pair.append(min(gap) + sides.pop() * o.mean() - 3 * o.std(ddof=1))
    return 1e3 * min(per_pair)


def mc_errors_of(runs, bits):
    """Pattern errors summed over every seed's read."""
    if not runs:
        raise XcheckError("no Monte Carlo reads to count")
    return sum(pattern_errors(m, bits) for m in runs)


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
            # the margin rests on the flow's data (module doc): a fault there fails this figure
            # (None, with its reason under "errors"), not the other figures' runs
            try:
                out[c]["margin_mv"] = margin_of_run(run, c)
            except XcheckError as e:
                out[c]["margin_mv"] = None
                out[c].setdefault("errors", {})["margin_mv"] = str(e)
    for c in mc_corners:
        mc[c].sort(key=lambda m: m["_seed"])
        if [m["_seed"] for m in mc[c]] != list(seeds):
            raise XcheckError(f"{c}: Monte Carlo reads for seeds {[m['_seed'] for m in mc[c]]}, "
                              f"want {seeds}")
        if "mc_errors" in need[c]:
            out[c]["mc_errors"] = mc_errors_of(mc[c], bits)
        out[c]["mc_words"] = {m["_seed"]: words_read(m) for m in mc[c]}
        out[c]["mc_gap_min_v"] = {m["_seed"]: gap_min_of(m, levels) for m in mc[c]}
    wall = time.monotonic() - t0
    for c in corners:
        out[c]["seconds"]["wall_all_corners"] = wall
    return out


def margin_of_run(run, corner):
    """insitu_margin() of RUN/mc/<corner>/insitu.json; a missing or unreadable file raises."""
    f = Path(run) / "mc" / f"{corner[0]}_{corner[1]}" / "insitu.json"
    return insitu_margin(flow_json(f, "seeds", "in-situ Monte Carlo data", "mc"), f)


def flow_json(f, key, what, stage):
    """json.loads(f)[key] of a file the flow's `stage` wrote; a missing or unreadable file
    raises (a figure of the cross-check may not rest on data that is not there)."""
    if not f.is_file():
        raise XcheckError(f"no {what} {f}: run the flow's {stage} stage")
    try:
        return json.loads(f.read_text())[key]
    except (ValueError, KeyError, TypeError) as e:
        raise XcheckError(f"{f}: unreadable ({type(e).__name__}: {e})") from None


def trip_deviation(run, corner, trips):
    """Largest |flow - ladder| (mV) over the pairs' nominal trip points at `corner` (the flow's
    from its cmp stage, RUN/cmp/<corner>/result.json)."""
    f = Path(run) / "cmp" / f"{corner[0]}_{corner[1]}" / "result.json"
    flow = flow_json(f, "pairs", "in-situ comparator results", "cmp")
    if not trips or set(flow) != set(trips):
        raise XcheckError(f"{f}: pairs {sorted(flow)} differ from the ladder's {sorted(trips)}")
    return 1e3 * max(abs(number(flow[p].get("trip"), f"{f}: {p} trip") - trips[p])
                     for p in trips)


# ------------------------------------------------------------------------------ the flow's side
def flow_figures(run):
    """{figure: {(process, temp): value}} from the flow's figures files and result.json."""
    run = Path(run)
    out = {k: {} for k in FIGURES}
    by_row = {row: k for k, (row, _, _) in FIGURES.items() if row}
    for stage in sorted({st for _, st, _ in FIGURES.values()}):
        path = run / "figures" / f"{stage}.json"
        if not path.is_file():
            continue                      # its figures stay missing: each then disagrees
        try:
            figs = json.loads(path.read_text())["figures"]
            for f in figs:
                if f["row"] in by_row and "/" in str(f["corner"]):
                    p, t = f["corner"].split("/")
                    slot = out[by_row[f["row"]]]
                    if (p, int(t)) in slot:
                        raise XcheckError(f"{path}: {f['row']} at {f['corner']} twice")
                    slot[(p, int(t))] = f["value"]
        except (ValueError, KeyError, TypeError, AttributeError) as e:
            raise XcheckError(f"{path}: unreadable ({type(e).__name__}: {e})") from None
    for res in (run / "bench").glob("*/result.json"):
        p, t = res.parent.name.split("_", 1)
        try:
            g = json.loads(res.read_text()).get("gap_min")
            out["gap_min_v"][(p, int(t))] = g
        except (ValueError, TypeError, AttributeError) as e:
            raise XcheckError(f"{res}: unreadable ({type(e).__name__}: {e})") from None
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
            if all(isinstance(v, (int, float)) and np.isfinite(v) for v in (a, b)) \
                    and max(abs(a), abs(b)) > 0:
                rel = (b - a) / max(abs(a), abs(b))
            rows.append(dict(figure=k, corner=f"{c[0]}/{c[1]}", flow=a, xcheck=b, rel=rel,
                             agree=agree_figure(k, a, b, spec, tol),
                             error=figs.get("errors", {}).get(k)))
    return rows


def verdict(rows):
    """Exit status of a comparison: 2 when a figure could not be formed (its error) or nothing
    was compared, 1 when a figure disagrees, 0 when every one agrees."""
    if not rows or any(r.get("error") for r in rows):
        return 2
    return 0 if all(r["agree"] for r in rows) else 1


def compare_md(rows):
    """The comparison as a short Markdown table."""
    out = ["| figure | corner | flow | cross-check | difference | agree |", "|---|---|---|---|---|---|"]
    for r in rows:
        rel = "-" if r["rel"] is None else f"{100 * r['rel']:+.2f} %"
        a, b = ("-" if v is None else f"{v:.6g}" for v in (r["flow"], r["xcheck"]))
        out.append(f"| {r['figure']} | {r['corner']} | {a} | {b} | {rel} | "
                   f"{'yes' if r['agree'] else 'NO'}"
                   f"{' (' + r['error'] + ')' if r.get('error') else ''} |")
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
    try:
        got = figures(a.run, want, rundir, long=a.long)
        rows = compare(a.run, got)
    except XcheckError as e:
        print(f"error: {' | '.join(l.strip() for l in str(e).splitlines() if l.strip())}")
        return 2
    return report(rows, got, a.out, "figure", 14)


def report(rows, got, out, key, width):
    """Print each compared figure (its name under `key`) and each corner's run seconds, write
    them to `out` (JSON) when given, and return the verdict's exit status."""
    for r in rows:
        rel = "-" if r["rel"] is None else f"{100 * r['rel']:+.1f} %"
        print(f"{r[key]:{width}s} {r['corner']:7s} flow {r['flow']!s:>12.12} xcheck "
              f"{r['xcheck']!s:>12.12} {rel:>9s} {'ok' if r['agree'] else 'DISAGREE'}"
              + (f"  error: {r['error']}" if r.get("error") else ""))
    for c, v in got.items():
        secs = {k: round(s, 1) for k, s in v["seconds"].items()}
        print(f"{c[0]}/{c[1]}: seconds {json.dumps(secs)}")
    if out:
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        Path(out).write_text(json.dumps(dict(
            rows=rows, xcheck={f"{c[0]}/{c[1]}": v for c, v in got.items()}), indent=1,
            default=str))
    return verdict(rows)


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
    net = rc_corner(f["c"], rd, process)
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
    centre = ladder_centre(run, (process, temp), [q[0] for q in pairs])
    gap, trips, kw, kn, secs = {}, {}, {}, {}, 0.0
    for ph in (1, 2):
        mine = [q for q in pairs if phase[q[0]] == ph]
        res = ladder_job(vals, mine, addresses, t, rd, f"ladder{ph}", centre)
        gap.update(res["gaps"])
        trips.update(res["trips"])
        kw.update(res["kw"])
        kn.update(res["kn"])
        secs += res["seconds"]
    dec = decision_job(vals, pairs, addresses, t, trips, overdrive, rd, phase)
    return dict(gaps=gap, trips=trips, offsets={p: trips[p] - gap[p] for p in trips},
                kick_mv=kick_of(kw, kn, rd), decision_ns=dec["decision_ns"], turns=dec["turns"],
                seconds=secs + dec["seconds"])


def ladder_centre(run, corner, pairs):
    """{pair: the flow's nominal in-situ offset (V)} from RUN/cmp/<corner>/result.json: where
    the ladder is placed (module doc).  A missing file or pair, or a value that is not a finite
    number, raises: no centre defaults to 0."""
    f = Path(run) / "cmp" / f"{corner[0]}_{corner[1]}" / "result.json"
    flow = flow_json(f, "pairs", "in-situ comparator results", "cmp")
    missing = [p for p in pairs if p not in flow or "offset" not in flow[p]]
    if missing:
        raise XcheckError(f"{f}: no offset for pairs {missing}")
    return {p: number(flow[p]["offset"], f"{f}: {p} offset") for p in pairs}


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
        ladder.append(f"let xb_{p} = xl_{p} - xr_{p} + ({centre[p]:.6g})")     # no default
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
    res = ladder_result(log, [q[0] for q in pairs], ng, ksteps, vdd, Path(rd) / f"{name}.log")
    return dict(res, seconds=secs)


def ladder_result(log, pairs, steps_each, ksteps, vdd, where):
    """Gaps (V), trip points (V) and the kickback samples of `pairs` from a ladder deck's log:
    every pair needs its gap, `steps_each` ladder steps with a single turn (every step read as
    t = 0 below every step read as t = 1) and `ksteps` samples with and without sense enable."""
    gap, steps, kw, kn = {}, {}, {}, {}
    for k, line in enumerate(log.splitlines(), 1):
        w = line.split()
        if not w or not w[0].startswith("@@") or w[0] in ("@@", "@@seed"):
            continue
        at = f"{where}:{k}"
        if w[0] == "@@gap" and len(w) == 4:
            gap[w[1]] = number(w[2], at) - number(w[3], at)
        elif w[0] == "@@step" and len(w) == 5:
            steps.setdefault(w[1], []).append((number(w[3], at), number(w[4], at) > vdd / 2))
        elif w[0] in ("@@kw", "@@kn") and len(w) == 5:
            (kw if w[0] == "@@kw" else kn)[(w[1], int(number(w[2], at)))] = \
                number(w[3], at) - number(w[4], at)
        else:
            raise XcheckError(f"{at}: unparsed line {line.strip()[:80]!r}")
    trips = {}
    for p in pairs:
        if p not in gap:
            raise XcheckError(f"{where}: pair {p}: no gap")
        if len(steps.get(p, ())) != steps_each:
            raise XcheckError(f"{where}: pair {p}: {len(steps.get(p, ()))} ladder steps, "
                              f"want {steps_each}")
        trips[p] = trip_of(steps[p], f"{where}: pair {p}")
        for tag, got in (("with", kw), ("without", kn)):
            n = sum(1 for q, _ in got if q == p)
            if n != ksteps:
                raise XcheckError(f"{where}: pair {p}: {n} kickback samples {tag} sense enable, "
                                  f"want {ksteps}")
    return dict(gaps=gap, trips=trips, kw=kw, kn=kn)


def trip_of(steps, where="ladder"):
    """The trip point of one ladder [(shift V, t read as 1)]: half way between the largest shift
    read as t = 0 and the smallest read as t = 1; raises unless the ladder turns once (each
    side non-empty, every 0 below every 1)."""
    zeros = [s for s, one in steps if not one]
    ones = [s for s, one in steps if one]
    if not zeros or not ones or max(zeros) > min(ones):
        raise XcheckError(f"{where}: no single turn on the ladder {sorted(steps)}")
    return (max(zeros) + min(ones)) / 2


def kick_of(kw, kn, where="ladder"):
    """Kickback (mV): the greatest |(dl - ref) with sense enable - (dl - ref) without it| over
    every pair's samples; both sets must hold the same samples."""
    if not kw or set(kw) != set(kn):
        raise XcheckError(f"{where}: kickback samples with and without sense enable differ "
                          f"({len(kw)} against {len(kn)})")
    return 1e3 * max(abs(kw[k] - kn[k]) for k in kw)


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
    deck = fill("insitu_timing_xcheck.cir", v2)
    log, secs = run_deck(deck, rd, "timing")
    runs = measures(log, deck, Path(rd) / "timing.log", n_runs=4)
    dec, turns = decision_of(runs, pairs, phase, t["period"], vdd, Path(rd) / "timing.log")
    return dict(decision_ns=dec, turns=turns, seconds=secs)


def decision_of(runs, pairs, phase, period_ns, vdd, where="timing"):
    """(decision time ns, [(group, pair, seconds)]) from the timing deck's four runs (groups 1, 2:
    the first pairs at trip + and - the overdrive; 3, 4: the second pairs).  Each pair must end
    its read at t = 1 at + the overdrive and at t = 0 at - it, so that it turns from the read
    before in exactly one of its two groups: a pair that never turns, or turns the wrong way, is
    undecided and raises.  The turn is timed from sae's 50 % rising to t's first 50 % crossing
    after the word line; a crossing missing or before sae raises, one later than a period is
    inf.  The decision time is the slowest turn."""
    if [m["_seed"] for m in runs] != [1, 2, 3, 4]:
        raise XcheckError(f"{where}: groups {[m['_seed'] for m in runs]}, want [1, 2, 3, 4]")
    by_group = {m["_seed"]: m for m in runs}
    turns = []
    for p, *_ in pairs:
        plus, minus = (by_group[g] for g in ((1, 2) if phase[p] == 1 else (3, 4)))
        end = {sign: m[f"te_{p}"] > vdd / 2 for sign, m in (("+", plus), ("-", minus))}
        if end != {"+": True, "-": False}:
            raise XcheckError(f"{where}: pair {p} undecided at its trip point -+ the overdrive: "
                              f"t ends {int(end['+'])} at +, {int(end['-'])} at - "
                              f"(want 1 and 0)")
        turned = [m for m in (plus, minus) if (m[f"te_{p}"] > vdd / 2) != (m[f"tp_{p}"] > vdd / 2)]
        if len(turned) != 1:
            raise XcheckError(f"{where}: pair {p} turns in {len(turned)} of its two groups, "
                              f"want 1")
        m = turned[0]
        tc = m.get(f"tc_{p}")
        if tc is None:
            raise XcheckError(f"{where}: pair {p}, group {m['_seed']}: t turned but its "
                              f"crossing was not measured")
        d = tc - m[f"ts_{p}"]
        if d < 0:
            raise XcheckError(f"{where}: pair {p}, group {m['_seed']}: t crossed "
                              f"{-1e9 * d:.3f} ns before sense enable")
        turns.append((m["_seed"], p, float("inf") if d > period_ns * 1e-9 else d))
    return 1e9 * max(d for _, _, d in turns), turns


if __name__ == "__main__":
    raise SystemExit(main())
