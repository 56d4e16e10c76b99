"""The parasitic network reduction (agquar.signoff.reduce): quick-node elimination of Magic's
R+C netlist for the benches.

Small netlists written here (tmp_path) and tests/cases/reduce_twonets.spice (two nets with R
networks and coupling C, named as Magic names them; its numbers are in its header). The
netlists are read back here with a parser of this file's own, and DC resistances between kept
nodes are computed by nodal analysis (numpy) on the source and on the result. Nodes are named
`net.nK` / `net.tK` because the reduction's check holds each net's total C: an eliminated
node's C may only move onto nodes of its own net.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from agquar.signoff import reduce as red
from agquar.signoff.kit import SignoffError

CASES = Path(__file__).resolve().parent / "cases"
TWONETS = CASES / "reduce_twonets.spice"
MOS = "sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=1.8 as=0.2 ps=1.8 w=0.42 l=0.15"
FF = 1e-15


# ---------------------------------------------------------------- helpers (independent reader)

def netlist(tmp_path: Path, body: list[str], ports: str = "x g vss",
            terminals: tuple = (), name: str = "in.spice") -> Path:
    """Subckt `t` with one nfet per device terminal (gate g, source and bulk vss) and `body`."""
    devs = [f"X{i} {t} g vss vss {MOS}" for i, t in enumerate(terminals)]
    p = tmp_path / name
    p.write_text("\n".join(["* test netlist", f".subckt t {ports}", *devs, *body, ".ends"])
                 + "\n")
    return p


def top_lines(path: Path, top: str) -> list[str]:
    """The physical lines strictly inside `.subckt top` ... `.ends`."""
    out, inside = [], False
    for line in path.read_text().splitlines():
        w = line.split()
        if w[:2] == [".subckt", top]:
            inside = True
        elif inside and w and w[0] == ".ends":
            break
        elif inside:
            out.append(line)
    return out


def value(tok: str) -> float:
    return float(tok[:-1]) * FF if tok.endswith("f") else float(tok)


def elements(path: Path, kind: str, top: str = "t") -> list[tuple[str, str, float]]:
    return [(w[1], w[2], value(w[3])) for w in (l.split("$")[0].split()
                                                 for l in top_lines(path, top))
            if w and w[0][0] == kind]


def r_between(res, a: str, b: str) -> float:
    """DC resistance between nodes a and b of a resistor list: 1 A into a, b grounded."""
    nodes = sorted({n for x, y, _ in res for n in (x, y)})
    idx = {n: i for i, n in enumerate(nodes)}
    lap = np.zeros((len(nodes), len(nodes)))
    for x, y, r in res:
        i, j = idx[x], idx[y]
        lap[i, i] += 1 / r
        lap[j, j] += 1 / r
        lap[i, j] -= 1 / r
        lap[j, i] -= 1 / r
    rest = [i for i in range(len(nodes)) if i != idx[b]]
    rhs = np.zeros(len(rest))
    rhs[rest.index(idx[a])] = 1.0
    v = np.linalg.solve(lap[np.ix_(rest, rest)], rhs)
    return float(v[rest.index(idx[a])])


def nodes_of(path: Path, top: str = "t") -> set[str]:
    return {n for kind in "RC" for x, y, _ in elements(path, kind, top) for n in (x, y)}


def net_totals(caps) -> dict[str, float]:
    tot: dict[str, float] = {}
    for a, b, v in caps:
        na, nb = a.split(".")[0], b.split(".")[0]
        if na != nb:
            tot[na] = tot.get(na, 0.0) + v
            tot[nb] = tot.get(nb, 0.0) + v
    return tot


def coupling(caps, n1: str, n2: str) -> float:
    return sum(v for a, b, v in caps if {a.split(".")[0], b.split(".")[0]} == {n1, n2})


# ---------------------------------------------------------------- exact eliminations

def test_series_chain_becomes_one_resistor(tmp_path):
    src = netlist(tmp_path, ["R0 x.t0 x.n1 10", "R1 x.n1 x.n2 20", "R2 x.n2 x.n3 30",
                             "R3 x.n3 x.t1 40"], terminals=("x.t0", "x.t1"))
    res = red.reduce_netlist(src, tmp_path / "out.spice", "t")
    assert elements(tmp_path / "out.spice", "R") == [("x.t0", "x.t1", 100.0)]
    assert (res.nodes_before, res.nodes_after, res.r_before, res.r_after) == (3, 0, 4, 1)


def test_star_becomes_the_textbook_delta(tmp_path):
    # arms 1, 2, 3 ohm: R_ij = (R1 R2 + R2 R3 + R3 R1) / R_k = 11 / R_k
    src = netlist(tmp_path, ["R0 s.n0 s 1", "R1 s.n0 s.t0 2", "R2 s.n0 s.t1 3"],
                  ports="s g vss", terminals=("s.t0", "s.t1"))
    red.reduce_netlist(src, tmp_path / "out.spice", "t")
    got = {frozenset((a, b)): r for a, b, r in elements(tmp_path / "out.spice", "R")}
    assert got == {frozenset(("s", "s.t0")): pytest.approx(11 / 3, rel=1e-6),
                   frozenset(("s.t0", "s.t1")): pytest.approx(11.0, rel=1e-6),
                   frozenset(("s", "s.t1")): pytest.approx(5.5, rel=1e-6)}


def test_parallel_elements_merge(tmp_path):
    src = netlist(tmp_path, ["R0 x x.t0 30", "R1 x.t0 x 60", "C0 x.t0 vss 1f",
                             "C1 vss x.t0 2f"], terminals=("x.t0",))
    red.reduce_netlist(src, tmp_path / "out.spice", "t")
    assert elements(tmp_path / "out.spice", "R") == [("x", "x.t0", 20.0)]
    assert elements(tmp_path / "out.spice", "C") == [("vss", "x.t0", pytest.approx(3 * FF))]


def test_dc_resistance_through_a_grid_is_unchanged(tmp_path):
    # 3x3 grid m.n<row><col>, 0.01 fF to vss on each node; three corners are kept
    name = {(0, 0): "m.t0", (2, 2): "m.t1", (0, 2): "m"}
    node = lambda r, c: name.get((r, c), f"m.n{r}{c}")
    body, k = [], 0
    for r in range(3):
        for c in range(3):
            for dr, dc in ((0, 1), (1, 0)):
                if r + dr < 3 and c + dc < 3:
                    body.append(f"R{k} {node(r, c)} {node(r + dr, c + dc)} {7 + 3.7 * k}")
                    k += 1
            body.append(f"C{r}{c} {node(r, c)} vss 0.01f")
    src = netlist(tmp_path, body, ports="m g vss", terminals=("m.t0", "m.t1"))
    res = red.reduce_netlist(src, tmp_path / "out.spice", "t")
    assert (res.nodes_before, res.nodes_after) == (6, 0)
    full, reduced = elements(src, "R"), elements(tmp_path / "out.spice", "R")
    for a, b in (("m", "m.t0"), ("m", "m.t1"), ("m.t0", "m.t1")):
        assert r_between(reduced, a, b) == pytest.approx(r_between(full, a, b), rel=2e-6)
    assert sum(v for *_, v in elements(tmp_path / "out.spice", "C")) == pytest.approx(9e-17)


# ---------------------------------------------------------------- the two limits

# x - x.n1 - x.t0 through 1 kohm each: the node's conductance is 2 mS, so its time constant
# is C / 2 mS and 0.2 fF sits at 0.1 ps.
@pytest.mark.parametrize("c_ff, tau, gone", [
    (0.2 * (1 - 1e-6), 1e-13, True),            # just under the default limit
    (0.2 * (1 + 1e-6), 1e-13, False),           # just over it
    (0.2, 1e-13 * (1 + 1e-6), True),            # the limit just above the node's time constant
    (0.2, 1e-13 * (1 - 1e-6), False),           # the limit just below it
    (50.0, 1e-13, False),                       # large C: far over
])
def test_time_constant_limit(tmp_path, c_ff, tau, gone):
    src = netlist(tmp_path, ["R0 x x.n1 1000", "R1 x.n1 x.t0 1000",
                             f"C0 x.n1 vss {c_ff:.12g}f"], terminals=("x.t0",))
    res = red.reduce_netlist(src, tmp_path / "out.spice", "t", tau=tau)
    assert ("x.n1" not in nodes_of(tmp_path / "out.spice")) is gone
    assert res.nodes_after == (0 if gone else 1)
    total = sum(v for *_, v in elements(tmp_path / "out.spice", "C"))
    assert total == pytest.approx(c_ff * FF, rel=1e-6)


@pytest.mark.parametrize("degree", [red.MAX_DEGREE, red.MAX_DEGREE + 1])
def test_degree_limit(tmp_path, degree):
    # a hub without C (time constant 0) to `degree` device terminals, 100 ohm each: eliminated
    # exactly up to MAX_DEGREE neighbours (mesh R between any two: degree x 100 ohm), kept above
    terms = tuple(f"h.t{i}" for i in range(degree))
    src = netlist(tmp_path, [f"R{i} h.n0 {t} 100" for i, t in enumerate(terms)],
                  ports="g vss", terminals=terms)
    res = red.reduce_netlist(src, tmp_path / "out.spice", "t")
    reduced = elements(tmp_path / "out.spice", "R")
    assert res.nodes_after == (0 if degree <= red.MAX_DEGREE else 1)
    assert r_between(reduced, "h.t0", "h.t1") == pytest.approx(200.0, rel=1e-6)
    if degree <= red.MAX_DEGREE:
        assert len(reduced) == degree * (degree - 1) // 2
        assert all(r == pytest.approx(degree * 100.0, rel=1e-6) for *_, r in reduced)


# ---------------------------------------------------------------- the order of elimination

def test_order_smallest_time_constant_first_then_the_other_is_kept(tmp_path):
    # x - p - q - x.t0 with 1 kohm, 1 ohm, 1 kohm; p 1 fF, q 2 fF: both quick (1e-15, 2e-15 s).
    # p goes first; its C lands almost all on q, whose conductance drops to ~2 mS: q's time
    # constant rises to ~1.5 ps and q is kept. Largest-first would keep p instead.
    src = netlist(tmp_path, ["R0 x x.n1 1000", "R1 x.n1 x.n2 1", "R2 x.n2 x.t0 1000",
                             "C0 x.n1 vss 1f", "C1 x.n2 vss 2f"], terminals=("x.t0",))
    red.reduce_netlist(src, tmp_path / "out.spice", "t")
    left = nodes_of(tmp_path / "out.spice")
    assert "x.n2" in left and "x.n1" not in left


def test_order_fewest_neighbours_first_then_the_hub_is_kept(tmp_path):
    # x - m - x.t0 with 1 kohm each, a stub s on m through 1 ohm; s 2 fF (2e-15 s), m 1 fF
    # (1e-15 s, the smaller). Fewest neighbours first takes s (one neighbour) before m: m
    # gathers s's C and its time constant rises to ~1.5 ps, so m is kept. Time constant first
    # would take m and keep s.
    src = netlist(tmp_path, ["R0 x x.n1 1000", "R1 x.n1 x.t0 1000", "R2 x.n1 x.n2 1",
                             "C0 x.n1 vss 1f", "C1 x.n2 vss 2f"], terminals=("x.t0",))
    red.reduce_netlist(src, tmp_path / "out.spice", "t")
    left = nodes_of(tmp_path / "out.spice")
    assert "x.n1" in left and "x.n2" not in left


# ---------------------------------------------------------------- Magic-like fixture

def test_net_c_and_coupling_preserved(tmp_path):
    out = tmp_path / "out.spice"
    res = red.reduce_netlist(TWONETS, out, "twonets")
    full, reduced = elements(TWONETS, "C", "twonets"), elements(out, "C", "twonets")
    want = {"a": 0.359 * FF, "b": 0.232 * FF, "g": 0.1 * FF, "vss": 0.667 * FF}
    assert net_totals(full) == pytest.approx(want, rel=1e-12)       # the header's figures
    assert net_totals(reduced) == pytest.approx(want, rel=1e-6)
    assert coupling(reduced, "a", "b") == pytest.approx(0.012 * FF, rel=1e-6)
    assert all(re.fullmatch(r"C\d+ \S+ \S+ [0-9.e+-]+f", l) for l in top_lines(out, "twonets")
               if l.startswith("C"))
    assert (res.nodes_before, res.nodes_after, res.r_before, res.c_before) == (6, 0, 11, 12)
    assert nodes_of(out, "twonets") == {"a", "a.t0", "a.t1", "b", "b.t0", "g", "vss",
                                        "vss.t0", "vss.t1"}


def test_dc_resistance_of_the_fixture(tmp_path):
    out = tmp_path / "out.spice"
    red.reduce_netlist(TWONETS, out, "twonets")
    reduced = elements(out, "R", "twonets")
    for a, b, r in (("a", "a.t0", 24.5), ("a", "a.t1", 35.5), ("a.t0", "a.t1", 19),
                    ("b", "b.t0", 35), ("vss", "vss.t0", 0.75), ("vss.t0", "vss.t1", 0.5)):
        net = [e for e in reduced if e[0].split(".")[0] == a.split(".")[0]]
        assert r_between(net, a, b) == pytest.approx(r, rel=2e-6)


def test_ports_devices_and_other_lines_unchanged(tmp_path):
    out = tmp_path / "out.spice"
    red.reduce_netlist(TWONETS, out, "twonets")

    def not_rc(path):
        inside, kept = False, []
        for line in path.read_text().splitlines():
            w = line.split()
            inside = (inside or w[:2] == [".subckt", "twonets"]) and w[:1] != [".ends"]
            if not (inside and w and w[0][0] in "RC"):
                kept.append(line)
        return kept

    assert not_rc(out) == not_rc(TWONETS)
    assert ".subckt twonets a b g vss" in out.read_text().splitlines()
    assert "+ l=0.15" in out.read_text().splitlines()
    assert out.read_text().endswith(".subckt other p q\nR0 p p.n1 5\nR1 p.n1 q 5\n.ends other\n")


def test_check_reduced_names_the_net_whose_c_moved(tmp_path):
    full = netlist(tmp_path, ["C0 a.n1 b.n1 1f", "C1 a vss 2f", "C2 b vss 3f"], ports="a b vss",
                   name="full.spice")
    within = netlist(tmp_path, ["C0 a b.n1 1f", "C1 a vss 2f", "C2 b vss 3f"], ports="a b vss",
                     name="within.spice")
    across = netlist(tmp_path, ["C0 a vss 1f", "C1 a vss 2f", "C2 b vss 3f"], ports="a b vss",
                     name="across.spice")
    assert red.check_reduced(full, within, "t", 1e-6) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(red.ReduceError, match=r"net b total C 3 fF against 4 fF"):
        red.check_reduced(full, across, "t", 1e-6)


@pytest.mark.parametrize("c2, passes", [("3.002f", True), ("2.998f", True),
                                        ("3.006f", False), ("2.994f", False)])
def test_check_reduced_just_inside_and_just_past_its_tolerance(tmp_path, c2, passes):
    """Net b holds 4 fF (3 fF to ground, 1 fF to a); at a tolerance of 1e-3, 2 aF more or less
    is inside (5e-4), 6 aF more or less is past (1.5e-3), on either side."""
    full = netlist(tmp_path, ["C0 a.n1 b.n1 1f", "C1 a vss 2f", "C2 b vss 3f"], ports="a b vss",
                   name="full.spice")
    moved = netlist(tmp_path, ["C0 a.n1 b.n1 1f", "C1 a vss 2f", f"C2 b vss {c2}"],
                    ports="a b vss", name="moved.spice")
    if passes:
        assert red.check_reduced(full, moved, "t", 1e-3) < 1e-3
    else:
        with pytest.raises(red.ReduceError, match=r"net (b|vss) total C"):
            red.check_reduced(full, moved, "t", 1e-3)


@pytest.mark.parametrize("order", ["a_first", "b_first"])
def test_check_reduced_names_the_worst_net_in_either_order(tmp_path, order):
    """Two nets moved by unequal amounts (a by 1/3, b by 1/4 of their C), their lines given in
    both orders: the returned deviation and the net named are the larger one's."""
    full_lines = ["C1 a vss 3f", "C2 b vss 4f"]
    moved_lines = ["C1 a vss 2f", "C2 b vss 3f"]
    if order == "b_first":
        full_lines, moved_lines = full_lines[::-1], moved_lines[::-1]
    full = netlist(tmp_path, full_lines, ports="a b vss", name="full.spice")
    moved = netlist(tmp_path, moved_lines, ports="a b vss", name="moved.spice")
    # vss holds 7 fF against 5 fF: 2/7 lies between a's 1/3 and b's 1/4, so a is the worst
    assert red.check_reduced(full, moved, "t", 1.0) == pytest.approx(1 / 3)
    with pytest.raises(red.ReduceError, match=r"net a total C 2 fF against 3 fF"):
        red.check_reduced(full, moved, "t", 0.01)


# ---------------------------------------------------------------- errors

def _lines_with(tmp_path, old: str, new: str) -> Path:
    src = tmp_path / "bad.spice"
    src.write_text(TWONETS.read_text().replace(old, new))
    return src


def test_garbled_resistor_fails_with_file_line_and_writes_nothing(tmp_path):
    src = _lines_with(tmp_path, "R3 a.n2 a.n3 6\n", "R3 a.n2 a.n3 6x5\n")
    no = src.read_text().splitlines().index("R3 a.n2 a.n3 6x5") + 1
    dst = tmp_path / "out.spice"
    dst.write_text("a stale result\n")
    with pytest.raises(red.ReduceError) as e:
        red.reduce_netlist(src, dst, "twonets")
    assert isinstance(e.value, SignoffError)
    assert f"{src}:{no}:" in str(e.value) and "R3 a.n2 a.n3 6x5" in str(e.value)
    assert sorted(p.name for p in tmp_path.iterdir()) == ["bad.spice"]


def test_missing_subckt_fails_and_writes_nothing(tmp_path):
    with pytest.raises(red.ReduceError, match=r"reduce_twonets.spice: no .subckt nosuch"):
        red.reduce_netlist(TWONETS, tmp_path / "out.spice", "nosuch")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("old, new, why", [
    ("C11 b vss 0.2f", "C11 b vss", "expected `name node node value`"),
    ("C11 b vss 0.2f", "C11 b vss -0.2f", "capacitor value out of range"),
    ("C11 b vss 0.2f", "C11 b vss 1e999f", "capacitor value out of range"),
    ("C11 b vss 0.2f", "C11 b vss nan", "capacitor value is not a number"),
    ("C11 b vss 0.2f", "C11 b vss 0.2f 3", "expected `name node node value`"),
    ("R5 b b.n1 20", "R5 b b.n1 0", "resistor value out of range"),
    ("C11 b vss 0.2f", "L1 b vss 1n", "R, C and X only"),
    ("vss.t0 vss.t0 sky130", "vss.t0 vss.t0 vss.t0 sky130", "MOS device with 5 nodes"),
])
def test_other_malformed_lines(tmp_path, old, new, why):
    src = _lines_with(tmp_path, old, new)
    with pytest.raises(red.ReduceError, match=re.escape(why)):
        red.reduce_netlist(src, tmp_path / "out.spice", "twonets")
    assert not (tmp_path / "out.spice").exists()


def test_command_line(tmp_path, capsys):
    assert red.main([str(TWONETS), str(tmp_path / "out.spice"), "twonets"]) == 0
    assert "internal nodes 6 -> 0, R 11 -> " in capsys.readouterr().out
    bad = _lines_with(tmp_path, "R3 a.n2 a.n3 6\n", "R3 a.n2 a.n3 six\n")
    p = subprocess.run([sys.executable, "-m", "agquar.signoff.reduce", str(bad),
                        str(tmp_path / "o2.spice"), "twonets"], capture_output=True, text=True,
                       cwd=Path(__file__).resolve().parents[1])
    assert p.returncode == 2
    assert p.stderr.startswith("error: ") and p.stderr.count("\n") == 1
    assert f"{bad}:" in p.stderr and "R3 a.n2 a.n3 six" in p.stderr
