"""Row decoder delay and word-line glitch: the extracted row decoder driving the extracted
all-level-3 cell array (R+C, each at the interconnect corner paired with the process).

Every supply at VDD, bitlines held at the middle of the levels.  Two phases, each stepping the
row address through SEQUENCE (every row selected once; each step moves two to four address
bits, every moving bit on one timing.edge):
- decode (wl_en high throughout, rising once before the first step): d_<i> = step i's address
  edge (its sources' 50 %, `trig at`) to the newly selected word line's far end at 90 % (the
  cell gate farthest from the word line's pin by resistance, wordline_rc.far_gates).  With
  wl_en high the new predecode lines race the old ones, so a moving address can raise a wrong
  row for a moment: hi_a_<i>_<k> records each unselected line's peak there (result only);
- protocol (what the control does: the address moves only while wl_en is low, and wl_en rises
  SETUP_NS later for EN_NS): e_<i> = wl_en's 50 % to the selected far end at 90 %;
  hi_<i>_<k> / lo_<i>_<k> = the highest and lowest voltage of word line k at the decoder's
  output during step i, for every k neither selected in step i nor in step i - 1.
Figures: decoder_delay = the slowest decode step (ns); wordline_glitch = the largest excursion
from 0 V of an unselected word line in the protocol phase, max(hi, -lo) over steps and lines
(mV).  The transient's largest step is timing.tmax (0.1 ns), as the read bench's: against a
0.01 ns step (tt 27 C, this bench alone on the extraction of run 41de048844c4) it moved the
delay from 1.412 to 1.421 ns and the glitch from 17.39 to 17.21 mV, and ran 3x faster (46 s).
"""
from pathlib import Path

import jinja2

from . import ngspice, read, wordline_rc

ROWS = 16
SEQUENCE = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]
ADDRESS_BITS = 4
V_BITLINE = 0.6
START_NS = 1.0           # wl_en rises here, at SEQUENCE[0]
DECODE_NS = 3.0          # one decode step: the address edge, the old line's fall, the new rise
PROTOCOL_NS = 4.0        # one protocol step: address, SETUP_NS, wl_en high for EN_NS
SETUP_NS = 1.0
EN_NS = 2.0
STEP_NS = 0.01
SUPPLIES = ("vdd", "vdd_dec", "vdd_wl")

DECK = jinja2.Template("""\
* agquar row decoder delay and glitch at {{ corner }} {{ temp }} C
.lib "{{ lib }}" {{ corner }}
.include "{{ decoder }}"
.include "{{ array }}"
.temp {{ temp }}
.option method=gear reltol=1e-4 klu
{{ option_limits }}
{% for s in supplies -%}
V{{ s }} {{ s }} 0 {{ vdd }}
{% endfor -%}
Vvss vss 0 0
{% for c in range(cols) -%}
Vbl{{ c }} bl{{ c }} 0 {{ v_bl }}
{% endfor -%}
Vwl_en wl_en 0 PWL({{ en_pwl }})
{% for b, pwl in address.items() -%}
Vra{{ b }} ra{{ b }} 0 PWL({{ pwl }})
{% endfor -%}
Xd {{ decoder_ports|join(' ') }} row_decoder
Xa {{ array_ports|join(' ') }} cell_array
* only what the .meas read: every word line's pin and far end
.save {% for k in range(rows) %}v(wl{{ k }}) v(xa.{{ far[k] }}) {% endfor %}
{% for i in range(1, n) -%}
.meas tran d_{{ i }} trig at={{ t_a(i) + edge / 2 }}n targ v(xa.{{ far[seq[i]] }}) val={{ frac * vdd }} rise=1 td={{ t_a(i) }}n
{% for k in range(rows) if k != seq[i] and k != seq[i - 1] -%}
.meas tran hi_a_{{ i }}_{{ k }} max v(wl{{ k }}) from={{ t_a(i) }}n to={{ t_a(i + 1) }}n
{% endfor -%}
{% endfor -%}
{% for i in range(n) -%}
.meas tran e_{{ i }} trig at={{ t_b(i) + setup + edge / 2 }}n targ v(xa.{{ far[seq[i]] }}) val={{ frac * vdd }} rise=1 td={{ t_b(i) + setup }}n
{% for k in range(rows) if k != seq[i] and k != seq[i - 1] -%}
.meas tran hi_{{ i }}_{{ k }} max v(wl{{ k }}) from={{ t_b(i) }}n to={{ t_b(i + 1) }}n
.meas tran lo_{{ i }}_{{ k }} min v(wl{{ k }}) from={{ t_b(i) }}n to={{ t_b(i + 1) }}n
{% endfor -%}
{% endfor -%}
""" + ngspice.NOMINAL_TRAN)


def t_a(i):
    """Start of decode step i (ns); step 0 is wl_en's first rise."""
    return START_NS + DECODE_NS * i


def t_b(i):
    """Start of protocol step i (ns): its address moves, wl_en low."""
    return t_a(len(SEQUENCE)) + PROTOCOL_NS * i


def address_steps(bit):
    """[(time of a step, new value)] of address bit `bit` over both phases."""
    out, level = [], (SEQUENCE[0] >> bit) & 1
    times = [t_a(i) for i in range(len(SEQUENCE))] + [t_b(i) for i in range(len(SEQUENCE))]
    for t, a in zip(times, SEQUENCE + SEQUENCE):
        new = (a >> bit) & 1
        if new != level:
            out.append((t, new))
            level = new
    return out


def pwl(initial, steps, vdd, edge):
    """PWL text of a logic source: `initial` (0/1), then each (time, value) on one edge."""
    pts, level = [(0.0, initial)], initial
    for t, v in steps:
        pts += [(t, level), (t + edge, v)]
        level = v
    return " ".join(f"{t:g}n {vdd * v:g}" for t, v in pts)


def en_steps():
    """wl_en: high from START_NS through the decode phase, then one pulse a protocol step."""
    out = [(START_NS, 1), (t_a(len(SEQUENCE)) - DECODE_NS / 2, 0)]
    for i in range(len(SEQUENCE)):
        out += [(t_b(i) + SETUP_NS, 1), (t_b(i) + SETUP_NS + EN_NS, 0)]
    return out


def deck(decoder, decoder_ports, array, array_ports, far, corner, temp, vdd, edge, cols, *,
         tmax):
    tstop = t_b(len(SEQUENCE))
    return DECK.render(
        corner=corner, temp=temp, lib=ngspice.model_lib(), decoder=decoder, array=array,
        option_limits=ngspice.count_limits(), supplies=SUPPLIES, vdd=vdd, cols=cols,
        v_bl=V_BITLINE, edge=edge, en_pwl=pwl(0, en_steps(), vdd, edge),
        address={b: pwl((SEQUENCE[0] >> b) & 1, address_steps(b), vdd, edge)
                 for b in range(ADDRESS_BITS)},
        decoder_ports=decoder_ports, array_ports=array_ports,
        far={r: n for r, (n, _) in far.items()}, frac=wordline_rc.FAR_FRACTION,
        seq=SEQUENCE, n=len(SEQUENCE), rows=ROWS, t_a=t_a, t_b=t_b, setup=SETUP_NS,
        step=STEP_NS, tstop=tstop, tmax=tmax, stop_limit=ngspice.tran_cap(tstop, STEP_NS))


def names():
    """Every measurement of the deck, by kind."""
    n = len(SEQUENCE)
    unsel = [(i, k) for i in range(n) for k in range(ROWS) if k not in (SEQUENCE[i],
                                                                         SEQUENCE[i - 1])]
    return dict(decode=[f"d_{i}" for i in range(1, n)], enable=[f"e_{i}" for i in range(n)],
                race=[f"hi_a_{i}_{k}" for i, k in unsel if i >= 1],
                glitch=[f"{s}_{i}_{k}" for i, k in unsel for s in ("hi", "lo")])


def excursions(m, glitch_names):
    """{(step, line): largest excursion from 0 V} of the protocol phase's hi/lo pairs."""
    out = {}
    for name in glitch_names:
        side, i, k = name.split("_")
        v = m[name] if side == "hi" else -m[name]
        key = (int(i), int(k))
        out[key] = max(out.get(key, v), v)
    return out


def largest(values):
    """(key, value) of the largest value; a tie goes to the smallest key."""
    key = max(sorted(values), key=values.get)
    return key, values[key]


def figures(log, source="decoder log"):
    """The deck's figures; any measurement missing or not a number is a run error."""
    m = read.nominal(log, source)
    kinds = names()
    every = [x for v in kinds.values() for x in v]
    bad = [x for x in every if m.get(x) is None or m[x] != m[x]]
    bad += [x for x in kinds["decode"] + kinds["enable"] if x not in bad and m[x] <= 0]
    if bad:
        raise ngspice.BenchError(f"{source}: measurement {bad[0]} missing, failed or not a "
                                 f"positive delay ({m.get(bad[0])!r}; {len(bad)} such)")
    delays = {int(x.split("_")[1]): m[x] for x in kinds["decode"]}
    enable = {int(x.split("_")[1]): m[x] for x in kinds["enable"]}
    glitch_at, glitch = largest(excursions(m, kinds["glitch"]))
    race_at, race = largest({tuple(int(v) for v in x.split("_")[2:]): m[x]
                             for x in kinds["race"]})
    return dict(delays=delays, enable=enable, glitch=glitch, glitch_at=glitch_at,
                race=race, race_at=race_at)


def run(decoder, decoder_ports, array, array_ports, corner, temp, vdd, edge, cols, rundir, *,
        tmax):
    """edge: every source's edge; tmax: the transient's largest internal step (ns)."""
    far = wordline_rc.far_gates(Path(array).read_text(), ROWS)
    log = ngspice.run(deck(decoder, decoder_ports, array, array_ports, far, corner, temp, vdd,
                           edge, cols, tmax=tmax), rundir, "decoder")
    f = figures(log, f"{rundir}/decoder.log")
    i, worst = largest(f["delays"])
    _, worst_en = largest(f["enable"])
    return dict(f, worst_step=i, worst_change=f"{SEQUENCE[i - 1]}->{SEQUENCE[i]}", delay=worst,
                enable_delay=worst_en)
