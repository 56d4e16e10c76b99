"""Transistor-level read bench of the slice: read every address, hold each word against the image,
and measure the levels, references, gaps, access time and energy with .meas in the deck.

The bench drives only the logic inputs of the slice's drawn control-line drivers (<line>_in) and
powers each driver group from its own supply (vdd_wl, vdd_csel, vdd_pre, vdd_rwl, vdd_sae) beside
the array's vdd; the rest of the 16x16 array's load hangs on the control lines (array_load.py).
Sequence per address, at the driver inputs: precharge (pre_b low, column select already on),
then word line and rwl high, sense enable after `wl_to_sae`, word line off after the sense pulse.
One last period with rwl alone and no sense gives the reference branches' own energy.

The deck solves with KLU (`.option klu`): on the R+C slice (16 k resistors) it runs 2.4x faster
than ngspice's default sparse solver with every .meas result the same to its last digit (tt 27).

What the deck measures (ngspice .meas, printed in the log; collect() reads them, nothing is
re-derived from waveforms):
  acc_<i>_<bit> : word line 50 % (rise) to the latched output bit 50 %, in its expected direction,
                  for each output bit the image makes toggle in read i;
  v_<i>_<line>  : dl and each reference line when sae reaches `sense_at` x vdd (the sense instant,
                  before sae's kick reaches the lines);
  q_<i>_<bit>   : the output bits one edge before the end of read i;
  e_<k>_<sup>   : integral of -v*i of each supply over period k (reads, then the rwl-only one);
  e_<k>_in      : the same summed over the logic-input sources.
Energy of a 16-bit word (8 data columns sharing the 3 references, each with its 3 comparators; the
drivers are sized for the 16x16 array and count once):
  8 x (E_vdd(read) - E_vdd(ref) + E_vdd_cmp(read)) + E_vdd(ref) + E_drivers + E_inputs.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from . import ngspice
from ..array.image import GRAY_OF_LEVEL
from ..cells import comparator, driver
from ..cells.column import REFS

BITS = ("q1", "q0")
LINES = ["dl"] + [f"ref_{r}" for r in REFS]
# The slice on its bench, shared by every deck that reads it (this one, benches/insitu.py): the
# kit's section, the extracted netlist and the 16x16 array's load, each supply, the drivers'
# logic inputs, a bench's own sources (`extra`), the slice instance and the output loads.
# rshunt: 1 Tohm from every node to ground.  Without it one Monte Carlo seed (13, tt -40 C, long
# form) aborted with "Timestep too small" at the in-situ offset source's edge; with it, or with
# gmin 1e-11, that deck runs, and its gaps and trip points stay within 15 uV of the aborted run's.
SLICE_BENCH = """\
.lib "{{ lib }}" {{ section }}
.include "{{ netlist }}"
.include "{{ load_netlist }}"
.temp {{ temp }}
.option method=gear reltol=1e-4 klu rshunt=1e12
{{ option_limits }}
{% for s in supplies -%}
V{{ s }} {{ s }} 0 {{ vdd }}
{% endfor -%}
Vvss vss 0 0
{% for pin, pwl in drives.items() -%}
V{{ pin }} {{ pin }} 0 PWL({{ pwl }})
{% endfor -%}
{% for line in extra -%}
{{ line }}
{% endfor -%}
Xdut {{ nodes|join(' ') }} {{ top }}
Xload vdd vss {{ controls|join(' ') }} {{ load_top }}
{% for q in bits -%}
Cl_{{ q }} {{ q }} 0 {{ c_load }}
{% endfor -%}
"""
DECK = jinja2.Template("""\
* agquar read bench: {{ corner }} {{ temp }} C{{ ' mismatch' if seeds else '' }}
""" + SLICE_BENCH + """\
{% for m in measures -%}
{{ m }}
{% endfor -%}
.control
set num_threads=1
{{ stop_limit }}
option noinit
{% if seeds -%}
{% for s in seeds -%}
setseed {{ s }}
mc_source
echo "AGQUAR_RUN {{ s }}"
tran {{ step }}n {{ tstop }}n 0 {{ tmax }}n
{% endfor -%}
{%- else -%}
echo "AGQUAR_RUN nominal"
tran {{ step }}n {{ tstop }}n 0 {{ tmax }}n
{%- endif %}
quit 0
.endc
.end
""")


@dataclass
class Schedule:
    """Edges of the read sequence at the driver inputs, all in ns, from sizes['timing']."""
    t: dict
    addresses: list
    mux: int
    rows: int
    edges: dict = field(default_factory=dict)

    def start(self, a):
        return self.t["settle"] + a * self.t["period"]

    def wl_rise(self, a):
        return self.start(a) + self.t["precharge"]

    def sae_rise(self, a):
        return self.wl_rise(a) + self.t["wl_to_sae"]

    def wl_fall(self, a):
        return self.sae_rise(a) + self.t["sae_width"]

    def end(self, a):
        return self.start(a) + self.t["period"]

    @property
    def ref_only(self):
        """Index of the closing period: rwl alone, no word line, no sense."""
        return len(self.addresses)

    @property
    def tstop(self):
        return self.end(self.ref_only)

    def row(self, i):
        return self.addresses[i] // self.mux


def _pwl(pulses, vdd, edge, idle_high=False):
    """Piecewise-linear text for a list of (t_on, t_off) pulses (inverted when idle_high)."""
    lo, hi = (vdd, 0.0) if idle_high else (0.0, vdd)
    pts = [(0.0, lo)]
    for on, off in pulses:
        pts += [(on, lo), (on + edge, hi), (off, hi), (off + edge, lo)]
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts)


def drives(sch, vdd):
    """PWL sources for the logic input of every control-line driver."""
    e = sch.t["edge"]
    pulses = {f"wl{r}": [] for r in range(sch.rows)}
    pulses.update({f"csel{c}": [] for c in range(sch.mux)})
    pulses.update(rwl=[], sae=[], pre_b=[])
    for i, a in enumerate(sch.addresses):
        pulses[f"wl{a // sch.mux}"].append((sch.wl_rise(i), sch.wl_fall(i)))
        pulses[f"csel{a % sch.mux}"].append((sch.start(i), sch.end(i) - e))
        pulses["rwl"].append((sch.wl_rise(i), sch.wl_fall(i)))
        pulses["sae"].append((sch.sae_rise(i), sch.wl_fall(i)))
        pulses["pre_b"].append((sch.start(i), sch.wl_rise(i) - e))
    k = sch.ref_only
    pulses["rwl"].append((sch.wl_rise(k), sch.wl_fall(k)))
    pulses["pre_b"].append((sch.start(k), sch.wl_rise(k) - e))
    return {driver.input_pin(p): _pwl(v, vdd, e, idle_high=(p == "pre_b"))
            for p, v in pulses.items()}


def subckt_ports(netlist, top):
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == top:
            return [x for x in w[2:] if "=" not in x]
    raise ngspice.BenchError(f"{netlist}: no .subckt {top}")


def supplies(controls):
    """The array's vdd, the comparators' and each driver group's supply: every source whose
    energy is counted."""
    return ["vdd", comparator.SUPPLY] + driver.supplies(controls)


def expected_bits(level):
    g = GRAY_OF_LEVEL[level]
    return {"q1": g >> 1 & 1, "q0": g & 1}


def toggles(levels):
    """(read i, bit, direction) of every output bit the image makes toggle in read i (read 0 has
    no known previous state): the access measurements the deck makes and analyse() needs."""
    out = []
    for i in range(1, len(levels)):
        now, before = expected_bits(levels[i]), expected_bits(levels[i - 1])
        out += [(i, b, "rise" if now[b] else "fall") for b in BITS if now[b] != before[b]]
    return out


def access_measures(sch, levels, vdd):
    """acc_<i>_<bit> for each bit the image makes toggle in read i (toggles()), from the word
    line of read i (50 %, rising) to the bit's 50 % in its expected direction."""
    half = vdd / 2
    return [f".meas tran acc_{i}_{b} trig v(wl{sch.row(i)}) val={half:g} rise=1 "
            f"td={sch.start(i):.4f}n targ v({b}) val={half:g} {edge}=1 td={sch.start(i):.4f}n"
            for i, b, edge in toggles(levels)]


def measures(sch, levels, vdd, controls):
    """Every .meas line of the deck (see the module doc)."""
    t, out = sch.t, []
    out += access_measures(sch, levels, vdd)
    for i in range(len(sch.addresses)):
        for n in LINES:
            out.append(f".meas tran v_{i}_{n} find v({n}) when v(sae)={t['sense_at'] * vdd:g} "
                       f"rise=1 td={sch.start(i):.4f}n")
        for b in BITS:
            out.append(f".meas tran q_{i}_{b} find v({b}) at={sch.end(i) - t['edge']:.4f}n")
    inputs = [driver.input_pin(c) for c in controls]
    for k in range(len(sch.addresses) + 1):
        window = f"from={sch.start(k):.4f}n to={sch.end(k):.4f}n"
        for s in supplies(controls):
            out.append(f".meas tran e_{k}_{s} integ par('-v({s})*i(v{s})') {window}")
        power_in = "+".join(f"v({p})*i(v{p})" for p in inputs)
        out.append(f".meas tran e_{k}_in integ par('-({power_in})') {window}")
    return out


def uncounted_supplies(ports, controls):
    """Supply pins of the slice (vdd, vdd_*) whose energy the deck would not count."""
    return [p for p in ports if (p == "vdd" or p.startswith("vdd_"))
            and p not in supplies(controls)]


def deck(netlist, load_netlist, top, load_top, sch, levels, corner, temp, vdd, c_load,
         controls, seeds=None):
    section = f"{corner}_mm" if seeds else corner
    missed = uncounted_supplies(subckt_ports(netlist, top), controls)
    if missed:
        raise ngspice.BenchError(f"{netlist}: supply pins {missed} of {top} are not in the "
                                 f"energy sum (read.supplies)")
    return DECK.render(corner=corner, temp=temp, lib=ngspice.model_lib(), section=section,
                       netlist=Path(netlist).resolve(), load_netlist=Path(load_netlist).resolve(),
                       vdd=vdd, supplies=supplies(controls), drives=drives(sch, vdd),
                       nodes=subckt_ports(netlist, top), extra=[], top=top, load_top=load_top,
                       controls=controls, bits=BITS, c_load=c_load, seeds=seeds,
                       measures=measures(sch, levels, vdd, controls), step=sch.t["step"],
                       tmax=sch.t["tmax"],
                       tstop=sch.tstop, option_limits=ngspice.count_limits(),
                       stop_limit=ngspice.tran_cap(sch.tstop, sch.t["step"]))


# ---------------------------------------------------------------- collecting the .meas results
_MEAS = re.compile(r"^(\w+)\s+=\s+(\S+)")


def collect(log, source="ngspice log"):
    """The .meas results of each run in the log, in run order: [(run, {name: value or None})].
    A measurement ngspice could not make ("failed": a bit that never toggled) is None; any other
    value that is not a number is a run error naming the log line."""
    runs = []
    for n, line in enumerate(log.splitlines(), 1):
        if line.startswith("AGQUAR_RUN"):
            runs.append((line.split()[1], {}))
            continue
        m = _MEAS.match(line)
        if runs and m:
            try:
                runs[-1][1][m.group(1).lower()] = float(m.group(2))
            except ValueError:
                if m.group(2) != "failed":
                    raise ngspice.BenchError(f"{source}:{n}: unparsed measurement: "
                                             f"{line.strip()}") from None
                runs[-1][1][m.group(1).lower()] = None
    return runs


def nominal(log, source="ngspice log"):
    """The .meas results of a log that must hold exactly one (nominal) run."""
    runs = collect(log, source)
    if len(runs) != 1:
        raise ngspice.BenchError(f"{source}: {len(runs)} runs, one expected")
    return runs[0][1]


def positive(m, names, source, what="measurement"):
    """{name: value} of `names` in .meas results `m`, each a positive number; a missing,
    failed, NaN or non-positive one is a run error naming the first."""
    got = {n: m.get(n) for n in names}
    bad = [n for n, v in got.items() if v is None or not v == v or v <= 0]
    if bad:
        raise ngspice.BenchError(f"{source}: {what} {bad[0]} missing or not a positive number "
                                 f"({got[bad[0]]!r}; {len(bad)} such)")
    return got


def indexed(log, prefix, keys, source, what):
    """{key: value} of the measurements `<prefix><key>` of a one-run log, each positive."""
    got = positive(nominal(log, source), [f"{prefix}{k}" for k in keys], source, what)
    return {k: got[f"{prefix}{k}"] for k in keys}


def needed(m, sch, levels, controls, source="read bench"):
    """Check that a run's .meas results `m` hold every measurement analyse() reads, each a
    finite number (an access measurement may be None: that bit never toggled).  A missing,
    None or NaN one is a run error: it would drop out of a maximum or a sum."""
    names = [f"acc_{i}_{b}" for i, b, _ in toggles(levels)]
    for i in range(len(sch.addresses)):
        names += [f"v_{i}_{n}" for n in LINES] + [f"q_{i}_{b}" for b in BITS]
    for k in range(len(sch.addresses) + 1):
        names += [f"e_{k}_{s}" for s in supplies(controls) + ["in"]]
    missing = [n for n in names if n not in m]
    bad = [n for n in names if n in m and not n.startswith("acc_")
           and (m[n] is None or not math.isfinite(m[n]))]
    bad += [n for n in names if n.startswith("acc_") and m.get(n) is not None
            and math.isnan(m[n])]
    if missing or bad:
        raise ngspice.BenchError(f"{source}: measurements missing {missing[:6]} "
                                 f"({len(missing)}), not a number {bad[:6]} ({len(bad)})")


def neighbours(level):
    """References on either side of a level: level k lies between ref k-1..k and k..k+1."""
    return [REFS[i] for i in (level - 1, level) if 0 <= i < len(REFS)]


def errors_over_seeds(results):
    """Words read wrong, summed over every Monte Carlo seed."""
    return sum(res["errors"] for res in results)


def word_energy(m, k, ref, controls, data_columns):
    """Energy (J) of one 16-bit word read in period k (module doc)."""
    vdd_read, vdd_ref = m[f"e_{k}_vdd"], m[f"e_{ref}_vdd"]
    comparators = m[f"e_{k}_{comparator.SUPPLY}"]
    drivers = sum(m[f"e_{k}_{s}"] for s in driver.supplies(controls)) + m[f"e_{k}_in"]
    return data_columns * (vdd_read - vdd_ref + comparators) + vdd_ref + drivers


def analyse(m, sch, levels, vdd, controls, data_columns, source="read bench"):
    """Per-read results and the figures of one run, from its .meas results `m` (every one the
    deck makes must be there: needed(); `source` names the log in a run error)."""
    needed(m, sch, levels, controls, source)
    reads = []
    for i, a in enumerate(sch.addresses):
        lvl = levels[i]
        got = sum((m[f"q_{i}_{b}"] > vdd / 2) << (1 - k) for k, b in enumerate(BITS))
        v = {n: m[f"v_{i}_{n}"] for n in LINES}
        # signed gap to each neighbouring reference: positive when dl is on the right side
        gaps = {r: (v["dl"] - v[f"ref_{r}"]) * (1 if REFS.index(r) >= lvl else -1)
                for r in neighbours(lvl)}
        # a bit that latched only in a later read counts its whole delay; one that never did
        # (its .meas failed) makes the read's access infinite
        acc = [math.inf if m[f"acc_{i}_{b}"] is None else 1e9 * m[f"acc_{i}_{b}"]
               for j, b, _ in toggles(levels) if j == i]
        reads.append(dict(address=a, level=lvl, want=GRAY_OF_LEVEL[lvl], got=got,
                          v_dl=v["dl"], refs={r: v[f"ref_{r}"] for r in REFS},
                          gap=min(gaps.values()), gaps=gaps,
                          access=max(acc) if acc else None,
                          energy=word_energy(m, i, sch.ref_only, controls, data_columns),
                          energy_by_supply={s: m[f"e_{i}_{s}"] for s in
                                            supplies(controls) + ["in"]}))
    timed = [r["access"] for r in reads if r["access"] is not None]
    return dict(
        meas=m,
        reads=reads,
        errors=sum(r["got"] != r["want"] for r in reads),
        gap_min=min(r["gap"] for r in reads),
        access=max(timed) if timed else None,                 # the slowest read
        e_word=max(r["energy"] for r in reads),                # the costliest read
        e_ref_vdd=m[f"e_{sch.ref_only}_vdd"],
    )
