"""Word-line RC of the drawn cell array, from its R+C extraction: one deck per corner.

The array of the all-level-3 image (a cell under every crossing: the heaviest word line) with
each word line's pin in turn driven by a source edge of timing.edge from 0 to VDD, every other
word line held at 0 and every bitline at the middle of the levels (so each gate-drain overlap
counts as on a read); `.meas trig/targ` from the pin's 50 % to the far end's 90 %.  The far end
is the gate node, on that word line's R network, of the cell farthest from the pin by
resistance (far_gates(): the network is the extraction's, straps included).

Figure: the slowest word line's delay, ns.  The gate farthest by resistance is not the last to
cross 90 %: at tt 27 C wl<r>.t11, nearer the middle strap by resistance, crossed later than
wl<r>.t3 (its share of the line's C is larger), and the cross-check, which takes the latest
crossing of every gate, reads 4.4 % higher (tests/test_blocks_xcheck.py), inside its tolerance.
"""
import heapq
from pathlib import Path

import jinja2

from ..signoff.extract import net_of
from . import ngspice, read

V_BITLINE = 0.6          # V: bitlines held at the middle of the levels
STEP_NS = 0.01
WINDOW_NS = 1.0          # one word line's edge and its settling (about 0.1 ns)
FAR_FRACTION = 0.9       # the far end's crossing

DECK = jinja2.Template("""\
* agquar word-line RC at {{ corner }} {{ temp }} C
.lib "{{ lib }}" {{ corner }}
.include "{{ netlist }}"
.temp {{ temp }}
.option method=gear reltol=1e-4 klu
{{ option_limits }}
Vvss vss 0 0
{% for c in range(cols) -%}
Vbl{{ c }} bl{{ c }} 0 {{ v_bl }}
{% endfor -%}
{% for r in range(rows) -%}
Vwl{{ r }} wl{{ r }} 0 PWL(0 0 {{ t0(r) }}n 0 {{ t0(r) + edge }}n {{ vdd }})
{% endfor -%}
Xa {{ ports|join(' ') }} {{ top }}
{% for r in range(rows) -%}
.meas tran d_wl{{ r }} trig v(wl{{ r }}) val={{ vdd / 2 }} rise=1 targ v(xa.{{ far[r] }}) val={{ far_frac * vdd }} rise=1
{% endfor -%}
""" + ngspice.NOMINAL_TRAN)


def t0(r):
    return WINDOW_NS * (r + 1)


def r_network(text, net):
    """{node: [(neighbour, ohm)]} of the R elements of `net` in an extracted netlist."""
    graph = {}
    for line in text.splitlines():
        w = line.split()
        if len(w) == 4 and w[0][0] in "Rr" and net_of(w[1]) == net and net_of(w[2]) == net:
            ohm = float(w[3])
            graph.setdefault(w[1], []).append((w[2], ohm))
            graph.setdefault(w[2], []).append((w[1], ohm))
    return graph


def distances(graph, start):
    """Resistance from `start` to every node of its network (Dijkstra)."""
    dist, todo = {start: 0.0}, [(0.0, start)]
    while todo:
        d, n = heapq.heappop(todo)
        if d > dist[n]:
            continue
        for m, ohm in graph.get(n, ()):
            if d + ohm < dist.get(m, float("inf")):
                dist[m] = d + ohm
                heapq.heappush(todo, (d + ohm, m))
    return dist


def far_gates(text, rows):
    """{row: (gate node, ohm)}: per word line, the device gate node farthest from the pin by
    resistance.  A word line with no R network, no gate on it or a gate the network does not
    reach is an error: the figure would be of no far end."""
    gates = {}
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "Xx" and len(w) > 5:
            gates.setdefault(net_of(w[2]), set()).add(w[2])
    out = {}
    for r in range(rows):
        net = f"wl{r}"
        graph = r_network(text, net)
        if net not in graph:
            raise ngspice.BenchError(f"word line {net}: no R network at its pin in the extraction")
        dist = distances(graph, net)
        mine = gates.get(net, set())
        lost = sorted(g for g in mine if g not in dist and g != net)
        if not mine or lost:
            raise ngspice.BenchError(f"word line {net}: gates {lost[:3] or 'none'} not on its "
                                     f"R network")
        node = max(mine, key=lambda g: (dist.get(g, 0.0), g))
        out[r] = (node, dist.get(node, 0.0))
    return out


def deck(netlist, far, ports, top, rows, cols, corner, temp, vdd, edge, *, tmax):
    tstop = t0(rows) + WINDOW_NS
    return DECK.render(corner=corner, temp=temp, lib=ngspice.model_lib(), netlist=netlist,
                       option_limits=ngspice.count_limits(), rows=rows, cols=cols, v_bl=V_BITLINE,
                       t0=t0, edge=edge, vdd=vdd, ports=ports, top=top,
                       far={r: node for r, (node, _) in far.items()}, far_frac=FAR_FRACTION,
                       step=STEP_NS, tstop=tstop, tmax=tmax,
                       stop_limit=ngspice.tran_cap(tstop, STEP_NS))


def delays(log, rows, source="word-line log"):
    """{row: delay in s} from the deck's .meas; a missing or non-positive one is a run error."""
    return read.indexed(log, "d_wl", range(rows), source, "delay")


def slowest(d):
    """(row, delay) of the slowest word line."""
    r = max(d, key=lambda k: (d[k], -k))
    return r, d[r]


def run(netlist, ports, top, rows, cols, corner, temp, vdd, edge, rundir, *, tmax):
    """edge: the pin's edge; tmax: the transient's largest internal step (ns, sizes timing)."""
    far = far_gates(Path(netlist).read_text(), rows)
    log = ngspice.run(deck(netlist, far, ports, top, rows, cols, corner, temp, vdd, edge,
                           tmax=tmax), rundir, "wordline_rc")
    d = delays(log, rows, f"{rundir}/wordline_rc.log")
    r, worst = slowest(d)
    return dict(delays={f"wl{k}": v for k, v in d.items()}, worst=f"wl{r}", delay=worst,
                far={f"wl{k}": dict(node=n, ohm=o) for k, (n, o) in far.items()})
