"""The comparators measured where they work: in the read path of the extracted slice.

Each bench reads a group: a level-3 cell (a warm-up, so that every measured read has a real read
before it), then one cell of every level, 0, 1, 2, 3 in that order, through the real lines,
load, mux, precharge kick, sense window and sae edge.  A bench-only source in series
with each reference input (offset_netlist: the comparator's input gates are cut from the
reference line and joined to it again through one source each, in a copy of the extracted
netlist) shifts the reference that one comparator sees and nothing else.

A pair is one comparator reading one neighbouring level (ref_r01 with level 0 and level 1, ...).
With the reference shifted by vos, t = 1 when dl < ref + vos; the trip point vos* is where the
decision turns.  An ideal comparator trips at the line gap itself, g = v(dl) - v(ref) at the
sense instant (sae at sense_at x vdd, before its kick), so the pair's in-situ offset is vos* - g.
The comparator remembers its last decision (a few mV), so each pair is found while the read
before it on the same comparator decides naturally: the first pair of every comparator (phase
a) is bisected with the others unshifted, then the second (phase b); the second pair then
reverses the comparator's previous decision, the case the reads found hardest.  Every figure is
a .meas result of the deck; the deck's control loop bisects, by count.

  trips (Monte Carlo per seed, or nominal): one group with no shift (gaps, decisions), then per
      phase `steps` groups bisecting that phase's pairs over gap + centre +- bracket; a seed
      with a trip point clipped at a bracket end is bisected again over twice the bracket, up
      to WIDENINGS times (Bench.trips), and one still clipped is a run error (long-form run
      7da10c10852e, before any second bisection: 19 of 2160 trip points clipped, in 16 of 360
      seed runs);
  decision time (nominal): four groups, each phase's pairs at their trip points + and - the
      overdrive: from the sae pin's 50 % (rise) to the output's 50 % wherever the output must
      turn; inf where it turns late (after the read) or the wrong way;
  kickback (nominal, with the trips): the lines' differential dl - ref during each sense window,
      with sae against without it (a group with sae held low), sampled every KICK_STEP.
Margin (spec row `margin`), per corner: for each pair, the smallest signed gap over the seeds
(positive on the right side), plus the pair's mean offset taken in its direction, minus 3 sample
sigma of its offsets; the smallest over the pairs.  The direct in-situ figure, each seed's
distance from its trip point (vos* on the right side), is kept beside it.
"""
from __future__ import annotations

import re
import statistics
from pathlib import Path

import jinja2

from . import ngspice, read
from ..cells import driver
from ..cells.column import REFS

# bench values (not design sizes)
BRACKET = 0.032       # V, bisection half-span around each pair's gap
BISECT_STEPS = 5      # 64 mV / 2^5 = 2 mV resolution (each phase)
# Monte Carlo: centred on each seed's gap plus the pair's nominal offset (cmp stage)
MC_BRACKET = 0.032    # V, 3-5 sigma of the in-situ offset (6-12 mV) about its nominal value
MC_STEPS = 4          # 4 mV resolution (two phases: 1 + 2 x 4 runs of the group a seed); at
#                       +-16 mV a third of the ss 125 C trip points sat at a bracket end
PHASES = ("a", "b")   # the first and the second pair of each comparator in the group
# Bisections again of a seed with a clipped trip point, each over twice the bracket before it
# (Bench.trips).  One is not enough: in short-form run 6e94c737b8ea, seed 1's r01_l1 at ss 125 C
# sat at the end of +-64 mV too; over +-128 mV its offset is -83 mV, 70 mV from the centre.
WIDENINGS = 2
KICK_STEP = 0.05      # ns between kickback samples over the sense window
SOURCE_PREFIX = "osp_"


class InsituError(ngspice.BenchError):
    pass


# ---------------------------------------------------------------- the bench's netlist
def offset_netlist(src, dst, top):
    """Copy the extracted netlist with each comparator input gate cut from its reference line.

    Every transistor whose gate sits on ref_<r> (or one of its R+C sub-nodes) is a comparator
    input (no other device has its gate on a reference line).  Its gate moves to a new port
    osp_<r>_<k>; a sub-node of the line becomes a port too.  Returns (sources, top_of):
    sources = [(ref, plus node, minus node)] at the top, one per distinct gate node, and top_of
    maps each new port to its node at the top."""
    text = Path(src).read_text()
    gates, out = {}, []
    for line in text.splitlines():
        w = line.split()
        if w and w[0][:1] in "Xx" and len(w) > 5:
            g = w[2]
            for r in REFS:
                if g == f"ref_{r}" or g.startswith(f"ref_{r}."):
                    if g not in gates:
                        gates[g] = (r, f"{SOURCE_PREFIX}{r}_{len(gates)}")
                    w[2] = gates[g][1]
                    line = " ".join(w)
        out.append(line)
    if not gates:
        raise InsituError(f"{src}: no transistor gate on a reference line")
    sources, top_of = [], {}
    for g, (r, plus) in gates.items():
        top_of[plus] = plus
        if g == f"ref_{r}":
            minus = g                        # the line's own port
        else:                                # a sub-node: a port of its own, named at the top
            minus = f"osn_{plus[len(SOURCE_PREFIX):]}"
            top_of[g] = minus
        sources.append((r, plus, minus))
    joined = "\n".join(out)
    head = re.compile(rf"^(\.subckt\s+{re.escape(top)}\s[^\n]*)$", re.M | re.I)
    if not head.search(joined):
        raise InsituError(f"{src}: no .subckt {top}")
    joined = head.sub(lambda m: m.group(1) + " " + " ".join(top_of), joined, count=1)
    Path(dst).write_text(joined + "\n")
    return sources, top_of


# ---------------------------------------------------------------- the reads and the pairs
# The group: a level-3 read first, so that every measured read has a read before it (the first
# read after the settle saw the comparator's operating-point state, 15 mV off the ladder's
# context in the cross-check), then one read of each level in level order.
GROUP_LEVELS = (3, 0, 1, 2, 3)


def addresses_by_level(levels, order=GROUP_LEVELS):
    """The first address of each level in `order` (the bench reads them in that order)."""
    out = []
    for lvl in order:
        if lvl not in levels:
            raise InsituError(f"the image has no level-{lvl} cell: the in-situ bench reads one "
                              f"of each level")
        out.append(levels.index(lvl))
    return out


def pairs(read_levels):
    """[(ref, read index, thermometer index, side, level)] of every read but the first (the
    warm-up): side +1 when the line should sit above the reference (t = 0), -1 when below."""
    out = []
    for i, lvl in enumerate(read_levels):
        if i == 0:
            continue
        for r in read.neighbours(lvl):
            k = REFS.index(r)
            out.append((r, i, k + 1, +1 if lvl <= k else -1, lvl))
    return out


def pair_name(p):
    """'r01_l1': the comparator of ref_r01 reading level 1."""
    return f"{p[0]}_l{p[4]}"


# ---------------------------------------------------------------- the deck
HEAD = """\
* agquar in-situ comparator bench ({{ mode }}): {{ corner }} {{ temp }} C
""" + read.SLICE_BENCH + """\
{% macro shift(values) -%}
{% for r, plus, minus in sources -%}
alter @vos_{{ loop.index0 }}[pwl] = [ {{ pwl_of[r](values) }} ]
{% endfor -%}
{%- endmacro %}
{% macro tran(stop=None) -%}
tran {{ step }}n {{ stop or tstop }}n 0 {{ tmax }}n
{%- endmacro %}
"""

# The bisection deck.  State lives in control variables (set), which outlive each analysis's
# plot; every figure is a meas result of one analysis.
TRIP = jinja2.Template(HEAD + """\
.control
set num_threads=1
{{ stop_limit }}
option noinit
{% for run in runs %}
{% if run.seed is not none -%}
setseed {{ run.seed }}
mc_source
{% endif -%}
echo "AGQUAR_RUN {{ run.label }}"
* the read with no shift: gaps at the sense instant and the decisions
{{ shift({}) }}
{{ tran() }}
{% for p in pairs -%}
meas tran dl_{{ p.name }} find v(dl) when v(sae)={{ sense_v }} rise=1 td={{ p.start }}n
meas tran rf_{{ p.name }} find v(ref_{{ p.ref }}) when v(sae)={{ sense_v }} rise=1 td={{ p.start }}n
meas tran d0_{{ p.name }} find v(xdut.t{{ p.idx }}) at={{ p.at }}n
let tmp = dl_{{ p.name }} - rf_{{ p.name }}
set g_{{ p.name }} = "$&tmp"
set d0_{{ p.name }} = "$&d0_{{ p.name }}"
let tmp = dl_{{ p.name }} - rf_{{ p.name }} + {{ centre.get(p.name, 0) }} - {{ bracket }}
set lo_{{ p.name }} = "$&tmp"
let tmp = dl_{{ p.name }} - rf_{{ p.name }} + {{ centre.get(p.name, 0) }} + {{ bracket }}
set hi_{{ p.name }} = "$&tmp"
{% endfor -%}
{% if kick -%}
{% for p in pairs -%}{% for k in range(kick_n) -%}
meas tran kd_{{ p.name }}_{{ k }} find v(dl) at={{ p.sae + k * kick_step }}n
meas tran kr_{{ p.name }}_{{ k }} find v(ref_{{ p.ref }}) at={{ p.sae + k * kick_step }}n
let tmp = kd_{{ p.name }}_{{ k }} - kr_{{ p.name }}_{{ k }}
set kw_{{ p.name }}_{{ k }} = "$&tmp"
{% endfor -%}{% endfor -%}
* the same read without sense enable: the lines as no comparator kicks them
alter @v{{ sae_in }}[pwl] = [ 0 0 {{ tstop }}n 0 ]
{{ tran() }}
{% for p in pairs -%}{% for k in range(kick_n) -%}
meas tran kd_{{ p.name }}_{{ k }} find v(dl) at={{ p.sae + k * kick_step }}n
meas tran kr_{{ p.name }}_{{ k }} find v(ref_{{ p.ref }}) at={{ p.sae + k * kick_step }}n
let tmp = ($kw_{{ p.name }}_{{ k }}) - (kd_{{ p.name }}_{{ k }} - kr_{{ p.name }}_{{ k }})
set kick_{{ p.name }}_{{ k }} = "$&tmp"
{% endfor -%}{% endfor -%}
alter @v{{ sae_in }}[pwl] = [ {{ sae_pwl }} ]
{% endif -%}
{% for phase in phases %}
{% for n in range(steps) -%}
* phase {{ phase.name }}, bisection step {{ n + 1 }}: t = 1 above the trip point
{% for p in phase.pairs -%}
let tmp = (($lo_{{ p.name }}) + ($hi_{{ p.name }})) / 2
set v_{{ p.name }} = "$&tmp"
{% endfor -%}
{{ shift(phase.mids) }}
{{ tran(phase.tstop) }}
{% for p in phase.pairs -%}
meas tran db_{{ p.name }} find v(xdut.t{{ p.idx }}) at={{ p.at }}n
if db_{{ p.name }} > {{ vdd / 2 }}
set hi_{{ p.name }} = "$v_{{ p.name }}"
else
set lo_{{ p.name }} = "$v_{{ p.name }}"
end
{% endfor -%}
{% endfor -%}
{% endfor -%}
{% for p in pairs -%}
let tmp = (($lo_{{ p.name }}) + ($hi_{{ p.name }})) / 2
echo "AGQUAR_PAIR {{ p.name }} $g_{{ p.name }} $&tmp $d0_{{ p.name }}"
{% endfor -%}
{% if kick -%}
{% for p in pairs -%}
echo "AGQUAR_KICK {{ p.name }}{% for k in range(kick_n) %} $kick_{{ p.name }}_{{ k }}{% endfor %}"
{% endfor -%}
{% endif -%}
{% endfor %}
echo "AGQUAR_DONE"
quit 0
.endc
.end
""")

# The decision-time deck: every pair's reference at its trip point -+ the overdrive, two runs
# with the signs swapped; .meas from the sae pin's 50 % to the comparator output's 50 %.
TIMING = jinja2.Template(HEAD + """\
{% for p in pairs -%}
.meas tran dt_{{ p.name }} trig v(sae) val={{ vdd / 2 }} rise=1 td={{ p.start }}n targ v(xdut.t{{ p.idx }}) val={{ vdd / 2 }} cross=1 td={{ p.sae_early }}n
.meas tran t_{{ p.name }} find v(xdut.t{{ p.idx }}) at={{ p.at }}n
{% endfor -%}
.control
set num_threads=1
{{ stop_limit }}
option noinit
{% for run in runs %}
echo "AGQUAR_RUN {{ run.label }}"
{{ shift(run.shifts) }}
{{ tran() }}
{% endfor %}
echo "AGQUAR_DONE"
quit 0
.endc
.end
""")


def _pwl_text(times, values, edge):
    """[t0 v0 t1 v0 t1+e v1 ...] as the alter vector; values are control expressions."""
    pts = [f"0 {values[0]}"]
    for t, a, b in zip(times[1:], values, values[1:]):
        pts += [f"{t:.4f}n {a}", f"{t + edge:.4f}n {b}"]
    return " ".join(pts)


class Bench:
    """The in-situ bench of one netlist: the reads, the pairs and their decks."""

    def __init__(self, netlist, load_netlist, top, load_top, sizes, levels, mux, rows, vdd,
                 c_load, controls, rundir):
        self.t = sizes["timing"]
        self.vdd = vdd
        self.rundir = Path(rundir)
        self.read_levels = list(GROUP_LEVELS)
        self.addresses = addresses_by_level(levels)
        self.sch = read.Schedule(self.t, self.addresses, mux, rows)
        self.pairs = pairs(self.read_levels)
        self.rundir.mkdir(parents=True, exist_ok=True)
        self.netlist = self.rundir / f"{Path(netlist).stem}_os.spice"
        self.sources, self.top_of = offset_netlist(netlist, self.netlist, top)
        self.ports = read.subckt_ports(self.netlist, top)
        self.top, self.load_top, self.load = top, load_top, Path(load_netlist)
        self.c_load, self.controls = c_load, controls

    @property
    def tstop(self):
        return self.sch.end(len(self.addresses) - 1)

    def pair_info(self):
        """Template facts of each pair (times in ns)."""
        seen, out = {}, []
        for p in self.pairs:
            r, i, idx, side, _lvl = p
            seen[r] = seen.get(r, 0) + 1
            out.append(dict(name=pair_name(p), ref=r, read=i, idx=idx, side=side,
                            start=self.sch.start(i), sae=self.sch.sae_rise(i),
                            sae_early=self.sch.sae_rise(i) - self.t["edge"],
                            at=self.sch.end(i) - self.t["edge"],
                            alt=1 if seen[r] % 2 else -1,
                            phase="a" if seen[r] % 2 else "b"))
        return out

    def pwl_makers(self):
        """ref -> function(values) giving its source's alter vector; `values` maps each pair
        name to a control expression (pairs of other references hold 0)."""
        times = [self.sch.start(i) for i in range(len(self.addresses))]

        def maker(r):
            def pwl(values):
                vals = ["0"] + [values.get(f"{r}_l{lvl}", "0")          # the warm-up: unshifted
                                for lvl in self.read_levels[1:]]
                return _pwl_text(times, vals, self.t["edge"])
            return pwl
        return {r: maker(r) for r in REFS}

    def _common(self, corner, temp, section):
        info = self.pair_info()
        drives = read.drives(self.sch, self.vdd)
        return dict(
            corner=corner, temp=temp, lib=ngspice.model_lib(), section=section,
            netlist=self.netlist.resolve(), load_netlist=self.load.resolve(),
            option_limits=ngspice.count_limits(), supplies=read.supplies(self.controls),
            vdd=self.vdd, drives=drives, sources=self.sources,
            extra=[f"Vos_{k} {plus} {minus} PWL(0 0 1n 0)"
                   for k, (_r, plus, minus) in enumerate(self.sources)],
            nodes=[self.top_of.get(p, p) for p in self.ports], top=self.top,
            load_top=self.load_top, controls=self.controls, bits=read.BITS, c_load=self.c_load,
            stop_limit=ngspice.tran_cap(self.tstop, self.t["step"]),
            pairs=[type("Pair", (), d) for d in info], pwl_of=self.pwl_makers(),
            step=self.t["step"], tmax=self.t["tmax"], tstop=self.tstop)

    def trip_deck(self, corner, temp, seeds=None, kick=False, centre=None, bracket=BRACKET,
                  steps=BISECT_STEPS):
        """Bisection of every pair's trip point, per seed (mismatch) or nominal, over
        gap + centre[pair] +- bracket (V) in `steps` halvings, phase by phase: the first pair
        of each comparator while the others are unshifted, then the second pair likewise, so
        the read before a pair on the same comparator decides naturally (module doc)."""
        c = self._common(corner, temp, f"{corner}_mm" if seeds else corner)
        centre = centre_of(centre, [p.name for p in c["pairs"]])
        phases = [type("Phase", (), dict(
            name=ph, pairs=[p for p in c["pairs"] if p.phase == ph],
            mids={p.name: f"$v_{p.name}" for p in c["pairs"] if p.phase == ph},
            # a phase's runs stop at the end of its last pair's read
            tstop=max(self.sch.end(p.read) for p in c["pairs"] if p.phase == ph)))
            for ph in PHASES]
        sae_in = driver.input_pin("sae")
        runs = ([dict(seed=s, label=str(s)) for s in seeds] if seeds
                else [dict(seed=None, label="nominal")])
        return TRIP.render(
            c, mode="offset" if seeds else "nominal", runs=runs, phases=phases,
            sense_v=self.t["sense_at"] * self.vdd, bracket=bracket, steps=steps,
            centre={k: f"{v:.6g}" for k, v in (centre or {}).items()},
            kick=kick, kick_n=int(round(self.t["sae_width"] / KICK_STEP)) + 1,
            kick_step=KICK_STEP, sae_in=sae_in, sae_pwl=c["drives"][sae_in])

    def timing_deck(self, corner, temp, trips, overdrive):
        """Four reads of the group: each phase's pairs at their trip points + and - the
        overdrive, the other phase unshifted (module doc)."""
        c = self._common(corner, temp, corner)
        info = self.pair_info()
        runs = [dict(label=f"{ph}{'+' if sign > 0 else '-'}",
                     shifts={p["name"]: f"{trips[p['name']] + sign * overdrive:.6g}"
                             for p in info if p["phase"] == ph})
                for ph in PHASES for sign in (1, -1)]
        return TIMING.render(c, mode="decision time", runs=runs)

    def _bisect(self, name, corner, temp, seeds, kick, centre, bracket, steps):
        log = ngspice.run(self.trip_deck(corner, temp, seeds, kick, centre, bracket, steps),
                          self.rundir, name)
        source = f"{self.rundir}/{name}.log"
        if "AGQUAR_DONE" not in log:
            raise InsituError(f"{source}: the bench did not finish")
        runs = parse_trips(log, self.pair_info(), self.vdd, centre, bracket, steps, source)
        want = [str(x) for x in seeds] if seeds else ["nominal"]
        if [label for label, _ in runs] != want:
            raise InsituError(f"{source}: runs {[label for label, _ in runs]}, expected {want}")
        return runs

    def trips(self, name, corner, temp, seeds=None, kick=False, centre=None, bracket=BRACKET,
              steps=BISECT_STEPS):
        """[(run label, {pair: results})] of the bisection deck (steps=0: the gaps alone).

        A clipped trip point (in the last step at an end of its bracket) is no measured offset:
        each run (seed) with one is bisected again over a bracket twice as wide with one step
        more (the same resolution, about the same centre), and that run's results replace the
        first; at most WIDENINGS times, by count.  A trip point still clipped then is a run
        error naming pair, seed and corner.  Only the seeds with a clipped pair run again (16
        of 360 in the long form's last count, module doc), each in full with one step more a
        phase (11 transients against 9, then 13): the long form's in-situ Monte Carlo grows
        by about 5 %."""
        runs = self._bisect(name, corner, temp, seeds, kick, centre, bracket, steps)
        if not steps:
            return runs
        labels, got = [label for label, _ in runs], dict(runs)
        for k in range(1, WIDENINGS + 1):
            clipped = clipped_runs([(label, got[label]) for label in labels])
            if not clipped:
                return [(label, got[label]) for label in labels]
            again = {label for label, _ in clipped}
            bracket, steps = 2 * bracket, steps + 1
            got.update(self._bisect(f"{name}_wide{k}", corner, temp,
                                    [x for x in seeds if str(x) in again] if seeds else None,
                                    kick, centre, bracket, steps))
        still = clipped_runs([(label, got[label]) for label in labels])
        if still:
            label, names = still[0]
            raise InsituError(f"{self.rundir}/{name}_wide{WIDENINGS}.log: {corner}/{temp} "
                              f"{'seed ' + label if seeds else label}: trip point of "
                              f"{', '.join(names)} still at an end of a bracket of "
                              f"+-{1e3 * bracket:g} mV")
        return [(label, got[label]) for label in labels]

    def decision_times(self, name, corner, temp, trips, overdrive):
        """{pair: seconds from the sae pin's 50 % to the latched output's 50 %} for every pair
        whose output must turn; inf where it turned late, wrongly or not at all."""
        log = ngspice.run(self.timing_deck(corner, temp, trips, overdrive), self.rundir, name,
                          may_fail=("dt_",))
        if "AGQUAR_DONE" not in log:
            raise InsituError(f"{self.rundir}/{name}.log: the bench did not finish")
        runs = dict(read.collect(log, f"{self.rundir}/{name}.log"))
        return expected_turns(self.pair_info(), self.read_levels, runs, self.vdd,
                              self.t["period"] * 1e-9)


# ---------------------------------------------------------------- results
def _number(text, where):
    """A finite float from the log, or a run error naming the line."""
    try:
        v = float(text)
    except ValueError:
        raise InsituError(f"{where}: not a number: {text!r}") from None
    if v != v or v in (float("inf"), float("-inf")):
        raise InsituError(f"{where}: not a finite number: {text!r}")
    return v


def parse_trips(log, info, vdd, centre=None, bracket=BRACKET, steps=BISECT_STEPS,
                source="in-situ log"):
    """Per run: {pair: {gap, trip, offset, side, right, edge, clipped, kick}} from the deck's
    echo lines (each value a meas result or the bisection over them); clipped: the trip point
    sits in the last step at an end of the bracket (it may lie beyond).  A garbled or short
    echo line, a run that lacks a pair (or a kick, where the deck measured kicks) or has one
    twice, and a value that is not a finite number are run errors naming `source` and line."""
    res = 2 * bracket / 2 ** steps if steps else None
    side_of = {p["name"]: p["side"] for p in info}
    centre = centre_of(centre, side_of)
    runs, kicked = [], False
    for n, line in enumerate(log.splitlines(), 1):
        w = line.split()
        where = f"{source}:{n}"
        if not w:
            continue
        if w[0] == "AGQUAR_RUN":
            runs.append((w[1] if len(w) > 1 else "", {}))
        elif w[0] in ("AGQUAR_PAIR", "AGQUAR_KICK"):
            if not runs:
                raise InsituError(f"{where}: {w[0]} before any AGQUAR_RUN")
            if len(w) < 3 or w[1] not in side_of:
                raise InsituError(f"{where}: unparsed line: {line.strip()}")
            name, got = w[1], runs[-1][1]
            if w[0] == "AGQUAR_PAIR":
                if len(w) != 5 or name in got:
                    raise InsituError(f"{where}: unparsed or repeated pair: {line.strip()}")
                g, trip, d0 = (_number(x, where) for x in w[2:5])
                side = side_of[name]
                mid = g + centre.get(name, 0.0)
                got[name] = dict(gap=side * g, trip=trip, offset=trip - g, side=side,
                                 right=(d0 > vdd / 2) == (side < 0), edge=side * trip,
                                 clipped=bool(res) and abs(trip - mid) >= bracket - res)
            else:
                if name not in got or "kick" in got[name]:
                    raise InsituError(f"{where}: kick of a pair not measured: {line.strip()}")
                got[name]["kick"] = max(abs(_number(x, where)) for x in w[2:])
                kicked = True
    for label, got in runs:
        if set(got) != set(side_of):
            raise InsituError(f"{source}: run {label}: pairs {sorted(got)}, expected "
                              f"{sorted(side_of)}")
        if kicked and any("kick" not in d for d in got.values()):
            raise InsituError(f"{source}: run {label}: a pair has no kick")
    if not runs:
        raise InsituError(f"{source}: no run in the log")
    return runs


def centre_of(centre, names):
    """The bisection centre of each pair (V): none at all (a nominal bench, centred on the gap)
    or one for every pair; a partial set would centre the missing pairs on 0 unseen."""
    if not centre:
        return {}
    if set(centre) != set(names):
        raise InsituError(f"bisection centres for {sorted(centre)}, the pairs are "
                          f"{sorted(names)}")
    return dict(centre)


def clipped_runs(runs):
    """[(run label, [clipped pairs])] of the runs with a pair clipped at its bracket."""
    out = []
    for label, pairs in runs:
        names = sorted(n for n, d in pairs.items() if d["clipped"])
        if names:
            out.append((label, names))
    return out


def expected_turns(info, read_levels, runs, vdd, period):
    """Decision time of each pair from the four timing runs (a phase's pairs at trip + or -
    the overdrive, the rest unshifted): where a shifted pair's output must turn (its decision
    differs from the comparator's natural decision in the read before), the .meas delay; inf
    when it did not turn within the read or latched the wrong way.  The first read's previous
    state is the operating point's: a turn there is timed if it comes.  Each pair's figure is
    the slowest of its timed turns."""
    times = {}
    labels = [f"{ph}{'+' if sign > 0 else '-'}" for ph in PHASES for sign in (1, -1)]
    missing = [x for x in labels if x not in runs]
    if missing:
        raise InsituError(f"decision-time bench: no run {missing} in the log")
    for ph in PHASES:
        for sign in (1, -1):
            label = f"{ph}{'+' if sign > 0 else '-'}"
            m = runs[label]
            for p in (q for q in info if q["phase"] == ph):
                r, i = p["ref"], p["read"]
                want = sign > 0
                t_out = m.get(f"t_{p['name']}")
                if t_out is None or t_out != t_out:
                    raise InsituError(f"decision-time bench: run {label}: no output level "
                                      f"t_{p['name']}")
                got = t_out > vdd / 2
                prev = read_levels[i - 1] > REFS.index(r) if i > 0 else None
                dt = m.get(f"dt_{p['name']}")
                if got != want:
                    t = float("inf")
                elif prev is None:
                    t = dt if dt is not None and dt < period else None
                elif prev == want:
                    t = None                                  # no turn to time
                else:
                    t = dt if dt is not None and dt < period else float("inf")
                if t is not None:
                    times.setdefault(p["name"], []).append(t)
    return {n: max(ts) for n, ts in times.items()}


def pair_margin(gap_min, side, mean, sigma):
    """One pair's margin: its smallest gap, plus its mean offset in its direction (an offset
    that moves the trip point away from the line helps), minus 3 sigma."""
    return gap_min + side * mean - 3 * sigma


def margin(results):
    """The margin row (V) of one corner from its seeds' pair results (module doc), the pair it
    comes from and the per-pair statistics.  Sample sigma needs two seeds at least; every seed
    must hold the same pairs."""
    if len(results) < 2:
        raise InsituError(f"margin: {len(results)} seed(s); the sample sigma needs two at least")
    names = set(results[0])
    if not names or any(set(res) != names for res in results):
        raise InsituError("margin: the seeds hold different pairs: "
                          f"{sorted({tuple(sorted(res)) for res in results})}")
    stats = {}
    for n in sorted(names):
        offs = [res[n]["offset"] for res in results]
        side = results[0][n]["side"]
        mu = statistics.fmean(offs)
        sd = statistics.stdev(offs)
        gap_min = min(res[n]["gap"] for res in results)          # the smallest over the seeds
        stats[n] = dict(mean=mu, sigma=sd, gap_min=gap_min,
                        margin=pair_margin(gap_min, side, mu, sd),
                        edge_min=min(res[n]["edge"] for res in results))
    worst = min(stats, key=lambda n: stats[n]["margin"])           # the smallest pair
    return stats[worst]["margin"], worst, stats


def margin_with(gaps, stats):
    """The margin (V) of one run's gaps (a nominal read) with the offset statistics of a
    Monte Carlo run (margin()'s `stats`): min over pairs of gap + side x mean - 3 sigma."""
    if set(gaps) != set(stats):
        raise InsituError(f"margin: gaps of {sorted(gaps)}, statistics of {sorted(stats)}")
    return min(pair_margin(d["gap"], d["side"], stats[n]["mean"], stats[n]["sigma"])
               for n, d in gaps.items())


def decision_figure(result):
    """The decision-time figure (s) of a cmp-stage result: the slowest pair; None if no output
    had to turn."""
    times = list(result["decision_time"].values())
    return max(times) if times else None


def kick_figure(result):
    """The kickback figure (V) of a cmp-stage result: the largest over pairs."""
    kicks = [d.get("kick") for d in result["pairs"].values()]
    if not kicks or any(k is None for k in kicks):
        raise InsituError("kickback: a pair has no kick measured")
    return max(kicks)
