"""The spine flow: hex image -> slice netlist and layout -> DRC, LVS, extraction -> benches on the
extracted slice -> planted faults (deliberate test bugs kept in tests/faults/, applied to copies of
the run's built views) -> the spec table.

    python3 -m agquar.flow --run build/spine [--long] [--image F] STAGE

Stages: build drc lvs pex blocks blockbench bench cmp mc model faults check, or main (all of them
in order; blocks and blockbench: the array's blocks alone, agquar/blocks.py).  Every
stage writes its figures to RUN/figures/<stage>.json, stamped with the run's id, the image's
sha256 and the form (RUN/manifest.json); `check` holds them against the spec and refuses figures
of another run or image.  Every figure names what it was measured on (`on`: the slice, or the
array block a block stage measured: cell_array, row_decoder).
Short form (CI): the spec's short corners and seeds_short Monte Carlo seeds; --long: every
process x temperature and seeds_long seeds, and a corner matrix (RUN/long.md, copied to
reports/long.md by `make long`).  ngspice runs are single-threaded and spread over AGQUAR_JOBS
workers (default: the machine's cores), each in its own folder.
Exit status: 0 the spec holds, 1 a check failed, 2 a run error (bad image, missing kit or tool).
`main` exits 1 when DRC is not clean or LVS fails, whatever the spec table says (SIGNOFF).
"""
import argparse
import hashlib
import importlib.util
import json
import os
import shutil
import sys
import time
import uuid
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .array import slice as slice_mod
from .array.image import ImageError, read_image
from .benches import array_load, ngspice, profile, rc, read
from .cells.column import REFS
from .spec import check, conditions

DEFAULT_IMAGE = Path(__file__).resolve().parents[1] / "tests" / "cases" / "spine.hex"
TOP = slice_mod.TOP


class FlowError(RuntimeError):
    pass


def cores():
    """Cores this process may run on (a CI machine may have 2; taskset may give fewer)."""
    return len(os.sched_getaffinity(0))


# Stages whose verdict is their own: a sign-off tool's pass or fail.  Their rows are also in
# the spec table, but the flow does not leave the verdict to the checker alone: DRC not clean
# or LVS failing fails the run (exit 1) whatever the table says.  (Extraction's own checks,
# the C check among them, raise ExtractError: a run error, exit 2.)  The rows of the bench
# stages are judged by the checker with the not-yet-met list.
SIGNOFF = ("build", "drc", "lvs", "pex", "blocks")


def signoff_status(status, verdicts):
    """The exit status of `main`: the checker's `status`, made 1 when a sign-off stage failed
    (a run error, 2, stays 2)."""
    failed = [st for st in SIGNOFF if verdicts.get(st) is not True]
    if failed:
        print(f"sign-off failed: {', '.join(failed)}", file=sys.stderr)
        return max(status, 1)
    return status


PLANTED = Path(__file__).resolve().parents[1] / "tests" / "faults"


def load_planted():
    """The planted-fault package in tests/faults/ (loaded from the source tree: the faults are
    test bugs, not part of the package), once per process."""
    name = "agquar_planted"
    if name in sys.modules:
        return sys.modules[name]
    init = PLANTED / "__init__.py"
    if not init.is_file():
        raise FlowError(f"no {init}: the planted faults live in the source tree's tests/")
    spec = importlib.util.spec_from_file_location(name, init,
                                                  submodule_search_locations=[str(PLANTED)])
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    except BaseException:
        del sys.modules[name]
        raise
    return mod


class Flow:
    OBJECT = "slice"          # what this flow measures on (spec `objects`)

    def __init__(self, run, image=DEFAULT_IMAGE, long=False, sizes=None):
        from .design import sizes as sizes_mod
        self.run = Path(run)
        self.image_path = Path(image)
        self.long = long
        self.form = "long" if long else "short"
        self.spec = check.load_spec()
        self.sizes = sizes or sizes_mod.load()
        self.jobs = int(os.environ.get("AGQUAR_JOBS", cores()))
        self._levels = None

    # ---------------------------------------------------------------- helpers
    @property
    def corners(self):
        return conditions.corners(self.long)

    @property
    def seeds(self):
        return conditions.seeds(self.long)

    def path(self, *parts):
        return self.run.joinpath(*parts)

    def image_sha256(self):
        try:
            return hashlib.sha256(self.image_path.read_bytes()).hexdigest()
        except OSError as e:
            raise FlowError(f"{self.image_path}: cannot read image: {e}") from None

    def manifest(self, new=False):
        """The run's identity: a new id for `main`; a lone stage joins the run in the folder when
        its image and form are the same, else starts a new one (older figures are then refused)."""
        mpath = self.path("manifest.json")
        sha = self.image_sha256()
        if not new and mpath.is_file():
            m = json.loads(mpath.read_text())
            if m.get("image_sha256") == sha and m.get("form") == self.form:
                return m
        m = dict(run_id=uuid.uuid4().hex[:12], image=str(self.image_path), image_sha256=sha,
                 form=self.form, corners=[f"{p}/{t}" for p, t in self.corners],
                 seeds=len(self.seeds), jobs=self.jobs, cores=cores())
        mpath.parent.mkdir(parents=True, exist_ok=True)
        mpath.write_text(json.dumps(m, indent=1))
        return m

    def figures(self, stage, rows):
        """Write a stage's figures, each stamped with the object it was measured on."""
        m = self.manifest()
        rows = [dict(r, on=r.get("on", self.OBJECT)) for r in rows]
        out = self.path("figures", f"{stage}.json")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(dict(run_id=m["run_id"], image_sha256=m["image_sha256"],
                                       form=m["form"], figures=rows), indent=1))
        return rows

    def parallel(self, fn, items):
        with ThreadPoolExecutor(max_workers=max(1, min(self.jobs, len(items)))) as ex:
            return list(ex.map(fn, items))

    def image(self):
        return read_image(self.image_path, slice_mod.SPINE)

    def expected_levels(self):
        """Level of each address; read once (every run's figures are formed against it)."""
        if self._levels is None:
            img = self.image()
            g = img.geometry
            self._levels = [img.level(a // g.mux, a % g.mux) for a in range(g.words)]
        return list(self._levels)

    # ---------------------------------------------------------------- stages
    def build(self, rundir=None):
        """The slice (netlist, layout) and, beside it, the 16x16 array's load on its control
        lines that the benches hang on the slice's pins."""
        sch, gds = slice_mod.build(self.image_path, rundir or self.run, self.sizes)
        devs = slice_mod.devices(self.image(), self.sizes)
        load = Path(rundir or self.run) / "array_load.spice"
        load.write_text(array_load.subckt(slice_mod.CONTROL, devs, self.sizes))
        return sch, gds

    def drc(self, rundir=None):
        from .signoff.drc import run_drc
        rundir = Path(rundir or self.run)
        res = run_drc(rundir / f"{TOP}.gds", TOP, rundir / "drc")
        print(res.summary())
        return res

    def lvs(self, rundir=None):
        from .signoff.lvs import run_lvs
        rundir = Path(rundir or self.run)
        res = run_lvs(rundir / f"{TOP}.gds", TOP, rundir / f"{TOP}.spice", rundir / "lvs",
                      ports=slice_mod.PORTS)
        print(res.summary())
        return res

    def pex(self, rundir=None):
        """Magic's extraction, then the reduced R+C netlist the read benches simulate."""
        from .signoff.extract import run_extract
        from .signoff.reduce import reduce_netlist
        rundir = Path(rundir or self.run)
        res = run_extract(rundir / f"{TOP}.gds", TOP, rundir / "pex", ports=slice_mod.PORTS)
        print(f"extracted {res.pex_kind}: {res.n_caps} C, {res.n_res} R -> {res.pex_spice}")
        red = reduce_netlist(res.pex_spice, Path(res.pex_spice).with_name(self.PEX_FILES["rc"]),
                             TOP)
        print(f"reduced: {red.r_after} R, {red.c_after} C, {red.nodes_after} wire nodes "
              f"(from {red.r_before} R, {red.c_before} C, {red.nodes_before}; tau "
              f"{red.tau:g} s)")
        return Path(res.pex_spice)

    def schedule(self):
        """The read bench's sequence: every address in order, then the reference-only period."""
        return read.Schedule(self.sizes["timing"], list(range(len(self.expected_levels()))),
                             slice_mod.SPINE.mux, slice_mod.SPINE.rows)

    def figures_of(self, meas):
        """One run's reads and figures from its .meas results."""
        return read.analyse(meas, self.schedule(), self.expected_levels(), self.spec["supply_v"],
                            slice_mod.CONTROL, array_load.data_columns(self.sizes))

    def read_bench(self, netlist, rundir, corner, temp, seeds=None):
        """One read bench run (all addresses); with seeds, one result per seed.  The deck
        measures (.meas); this collects its results and forms the figures."""
        return self.run_read(self.read_deck(netlist, rundir, corner, temp, seeds), rundir, seeds)

    def read_deck(self, netlist, rundir, corner, temp, seeds=None):
        """The read bench deck on `netlist` (at the interconnect corner paired with `corner`)."""
        load = Path(netlist).parents[1] / "array_load.spice"
        if not load.is_file():
            raise FlowError(f"no array load {load}: run the build stage first")
        netlist = rc.corner_netlist(netlist, rundir, self.spec, corner)
        return read.deck(netlist, load, TOP, array_load.SUBCKT, self.schedule(),
                         self.expected_levels(), corner, temp, self.spec["supply_v"],
                         self.sizes["timing"]["c_out"], slice_mod.CONTROL, seeds)

    def run_read(self, deck, rundir, seeds=None):
        """Run a read deck and form each run's figures from its .meas results."""
        runs = read.collect(ngspice.run(deck, rundir, "read", may_fail=("acc_",)))
        if len(runs) != len(seeds or [None]):
            raise FlowError(f"{rundir}/read.log: {len(runs)} runs measured, "
                            f"{len(seeds or [None])} expected")
        return [self.figures_of(m) for _, m in runs]

    # ---------------------------------------------------------------- figure stages
    def stage_build(self):
        sch, gds = self.build()
        print(f"built {sch} and {gds}")
        return True

    def stage_drc(self):
        res = self.drc()
        self.figures("drc", [
            dict(row="drc_errors_klayout", corner="layout", value=res.klayout_total, source="drc"),
            dict(row="drc_errors_magic", corner="layout", value=res.magic_total, source="drc")])
        return res.clean

    def stage_lvs(self):
        res = self.lvs()
        self.figures("lvs", [dict(row="lvs_mismatches", corner="layout", source="lvs",
                                  value=0 if res.passed else max(1, len(res.mismatch)))])
        return res.passed

    def stage_pex(self):
        self.pex()
        return True

    # the array's blocks alone (agquar/blocks.py): sign-off, then their benches
    def stage_blocks(self):
        from . import blocks
        return blocks.stage_blocks(self)

    def stage_blockbench(self):
        from . import blocks
        return blocks.stage_blockbench(self)

    # the extracted netlists: R and C reduced (the read benches: every wire node faster than
    # reduce.TAU_S folded into its neighbours), R and C in full (the cross-check), C only (the
    # Monte Carlo and in-situ benches: the wire R shifts data and reference lines alike and is
    # covered by the R+C benches)
    PEX_FILES = {"rc": f"{TOP}_pex_red.spice", "full": f"{TOP}_pex.spice", "c": f"{TOP}_pex_c.spice"}

    def pex_netlist(self, rundir=None, kind="rc"):
        """The extracted netlist of `kind` (PEX_FILES)."""
        p = Path(rundir or self.run) / "pex" / self.PEX_FILES[kind]
        if not p.is_file():
            raise FlowError(f"no extracted netlist {p}: run the pex stage first")
        return p

    def stage_bench(self):
        net = self.pex_netlist()

        def one(c):
            res = self.read_bench(net, self.path("bench", f"{c[0]}_{c[1]}"), *c)[0]
            self.path("bench", f"{c[0]}_{c[1]}", "result.json").write_text(
                json.dumps(res, indent=1, default=float))
            return c, res
        rows = []
        for (p, t), res in self.parallel(one, self.corners):
            corner = f"{p}/{t}"
            print(f"read {corner}: {res['errors']} errors, gap {1e3 * res['gap_min']:.1f} mV, "
                  f"access {res['access']} ns, {1e12 * res['e_word']:.2f} pJ/word")
            rows += [dict(row="pattern_errors", corner=corner, value=res["errors"], source="bench"),
                     dict(row="access_time", corner=corner, value=res["access"], source="bench"),
                     dict(row="energy_per_word", corner=corner, value=1e12 * res["e_word"],
                          source="bench")]
        self.figures("bench", rows)
        return all(check.passes(self.spec["rows"][r["row"]], r["value"]) for r in rows)

    def chunks(self, items, n):
        """Split items into at most n nearly equal runs (one ngspice process each)."""
        n = max(1, min(n, len(items)))
        return [items[i::n] for i in range(n)]

    def insitu_bench(self, netlist, rundir, corner):
        """The in-situ comparator bench (benches/insitu.py) on `netlist` at the interconnect
        corner paired with `corner`."""
        from .benches import insitu
        load = Path(netlist).parents[1] / "array_load.spice"
        if not load.is_file():
            raise FlowError(f"no array load {load}: run the build stage first")
        rundir = Path(rundir)
        rundir.mkdir(parents=True, exist_ok=True)
        net = rc.corner_netlist(netlist, rundir, self.spec, corner)
        return insitu.Bench(net, load, TOP, array_load.SUBCKT, self.sizes,
                            self.expected_levels(), slice_mod.SPINE.mux, slice_mod.SPINE.rows,
                            self.spec["supply_v"], self.sizes["timing"]["c_out"],
                            slice_mod.CONTROL, rundir)

    def stage_cmp(self):
        """The comparators in the read path of the extracted slice (C only: the column's load,
        mux and line C), nominal devices, at cmp_corners: every comparator's trip point with each
        neighbouring level, its decision time at the trip point -+ the overdrive, and the
        kickback on the lines (benches/insitu.py)."""
        from .benches import insitu
        net = self.pex_netlist(kind="c")
        od = self.spec["comparator"]["overdrive_mv"] / 1e3

        def one(c):
            p, t = c
            b = self.insitu_bench(net, self.path("cmp", f"{p}_{t}"), p)
            pairs = b.trips("trips", p, t, kick=True)[0][1]
            dts = b.decision_times("timing", p, t, {n: d["trip"] for n, d in pairs.items()}, od)
            res = dict(pairs=pairs, decision_time=dts)
            self.path("cmp", f"{p}_{t}", "result.json").write_text(
                json.dumps(res, indent=1, default=float))
            return c, res
        rows = []
        for (p, t), res in self.parallel(one, self.cmp_corners):
            corner = f"{p}/{t}"
            dt, kick = insitu.decision_figure(res), insitu.kick_figure(res)
            print(f"comparators {corner}: decision {'-' if dt is None else f'{1e9 * dt:.3g}'} ns, kickback "
                  f"{1e3 * kick:.1f} mV, offsets " + ", ".join(
                      f"{n} {1e3 * d['offset']:+.1f}" for n, d in sorted(res["pairs"].items())))
            rows += [dict(row="cmp_decision_time", corner=corner,
                          value=None if dt is None else 1e9 * dt, source="cmp"),
                     dict(row="cmp_kickback", corner=corner, value=1e3 * kick, source="cmp")]
        self.figures("cmp", rows)
        return all(check.passes(self.spec["rows"][r["row"]], r["value"]) for r in rows)

    @property
    def mc_corners(self):
        """Where the Monte Carlo runs: every corner in the long form; in the short form the
        spec's mc_short_corners (typical and the worst corner of each row it measures, from the
        last long run)."""
        return self.corners if self.long else [tuple(c) for c in self.spec["mc_short_corners"]]

    @property
    def cmp_corners(self):
        """Where the nominal in-situ comparator benches run: every corner in the long form; in
        the short form the spec's cmp_short_corners (typical, the worst corner of each row
        they measure, and every Monte Carlo corner, which centres on their trip points)."""
        return self.corners if self.long else [tuple(c) for c in self.spec["cmp_short_corners"]]

    def nominal_offsets(self, p, t):
        """Each pair's nominal in-situ offset (V) from the cmp stage, to centre the Monte Carlo
        bisection on; a run error when that stage has not run at this corner (a bisection
        centred elsewhere would measure something else)."""
        f = self.path("cmp", f"{p}_{t}", "result.json")
        if not f.is_file():
            raise FlowError(f"no nominal trip points {f}: run the cmp stage at {p}/{t} first")
        return {n: d["offset"] for n, d in json.loads(f.read_text())["pairs"].items()}

    def stage_mc(self):
        """Fixed-seed mismatch runs of the extracted slice (C only): read errors of the image's
        pattern over all seeds, and the margin from each comparator's in-situ offsets
        (benches/insitu.py: the smallest gap over the seeds plus the mean offset in its
        direction minus 3 sigma, per comparator and neighbouring level)."""
        from .benches import insitu
        net = self.pex_netlist(kind="c")
        corners = self.mc_corners
        # about four runs a worker of each kind, so the last round is short
        per_corner = min(len(self.seeds), max(1, -(-4 * self.jobs // len(corners))))
        chunks = list(enumerate(self.chunks(self.seeds, per_corner)))
        # the in-situ chunks first: each takes about four times a read chunk, so the last
        # round of the pool is short
        jobs = [("insitu", c, k, seeds) for c in corners for k, seeds in chunks] + \
               [("read", c, k, seeds) for c in corners for k, seeds in chunks]

        def one(job):
            kind, (p, t), k, seeds = job
            rd = self.path("mc", f"{p}_{t}", f"{kind}{k}")
            if kind == "read":
                return job, self.read_bench(net, rd, p, t, seeds)
            b = self.insitu_bench(net, rd, p)
            runs = b.trips("offset", p, t, seeds=seeds, centre=self.nominal_offsets(p, t),
                           bracket=insitu.MC_BRACKET, steps=insitu.MC_STEPS)
            if [lbl for lbl, _ in runs] != [str(s) for s in seeds]:
                raise FlowError(f"{rd}/offset.log: runs {[lbl for lbl, _ in runs]}, "
                                f"seeds {seeds} expected")
            return job, [pairs for _, pairs in runs]
        reads, offsets = {}, {}
        for (kind, c, _k, seeds), res in self.parallel(one, jobs):
            (reads if kind == "read" else offsets).setdefault(c, []).extend(zip(seeds, res))
        rows, summary = [], {}
        for (p, t) in corners:
            corner = f"{p}/{t}"
            # in seed order (the chunks interleave the seeds)
            results = [dict(r, seed=s) for s, r in sorted(reads[(p, t)], key=lambda x: x[0])]
            seed_ids, pairs = zip(*sorted(offsets[(p, t)], key=lambda x: x[0]))
            pairs = list(pairs)
            margin, worst, stats = insitu.margin(pairs)
            errors = read.errors_over_seeds(results)
            self.path("mc", f"{p}_{t}", "results.json").write_text(
                json.dumps(results, indent=1, default=float))
            self.path("mc", f"{p}_{t}", "insitu.json").write_text(
                json.dumps(dict(seed_ids=list(seed_ids), seeds=pairs, stats=stats,
                                margin=margin, worst=worst),
                           indent=1, default=float))
            summary[corner] = dict(seeds=len(results), errors=errors, margin_mv=1e3 * margin,
                                   worst_pair=worst,
                                   insitu_errors=sum(not d["right"] for s in pairs
                                                     for d in s.values()),
                                   clipped=sum(d["clipped"] for s in pairs for d in s.values()),
                                   pairs={n: {k: 1e3 * v for k, v in st.items()}
                                          for n, st in stats.items()})
            print(f"mc {corner}: {len(results)} seeds, {errors} read errors, margin "
                  f"{1e3 * margin:.1f} mV ({worst}: sigma {1e3 * stats[worst]['sigma']:.1f}, "
                  f"mean {1e3 * stats[worst]['mean']:+.1f} mV)")
            rows += [dict(row="mc_read_errors", corner=corner, value=errors, source="mc"),
                     dict(row="margin", corner=corner, value=1e3 * margin, source="mc")]
        self.path("mc", "summary.json").write_text(json.dumps(summary, indent=1))
        self.figures("mc", rows)
        return all(check.passes(self.spec["rows"][r["row"]], r["value"]) for r in rows)

    def stage_model(self):
        """The numpy column model against an ngspice DC run of the column, each corner."""
        from .benches import column_dc, column_model
        # one ngspice run a process (its temperatures in one deck: one model load), in parallel
        temps = {}
        for p, t in self.corners:
            temps.setdefault(p, []).append(t)
        runs = self.parallel(lambda p: column_dc.run_dc(self.sizes, p, tuple(temps[p]),
                                                        self.path("model")), list(temps))
        got = {(r["corner"], r["temp"]): r for rs in runs for r in rs}
        spice = [got[(p, t)] for p, t in self.corners]
        cmp_ = column_model.compare(spice, self.sizes)
        self.path("model", "compare.json").write_text(json.dumps(cmp_, indent=1, default=float))
        rows = [dict(row="model_level_error", corner=f"{r['corner']}/{r['temp']}",
                     value=100 * column_model.worst_error(r["rel_err"]), source="model")
                for r in cmp_["rows"]]
        self.figures("model", rows)
        print(f"numpy model: worst {100 * cmp_['worst_rel_err']:.1f} % at {cmp_['worst_at']}")
        return cmp_["passed"]

    # ---------------------------------------------------------------- planted faults
    def stage_faults(self):
        """The planted faults, each caught by its named check, each with a twin just inside
        that passes.  This stage names no fault: a fault is a deliberate test bug, never part
        of the product, so the fixed list and each damage (a script that acts on a copy of
        this run's built views) live in tests/faults/ with the tests; the stage loads them,
        runs them on the current design and writes the rows they return."""
        planted = load_planted()
        try:
            rows = planted.run(self)
        except planted.DamageError as e:
            raise FlowError(str(e)) from None
        self.figures("faults", rows)
        return all(r["value"] for r in rows)

    def do(self, stage):
        order = ["build", "drc", "lvs", "pex", "blocks", "blockbench", "bench", "cmp", "mc",
                 "model", "faults"]
        if stage == "check":
            return self.check()
        if stage != "main":
            return 0 if getattr(self, f"stage_{stage}")() else 1
        shutil.rmtree(self.path("figures"), ignore_errors=True)    # no stale figure may count
        for old in self.run.rglob("*.profile.json"):                # nor an older run's profile
            old.unlink()
        for old in ("report.md", "long.md"):
            self.path(old).unlink(missing_ok=True)
        self.manifest(new=True)
        t0, times, verdicts = time.monotonic(), {}, {}
        for st in order:
            print(f"== {st}", flush=True)
            t1 = time.monotonic()
            verdicts[st] = getattr(self, f"stage_{st}")()
            times[st] = time.monotonic() - t1
        times["total"] = time.monotonic() - t0
        self.path("stage_times.json").write_text(json.dumps(times, indent=1))
        profile.write(self.run, times)
        status = self.check()
        status = signoff_status(status, verdicts)
        if self.long:
            self.write_long_report(times)
        print(f"{self.form} form: {times['total'] / 60:.1f} min on {cores()} cores with "
              f"{self.jobs} workers (profile: {self.path('profile.md')})")
        return status

    def figure_files(self):
        return sorted(self.path("figures").glob("*.json"))

    def check(self):
        self.manifest()
        return check.main([str(f) for f in self.figure_files()] +
                          ["--manifest", str(self.path("manifest.json")),
                           "--out", str(self.path("report.md"))])

    def comparator_table(self):
        """Markdown: the comparators in situ at each corner (cmp and mc stages)."""
        summary = self.path("mc", "summary.json")
        mc = json.loads(summary.read_text()) if summary.is_file() else {}
        out = ["## Comparators in situ (nominal: offset, kickback, decision time; "
               f"{len(self.seeds)}-seed Monte Carlo: sigma, margin)", "",
               "| corner | nominal offsets (mV) | kick (mV) | decision (ns) | sigma max (mV) | "
               "margin (mV), pair | seeds wrong in situ | trip at a bracket end |",
               "|---|---|---|---|---|---|---|---|"]
        for p, t in self.corners:
            f = self.path("cmp", f"{p}_{t}", "result.json")
            if not f.is_file():
                continue
            res = json.loads(f.read_text())
            offs = " ".join(f"{n} {1e3 * d['offset']:+.1f}" for n, d in sorted(res["pairs"].items()))
            kick = 1e3 * max(d["kick"] for d in res["pairs"].values())
            dts = res["decision_time"].values()
            m = mc.get(f"{p}/{t}")
            if m:
                sig = max(v["sigma"] for v in m["pairs"].values())
                tail = (f"{sig:.1f} | {m['margin_mv']:.1f}, {m['worst_pair']} | "
                        f"{m['insitu_errors']} | {m['clipped']} |")
            else:
                tail = "- | - | - | - |"
            out.append(f"| {p}/{t} | {offs} | {kick:.1f} | "
                       f"{max(dts) * 1e9 if dts else float('nan'):.2f} | {tail}")
        return "\n".join(out)

    def area_section(self):
        """Markdown: the array's blocks' areas (the blocks stage's table), or nothing."""
        area = self.path("blocks", "area.md")
        if not area.is_file():
            return ""
        return f"## The array's blocks: area (blocks stage)\n\n{area.read_text()}\n"

    def write_long_report(self, times):
        """RUN/long.md: each pvt row at each corner with its worst corner, then the whole spec
        table and the list; the run time and the cores it had."""
        m = json.loads(self.path("manifest.json").read_text())
        figs = check.load_figures(self.figure_files(), m)
        steps = ", ".join(f"{k} {v / 60:.1f}" for k, v in times.items() if k != "total")
        text = (f"# Long form: {len(self.corners)} corners, {len(self.seeds)} Monte Carlo seeds\n\n"
                f"Run {m['run_id']}, image `{self.image_path.name}` (sha256 "
                f"{m['image_sha256'][:12]}), measured on the {self.OBJECT} (the block rows on "
                f"the cell array and the row decoder alone, their column `on`). Run time "
                f"{times['total'] / 60:.1f} min on {m['cores']} cores with {m['jobs']} workers "
                f"(minutes: {steps}).\n\n"
                f"## Binding, design and stretch rows at every corner (worst corner named; '-' "
                f"where every corner gives the same figure)\n\n"
                f"{check.corner_matrix(self.spec, figs)}\n\n{self.comparator_table()}\n\n"
                f"{self.area_section()}"
                f"## Where the time goes (ngspice runs by stage and corner)\n\n"
                f"{self.path('profile.md').read_text()}\n\n"
                f"## Spec table and the not-yet-met list\n\n{self.path('report.md').read_text()}")
        self.path("long.md").write_text(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("stage", choices=["build", "drc", "lvs", "pex", "blocks", "blockbench",
                                      "bench", "cmp", "mc", "model", "faults", "check", "main"])
    ap.add_argument("--run", default="build/spine")
    ap.add_argument("--image", default=str(DEFAULT_IMAGE))
    ap.add_argument("--long", action="store_true")
    a = ap.parse_args(argv)
    # A run error (bad input, missing kit, failed or missing tool) exits 2, apart from a failed
    # check (1), as one line without a traceback.  Imported here: only main() needs them all.
    import contextlib
    from .benches import cmp_offset, column_dc, column_model
    from .cells import schematic, spice
    from .design.sizes import SizesError
    from .signoff.kit import SignoffError         # NoKitError, ToolError, ExtractError
    from .blocks import BlockError
    run_errors = (ImageError, BlockError, FlowError, SignoffError, ngspice.BenchError,
                  cmp_offset.BenchError, column_dc.ColumnBenchError, column_model.ModelError, schematic.NetlistError,
                  spice.NetlistError, SizesError, check.SpecError, OSError)
    try:
        return Flow(a.run, a.image, a.long).do(a.stage)
    except run_errors as e:
        with contextlib.suppress(OSError):        # an older figure must not stand for this run
            Path(a.run, "figures", f"{a.stage}.json").unlink(missing_ok=True)
        lines = [l.strip() for l in str(e).splitlines() if l.strip()]   # tool output is multi-line
        print(f"error: {' | '.join(lines) or type(e).__name__}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
