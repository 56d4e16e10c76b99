"""Bitline C of the drawn cell array, from its extraction: one deck per image and corner.

Each bitline's pin in turn is ramped from V_LO to V_HI (one window each) while every other
bitline and every word line is held by its own source (word lines at 0 V: every cell off, as on
an unselected row) and vss at 0; `.meas integ` of the ramped pin's current over its window is the
charge the bitline took, and C = Q / (V_HI - V_LO): the wire C (Magic's extraction, scaled to the
process's interconnect corner) and, from the kit's model at the corner and temperature, the cells'
drain junctions and gate overlap, averaged over V_LO..V_HI.  The window about the middle of the
lines' swing: level 3 reads near 0.3 V, level 0 near 1.2 V.

Figure: the largest C of any bitline of the image (the one that settles last), fF.  The
transient keeps ngspice's step at the print step (STEP_NS): the charge is an integral over a
0.1 ns ramp, and with the read bench's 0.1 ns largest step it came out 1.4-1.6 % off (ss -40 C
and ss 125 C, all-level-3 image; the blockbench stage of run 41de048844c4 run both ways).
"""
import jinja2

from . import ngspice, read

V_LO, V_HI = 0.5, 0.7            # V: the ramp about 0.6 V, the middle of the levels
RAMP_NS, WINDOW_NS = 0.1, 1.0    # each ramp, and the window its charge is counted over
STEP_NS = 0.01

DECK = jinja2.Template("""\
* agquar bitline C: {{ image }} at {{ corner }} {{ temp }} C
.lib "{{ lib }}" {{ corner }}
.include "{{ netlist }}"
.temp {{ temp }}
.option method=gear reltol=1e-4 klu
{{ option_limits }}
Vvss vss 0 0
{% for r in range(rows) -%}
Vwl{{ r }} wl{{ r }} 0 0
{% endfor -%}
{% for c in range(cols) -%}
Vbl{{ c }} bl{{ c }} 0 PWL(0 {{ v_lo }} {{ t0(c) }}n {{ v_lo }} {{ t0(c) + ramp }}n {{ v_hi }})
{% endfor -%}
Xa {{ ports|join(' ') }} {{ top }}
{% for c in range(cols) -%}
.meas tran q_bl{{ c }} integ i(vbl{{ c }}) from={{ t0(c) }}n to={{ t0(c) + window }}n
.meas tran c_bl{{ c }} param='-q_bl{{ c }} / {{ dv }}'
{% endfor -%}
""" + ngspice.NOMINAL_TRAN)


def t0(c):
    """Start of bitline c's ramp (ns): one window each, after a settled start."""
    return WINDOW_NS * (c + 1)


def deck(netlist, ports, top, rows, cols, image, corner, temp):
    tstop = t0(cols) + WINDOW_NS
    return DECK.render(image=image, corner=corner, temp=temp, lib=ngspice.model_lib(),
                       netlist=netlist, option_limits=ngspice.count_limits(), rows=rows,
                       cols=cols, v_lo=V_LO, v_hi=V_HI, dv=round(V_HI - V_LO, 9), t0=t0,
                       ramp=RAMP_NS, window=WINDOW_NS,
                       ports=ports, top=top, step=STEP_NS, tstop=tstop,
                       stop_limit=ngspice.tran_cap(tstop, STEP_NS))


def capacitances(log, cols, source="bitline C log"):
    """{bitline: C in F} from the deck's .meas; a missing or non-positive one is a run error."""
    return read.indexed(log, "c_bl", range(cols), source, "bitline C")


def largest(caps):
    """(bitline, C) of the largest C."""
    c = max(caps, key=lambda k: (caps[k], -k))
    return c, caps[c]


def run(netlist, ports, top, rows, cols, image, corner, temp, rundir):
    log = ngspice.run(deck(netlist, ports, top, rows, cols, image, corner, temp), rundir,
                      "bitline_c")
    caps = capacitances(log, cols, f"{rundir}/bitline_c.log")
    bl, c = largest(caps)
    return dict(caps={f"bl{k}": v for k, v in caps.items()}, worst=f"bl{bl}", c=c)
