"""Transistor-level read bench of the slice: read every address, hold each word against the image,
and measure the levels, references, gaps, access time and energy.

The same bench runs on the schematic netlist or the extracted one (ports are matched by name).
Sequence per address: precharge (pre_b low, column select already on), then word line and rwl
high, sense enable after `wl_to_sae`, word line off after the sense pulse.  One last period with
rwl alone and no sense gives the reference branches' own energy, so a 16-bit word (8 data columns
sharing the 3 references) is 8 x E_read - 7 x E_ref.
"""
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from . import ngspice
from ..array.image import GRAY_OF_LEVEL
from ..cells.column import REFS

OBSERVED = ["q1", "q0", "dl"] + [f"ref_{r}" for r in REFS]
DECK = jinja2.Template("""\
* agquar read bench: {{ corner }} {{ temp }} C{{ ' mismatch' if seeds else '' }}
.lib "{{ lib }}" {{ section }}
.include "{{ netlist }}"
.temp {{ temp }}
.option method=gear reltol=1e-4
{{ option_limits }}
Vvdd vdd 0 {{ vdd }}
Vvss vss 0 0
{% for pin, pwl in drives.items() -%}
V{{ pin }} {{ pin }} 0 PWL({{ pwl }})
{% endfor -%}
Xdut {{ ports|join(' ') }} {{ top }}
{% for q in loads -%}
Cl_{{ q }} {{ q }} 0 {{ c_load }}
{% endfor -%}
.control
set num_threads=1
{{ stop_limit }}
set wr_singlescale
set wr_vecnames
option noinit
{% if seeds -%}
{% for s in seeds -%}
setseed {{ s }}
mc_source
tran {{ step }}n {{ tstop }}n 0 {{ step }}n
wrdata read_seed{{ s }}.txt {{ vectors }}
{% endfor -%}
{%- else -%}
tran {{ step }}n {{ tstop }}n 0 {{ step }}n
wrdata read.txt {{ vectors }}
{%- endif %}
quit 0
.endc
.end
""")


@dataclass
class Schedule:
    """Edges of the read sequence, all in ns, from sizes['timing']."""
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


def _pwl(pulses, vdd, edge, idle_high=False):
    """Piecewise-linear text for a list of (t_on, t_off) pulses (inverted when idle_high)."""
    lo, hi = (vdd, 0.0) if idle_high else (0.0, vdd)
    pts = [(0.0, lo)]
    for on, off in pulses:
        pts += [(on, lo), (on + edge, hi), (off, hi), (off + edge, lo)]
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts)


def drives(sch, vdd):
    """PWL sources for every control pin."""
    t, e = sch.t, sch.t["edge"]
    reads = list(enumerate(sch.addresses))
    pulses = {f"wl{r}": [] for r in range(sch.rows)}
    pulses.update({f"csel{c}": [] for c in range(sch.mux)})
    pulses.update(rwl=[], sae=[], pre_b=[])
    for i, a in reads:
        pulses[f"wl{a // sch.mux}"].append((sch.wl_rise(i), sch.wl_fall(i)))
        pulses[f"csel{a % sch.mux}"].append((sch.start(i), sch.end(i) - e))
        pulses["rwl"].append((sch.wl_rise(i), sch.wl_fall(i)))
        pulses["sae"].append((sch.sae_rise(i), sch.wl_fall(i)))
        pulses["pre_b"].append((sch.start(i), sch.wl_rise(i) - e))
    k = sch.ref_only
    pulses["rwl"].append((sch.wl_rise(k), sch.wl_fall(k)))
    pulses["pre_b"].append((sch.start(k), sch.wl_rise(k) - e))
    out = {p: _pwl(v, vdd, e, idle_high=(p == "pre_b")) for p, v in pulses.items()}
    return out


def subckt_ports(netlist, top):
    for line in Path(netlist).read_text().splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == top:
            return [x for x in w[2:] if "=" not in x]
    raise ngspice.BenchError(f"{netlist}: no .subckt {top}")


def deck(netlist, top, sch, corner, temp, vdd, c_load, seeds=None):
    section = f"{corner}_mm" if seeds else corner
    vectors = " ".join(f"v({n})" for n in OBSERVED) + " i(vvdd)"
    return DECK.render(corner=corner, temp=temp, lib=ngspice.model_lib(), section=section,
                       netlist=Path(netlist).resolve(), vdd=vdd, drives=drives(sch, vdd),
                       ports=subckt_ports(netlist, top), top=top, loads=["q1", "q0"],
                       c_load=c_load, seeds=seeds, step=sch.t["step"], tstop=sch.tstop,
                       vectors=vectors, option_limits=ngspice.count_limits(),
                       stop_limit=ngspice.tran_cap(sch.tstop, sch.t["step"]))


def load_waves(path):
    data = np.loadtxt(path, skiprows=1)
    names = Path(path).read_text().split("\n", 1)[0].split()
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def _at(w, name, t):
    return float(np.interp(t * 1e-9, w["time"], w[name]))


def _last_crossing(time, v, level, t0, t1):
    """Time (ns) of the last crossing of `level` inside [t0, t1] ns, or None."""
    m = (time >= t0 * 1e-9) & (time <= t1 * 1e-9)
    tt, vv = time[m], v[m] - level
    idx = np.nonzero(np.sign(vv[1:]) != np.sign(vv[:-1]))[0]
    if len(idx) == 0:
        return None
    i = idx[-1]
    return 1e9 * (tt[i] - vv[i] * (tt[i + 1] - tt[i]) / (vv[i + 1] - vv[i]))


def neighbours(level):
    """References on either side of a level: level k lies between ref k-1..k and k..k+1."""
    return [REFS[i] for i in (level - 1, level) if 0 <= i < len(REFS)]


def analyse(w, sch, expected_levels, vdd):
    """Per-read results and the figures of one run."""
    reads, t = [], sch.t
    itot = -w["i(vvdd)"]
    time = w["time"]

    def energy(k):
        m = (time >= sch.start(k) * 1e-9) & (time <= sch.end(k) * 1e-9)
        return float(np.trapezoid(itot[m], time[m]) * vdd)
    for i, a in enumerate(sch.addresses):
        lvl = expected_levels[a]
        t_sense = sch.sae_rise(i) - 0.02
        q = ((_at(w, "v(q1)", sch.end(i) - 0.05) > vdd / 2) << 1) | (_at(w, "v(q0)", sch.end(i) - 0.05) > vdd / 2)
        v_dl = _at(w, "v(dl)", t_sense)
        # signed gap to each neighbouring reference: positive when dl is on the right side
        gaps = {r: (v_dl - _at(w, f"v(ref_{r})", t_sense)) * (1 if REFS.index(r) >= lvl else -1)
                for r in neighbours(lvl)}
        crossings = [c for c in (_last_crossing(time, w[f"v({b})"], vdd / 2, sch.wl_rise(i), sch.end(i))
                                 for b in ("q1", "q0")) if c is not None]
        access = (max(crossings) - sch.wl_rise(i) - t["edge"] / 2) if crossings else None
        reads.append(dict(address=a, level=lvl, want=GRAY_OF_LEVEL[lvl], got=q, v_dl=v_dl,
                          refs={r: _at(w, f"v(ref_{r})", t_sense) for r in REFS},
                          gap=min(gaps.values()), gaps=gaps, access=access, energy=energy(i)))
    e_ref = energy(sch.ref_only)
    e_read = max(r["energy"] for r in reads)
    timed = [r["access"] for r in reads if r["access"] is not None]
    return dict(
        reads=reads,
        errors=sum(r["got"] != r["want"] for r in reads),
        gap_min=min(r["gap"] for r in reads),
        access=max(timed) if timed else None,
        e_read=e_read, e_ref=e_ref,
        e_word=8 * e_read - 7 * e_ref,
    )
