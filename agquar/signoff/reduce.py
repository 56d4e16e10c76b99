"""Parasitic network reduction for the benches: quick-node elimination after TICER.

    python3 -m agquar.signoff.reduce SRC DST TOP [--tau S]    # exit 0 done, 2 run error

Why: Magic's R+C netlist of the slice (extract.py, <top>_pex.spice) holds about 24,000 R and
12,000 C on 15,000 internal nodes for 177 devices, and the R+C read bench spends most of its
time factoring that matrix. Nearly all of those nodes are mesh points of supply and signal wires
whose time constant (the node's C over its total conductance) is around 1e-18 s, far below any
edge in the benches.

What (TICER, B. N. Sheehan, ICCAD 1999: "quick" nodes): an internal node of subckt TOP - one that
sits on R and C lines only: no port, no device terminal, not the ground node 0 or vss - is
removed by Gaussian elimination of its row of the conductance matrix. Its resistors become the
mesh between its resistive neighbours (g_ab = g_a g_b / sum g, the star-mesh transform: exact at
DC), and each of its capacitors is split onto those neighbours in proportion to their
conductance (exact when the node has no C; otherwise first order in the node's time constant,
which is why only quick nodes go). A neighbour's share of a capacitor to that same neighbour
vanishes: both ends merge. Parallel R and parallel C merge. Nodes go fewest resistive
neighbours first (least fill-in), then smallest time constant; after each elimination the
neighbours' degree and time constant are computed again, and a node is eliminated only while
its time constant is under `tau` and it has at most MAX_DEGREE resistive neighbours.

What stays: every line outside the subckt, the .subckt line (ports and their order), every
device (X) line and comment inside it, as they were; the R and C lines are written anew after
the devices, R in ohm and C in the unit the source's capacitors use, 7 significant digits
(6 can be 5e-6 off, more than the C check's tolerance).
Node names are compared in lower case, as ngspice reads them, and written in lower case.
Each net's total C to other nets (ground included) is checked against the source
(check_reduced) before the result is put in place: it may move only within a net.

Errors: malformed input raises ReduceError with `file:line:` and the line; the output is
written to a temporary file and renamed when it is complete and checked, and an older DST is
deleted at the start, so a failed run leaves no DST behind (kit.py's convention).
"""
from __future__ import annotations

import argparse
import heapq
import os
import re
import sys
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .kit import SignoffError

# Time constant (node C / total node conductance) under which a node is eliminated. The benches'
# control edges are 50 ps (sizes.yaml timing.edge); an RC of 0.1 ps follows a 50 ps ramp 0.1 ps
# late, 0.2 % of the edge. The node's time constant is measured on the network as it stands
# when the node's turn comes (earlier eliminations folded in), so a node that gathers its
# neighbours' C rises above the limit and is kept. On the slice's R+C read bench at tt 27 C
# (R+C netlist 23,949 R / 11,918 C -> 1,803 R / 2,717 C) every .meas result stayed within
# 0.07 mV (line voltages), 0.02 % (access) and 1.7 % (energy; the logic inputs' term, which
# moves 1.6 % when the same netlist is only rewritten, nothing eliminated) of the unreduced
# netlist's, and the transient took 10.6 s instead of 68 s.
TAU_S = 1e-13

# Largest number of resistive neighbours a node may have and still go: eliminating a node of
# degree d writes up to d(d-1)/2 resistors between its neighbours (8 -> 28) and couples each of
# its capacitors to all d of them. On the slice's R+C netlist (tau 0.1 ps) the R left after
# reduction fall with the limit up to 8 and rise above it, where the nodes that still qualify
# are hubs whose mesh holds more R than their star: limit 6 -> 966 internal nodes and 4,936 R
# left, 7 -> 583 / 3,805, 8 -> 133 / 1,803, 9 -> 126 / 1,886, 10 -> 118 / 2,008, 16 -> 102 /
# 2,530 (C 3,121, 2,919, 2,717, 2,715, 2,711, 2,702).
MAX_DEGREE = 8

# Relative tolerance of the per-net C check after reduction: the C only moves within a net, so
# the totals differ by the rounding of the written values (7 significant digits: at most 5e-7).
C_REL_TOL = 1e-6

GROUND_NODES = ("0", "vss")

_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class ReduceError(SignoffError):
    """The netlist cannot be reduced (malformed, no such subckt) or the result failed its check."""


@dataclass
class ReduceResult:
    nodes_before: int       # internal nodes of the R networks (on R and C lines only)
    nodes_after: int
    r_before: int
    r_after: int
    c_before: int
    c_after: int
    tau: float


# ---------------------------------------------------------------- reading

@dataclass
class _Line:
    no: int                 # first physical line, from 1
    raw: list               # the physical lines (a first line and its `+` continuations)

    @cached_property
    def words(self) -> list[str]:
        text = " ".join([self.raw[0]] + [r[1:] for r in self.raw[1:]])
        return text.split("$", 1)[0].split()        # `$` starts an inline comment


@dataclass
class _Subckt:
    path: str
    lines: list             # every logical line of the file
    start: int              # index of `.subckt top`
    end: int                # index of its `.ends`
    ports: list
    body: list              # indices of the lines inside kept as they are (devices, comments)
    res: list               # (node a, node b, ohm)
    caps: list              # (node a, node b, farad)
    keep: set
    c_unit: str             # the suffix most of the source's capacitors use


def _logical_lines(text: str) -> list[_Line]:
    out: list[_Line] = []
    for no, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and out:
            out[-1].raw.append(raw)
        else:
            out.append(_Line(no, [raw]))
    return out


def _fail(path, line: _Line, why: str) -> ReduceError:
    text = " ".join(r.strip() for r in line.raw)
    return ReduceError(f"{path}:{line.no}: {why}: {text}")


def _value(tok: str) -> tuple[float, str] | None:
    """'0.15902f' -> (1.5902e-16, 'f'); None unless the whole token is a number."""
    m = _VALUE.fullmatch(tok)
    if not m:
        return None
    unit = (m.group(2) or "").lower()
    return float(m.group(1)) * _SCALE[unit], unit


def _find_subckt(path, lines: list[_Line], top: str) -> tuple[int, int]:
    starts = [i for i, l in enumerate(lines) if len(l.words) >= 2
              and l.words[0].lower() == ".subckt" and l.words[1].lower() == top.lower()]
    if not starts:
        raise ReduceError(f"{path}: no .subckt {top}")
    if len(starts) > 1:
        raise _fail(path, lines[starts[1]], f".subckt {top} defined twice")
    end = next((i for i in range(starts[0] + 1, len(lines))
                if lines[i].words and lines[i].words[0].lower() == ".ends"), None)
    if end is None:
        raise _fail(path, lines[starts[0]], f".subckt {top} has no .ends")
    return starts[0], end


def _two_terminal(path, line: _Line, kind: str) -> tuple[str, str, float, str]:
    w = line.words
    if len(w) != 4:
        raise _fail(path, line, f"expected `name node node value` for a {kind}")
    got = _value(w[3])
    if got is None:
        raise _fail(path, line, f"{kind} value is not a number")
    if not 0 <= got[0] < float("inf") or (kind == "resistor" and got[0] == 0):
        raise _fail(path, line, f"{kind} value out of range")
    return w[1].lower(), w[2].lower(), got[0], got[1]


def device_nodes(words: list[str]) -> list[str]:
    """The node fields of an X line: the fields before the first parameter, minus the model
    (`X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15` -> d g s b); `ad = 1` counts as one."""
    k = next((i for i, t in enumerate(words) if "=" in t), len(words))
    if k < len(words) and words[k].startswith("="):
        k -= 1
    return words[1:k - 1]


def _device(path, line: _Line) -> list[str]:
    nodes = device_nodes(line.words)
    model = line.words[len(nodes) + 1] if len(line.words) > len(nodes) + 1 else ""
    if not nodes:
        raise _fail(path, line, "device without nodes")
    if model.lower().startswith("sky130_fd_pr__") and "fet" in model.lower() and len(nodes) != 4:
        raise _fail(path, line, f"MOS device with {len(nodes)} nodes, not 4")
    return [n.lower() for n in nodes]


def _read(path, top: str) -> _Subckt:
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ReduceError(f"{path}: cannot read: {exc}") from None
    lines = _logical_lines(text)
    start, end = _find_subckt(path, lines, top)
    ports = [p.lower() for p in lines[start].words[2:] if "=" not in p]
    sub = _Subckt(str(path), lines, start, end, ports, [], [], [], set(ports), "")
    units: dict[str, int] = {}
    for i in range(start + 1, end):
        _classify(sub, i, units)
    sub.keep.update(n for n in GROUND_NODES if _present(sub, n))
    sub.c_unit = max(units, key=lambda u: units[u]) if units else "f"
    return sub


def _classify(sub: _Subckt, i: int, units: dict) -> None:
    line = sub.lines[i]
    w = line.words
    if not w or w[0].startswith("*"):
        sub.body.append(i)
        return
    kind = w[0][0].lower()
    if kind == "r":
        a, b, v, _ = _two_terminal(sub.path, line, "resistor")
        sub.res.append((a, b, v))
    elif kind == "c":
        a, b, v, unit = _two_terminal(sub.path, line, "capacitor")
        sub.caps.append((a, b, v))
        units[unit] = units.get(unit, 0) + 1
    elif kind == "x":
        sub.keep.update(_device(sub.path, line))
        sub.body.append(i)
    else:
        raise _fail(sub.path, line, "line not handled inside the subckt (R, C and X only)")


def _present(sub: _Subckt, node: str) -> bool:
    return any(node in (a, b) for a, b, _ in sub.res + sub.caps)


# ---------------------------------------------------------------- the network

def _add(adj: dict, a: str, b: str, v: float) -> None:
    adj.setdefault(a, {})
    adj.setdefault(b, {})
    adj[a][b] = adj[a].get(b, 0.0) + v
    adj[b][a] = adj[b].get(a, 0.0) + v


def _network(pairs, conductance: bool) -> dict:
    """Symmetric adjacency {node: {neighbour: value}}, parallel elements merged; an element
    from a node to itself carries no current or charge and is left out."""
    adj: dict = {}
    for a, b, v in pairs:
        if a != b and v > 0:
            _add(adj, a, b, 1.0 / v if conductance else v)
    return adj


def _tau(g: dict, c: dict, n: str) -> float:
    gs = sum(g[n].values())
    cs = sum(c.get(n, {}).values())
    if gs == 0.0:               # no resistor left: nothing to move its C onto
        return float("inf")
    return cs / gs


def _eliminate(g: dict, c: dict, n: str) -> list[str]:
    """Gaussian elimination of node n; returns its resistive neighbours."""
    star = list(g.pop(n).items())
    total = sum(v for _, v in star)
    for a, _ in star:
        del g[a][n]
    for i, (a, ga) in enumerate(star):
        for b, gb in star[i + 1:]:
            _add(g, a, b, ga * gb / total)
    for k, ck in c.pop(n, {}).items():
        del c[k][n]
        for a, ga in star:
            if a != k:
                _add(c, a, k, ck * ga / total)
    return [a for a, _ in star]


def _entry(g: dict, c: dict, n: str, version: int) -> tuple:
    return (len(g[n]), _tau(g, c, n), n, version)


def eliminate_quick_nodes(g: dict, c: dict, keep: set, tau: float,
                          max_degree: int = MAX_DEGREE) -> int:
    """Eliminate in place the quick nodes of the network (g in siemens, c in farad) outside
    `keep`; returns how many internal nodes are left. A node's heap entry carries a version:
    each change of the node pushes a new entry and makes the older ones stale."""
    version = {n: 0 for n in g if n not in keep}
    heap = [_entry(g, c, n, 0) for n in version]
    heapq.heapify(heap)
    while heap:
        degree, t, n, v = heapq.heappop(heap)
        if version.get(n) != v:
            continue
        if degree > max_degree or not t < tau:
            continue            # pushed again if a neighbour's elimination changes it
        for a in _eliminate(g, c, n):
            if a in version:
                version[a] += 1
                heapq.heappush(heap, _entry(g, c, a, version[a]))
        del version[n]
    return len(version)


# ---------------------------------------------------------------- writing

def _pairs(adj: dict):
    return sorted((a, b, v) for a in adj for b, v in adj[a].items() if a < b)


def _render(sub: _Subckt, g: dict, c: dict) -> tuple[str, int, int]:
    scale = _SCALE[sub.c_unit]
    res = [f"R{i} {a} {b} {1.0 / v:.7g}" for i, (a, b, v) in enumerate(_pairs(g))]
    caps = [f"C{i} {a} {b} {v / scale:.7g}{sub.c_unit}"
            for i, (a, b, v) in enumerate(_pairs(c))]
    raw = [r for l in sub.lines[:sub.start + 1] for r in l.raw]
    raw += [r for i in sub.body for r in sub.lines[i].raw]
    raw += res + caps
    raw += [r for l in sub.lines[sub.end:] for r in l.raw]
    return "\n".join(raw) + "\n", len(res), len(caps)


def _write_checked(text: str, src: Path, dst: Path, top: str) -> None:
    tmp = dst.with_name(f".{dst.name}.{os.getpid()}.tmp")
    try:
        tmp.write_text(text)
        check_reduced(src, tmp, top, C_REL_TOL)
        os.replace(tmp, dst)
    except OSError as exc:
        raise ReduceError(f"{dst}: cannot write: {exc}") from None
    finally:
        tmp.unlink(missing_ok=True)


# ---------------------------------------------------------------- public

def net_name(node: str) -> str:
    """The net a node belongs to: Magic names a net's sub-nodes `net.n3`, `net.t11`."""
    return node.split(".", 1)[0]


def net_c_totals(caps) -> dict[str, float]:
    """Each net's total C (F) to other nets, ground included; a cap between two nodes of one
    net is no C to anything else and is not counted."""
    tot: dict[str, float] = {}
    for a, b, v in caps:
        na, nb = net_name(a), net_name(b)
        if na != nb:
            tot[na] = tot.get(na, 0.0) + v
            tot[nb] = tot.get(nb, 0.0) + v
    return tot


def check_reduced(full, reduced, top: str, rel_tol: float = C_REL_TOL) -> float:
    """Compare each net's total C in subckt `top` of two netlists; returns the largest
    relative difference, raises ReduceError naming the worst net if it exceeds rel_tol."""
    a = net_c_totals(_read(full, top).caps)
    b = net_c_totals(_read(reduced, top).caps)
    worst, name = 0.0, ""
    for n in sorted(set(a) | set(b)):
        x, y = a.get(n, 0.0), b.get(n, 0.0)
        dev = abs(y - x) / x if x > 0 else (float("inf") if y > 0 else 0.0)
        if dev > worst:
            worst, name = dev, n
    if worst > rel_tol:
        raise ReduceError(f"{reduced}: net {name} total C {b.get(name, 0.0) * 1e15:.6g} fF "
                          f"against {a.get(name, 0.0) * 1e15:.6g} fF in {full} (relative "
                          f"{worst:.3g} > {rel_tol:g})")
    return worst


def reduce_netlist(src, dst, top: str, tau: float = TAU_S,
                   max_degree: int = MAX_DEGREE) -> ReduceResult:
    """Write the reduced netlist of subckt `top` of `src` to `dst` (see the module doc)."""
    src, dst = Path(src), Path(dst)
    if not tau >= 0:
        raise ReduceError(f"tau {tau} s: must be a time >= 0")
    if src.resolve() == dst.resolve():
        raise ReduceError(f"{dst}: would overwrite the source netlist")
    dst.unlink(missing_ok=True)
    sub = _read(src, top)
    g, c = _network(sub.res, True), _network(sub.caps, False)
    before = sum(1 for n in g if n not in sub.keep)
    after = eliminate_quick_nodes(g, c, sub.keep, tau, max_degree)
    text, n_r, n_c = _render(sub, g, c)
    _write_checked(text, src, dst, top)
    return ReduceResult(nodes_before=before, nodes_after=after, r_before=len(sub.res),
                        r_after=n_r, c_before=len(sub.caps), c_after=n_c, tau=tau)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m agquar.signoff.reduce", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("top")
    ap.add_argument("--tau", type=float, default=TAU_S, help=f"seconds (default {TAU_S:g})")
    a = ap.parse_args(argv)
    try:
        r = reduce_netlist(a.src, a.dst, a.top, a.tau)
    except SignoffError as exc:
        print("error: " + " ".join(str(exc).split()), file=sys.stderr)
        return 2
    print(f"reduced {a.top} (tau {r.tau:g} s): internal nodes {r.nodes_before} -> "
          f"{r.nodes_after}, R {r.r_before} -> {r.r_after}, C {r.c_before} -> {r.c_after}; "
          f"{a.dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
