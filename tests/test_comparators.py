"""Comparators (cmp_n, cmp_p) and the Gray decoder at transistor level, short form.

Runs ngspice (at most three at a time, one thread each) on the netlists that
agquar.cells.schematic makes from the xschem schematics with agquar/design/sizes.yaml.

Corners, seeds and supply are the spec's (agquar/spec/conditions.py): the short corners, the
short form's seeds, the typical corner for the Monte Carlo.

Offset limit (8 fixed seeds, tt 27 C, nominal reference):
  The read margin row needs (level-to-reference gap) - 3 sigma(comparator) >= 20 mV; the worst
  Monte Carlo gap of the extracted slice at tt 27 C is about 80 mV (8 seeds, drivers drawn), so
  3 sigma must stay under ~60 mV.  Measured clocked as in the read (cmp_offset.OFF: a decision
  before the measured one; from the DC operating point the offsets were ~1.4x smaller), the
  8-seed values at tt 27 C are about 3.9 mV (cmp_n at ref_r12), 13.3 mV (cmp_n at ref_r01) and
  10.7 mV (cmp_p at ref_r23).  Limit 16 mV for both: 3 sigma stays at or under 48 mV, a
  factor-of-2 regression of ref_r01's or ref_r23's comparator (21 mV or more) fails, and the
  8-seed estimate (relative standard error about 27 %) of the design as drawn passes.  The 8-seed mean must be
  consistent with zero (under 3 sigma / sqrt(8)); the systematic offset is checked separately
  without mismatch (under 1 mV for either previous decision: the circuit is symmetric, so more
  means a wiring, sense or loading error).
"""
from __future__ import annotations

import copy
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from agquar.benches import cmp_offset as cb
from agquar.cells import schematic
from agquar.spec import conditions

@pytest.fixture(autouse=True)
def _kit():
    """A missing kit or tool fails (never skips), and says nokit."""
    if not (os.environ.get("PDK_ROOT") and shutil.which("ngspice") and shutil.which("xschem")):
        pytest.fail("nokit: PDK_ROOT, ngspice or xschem missing")

CELLS = Path(schematic.REPO) / "agquar" / "cells"
PORTS = {"cmp_n": ["vdd", "vss", "sae", "inp", "inn", "t", "tb"],
         "cmp_p": ["vdd", "vss", "sae", "inp", "inn", "t", "tb"],
         "gray_dec": ["vdd", "vss", "t1", "t2b", "t3b", "q1", "q0"]}
CORNERS = conditions.corners(long=False)
TYPICAL = tuple(conditions.TYPICAL)
SIGMA_LIMIT_MV = {"cmp_n": 16.0, "cmp_p": 16.0}
MEAN_LIMIT_MV = 1.0     # systematic offset (no mismatch), either previous decision
MC_POINTS = [("cmp_n", "r12"), ("cmp_n", "r01"), ("cmp_p", "r23")]
JOBS = max(1, min(3, int(os.environ.get("AGQUAR_JOBS", 3))))   # ngspice runs at a time
SEEDS = conditions.seeds(long=False)


@pytest.fixture(scope="module")
def rundir(tmp_path_factory):
    return tmp_path_factory.mktemp("cmp")


@pytest.fixture(scope="module")
def sizes():
    return schematic.load_sizes()


@pytest.fixture(scope="module")
def tran(rundir, sizes):
    """Transients of both comparators at the extreme common modes of their references."""
    jobs = [(cell, c, t) for cell in cb.CELL_REFS for c, t in CORNERS]

    def work(j):
        cell, c, t = j
        return j, cb.transient(cell, cb.cms_for(cell, "ext"), c, t, rundir / "tran", sizes=sizes)
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(ex.map(work, jobs))


@pytest.fixture(scope="module")
def mc(rundir, sizes):
    def work(p):
        cell, ref = p
        return p, cb.offset_mc(cell, cb.REFS[ref][1], *TYPICAL, SEEDS, rundir / "mc", sizes=sizes)
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(ex.map(work, MC_POINTS))


# ---------------------------------------------------------------- netlister

@pytest.mark.parametrize("cell", sorted(PORTS))
def test_netlist_numeric_and_ports(cell, sizes, monkeypatch, tmp_path):
    monkeypatch.setenv("HOME", str(tmp_path / "empty_home"))   # CI may have no usable HOME
    text = schematic.netlist(CELLS / f"{cell}.sch", sizes)
    assert schematic.ports(text) == PORTS[cell]
    devs = [l for l in text.splitlines() if l.startswith("X")]
    assert devs, "no devices"
    for line in devs:
        w = line.split()
        assert len(w) == 10, line                                  # X d g s b model L W nf m
        # lvt devices, and the native input pair of cmp_p (ref_r23 sits below an lvt Vt)
        assert w[5] in ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
                        "sky130_fd_pr__nfet_03v3_nvt"), line
        kv = dict(x.split("=") for x in w[6:])
        assert list(kv) == ["L", "W", "nf", "m"] and kv["nf"] == "1" and kv["m"] == "1", line
        L, W = float(kv["L"]), float(kv["W"])
        assert W >= 0.42 and L >= (0.35 if "pfet" in w[5] else 0.15), line
        assert w[4] == ("vdd" if "pfet" in w[5] else "vss"), f"body: {line}"
    assert "{" not in text and "IS MISSING" not in text


def test_netlist_sizes_come_from_yaml(sizes):
    s = copy.deepcopy(sizes)
    s["cmp_n"]["w_in"] = 7.77
    text = schematic.netlist(CELLS / "cmp_n.sch", s)
    assert sum("W=7.77 " in l for l in text.splitlines()) == 2     # the input pair only


def test_netlister_rejects_unresolved_size(sizes):
    s = copy.deepcopy(sizes)
    del s["cmp_p"]["w_in"]
    with pytest.raises(schematic.NetlistError, match="cmp_p.w_in"):
        schematic.netlist(CELLS / "cmp_p.sch", s)


def test_netlister_rejects_unknown_section_and_missing_symbol(sizes, tmp_path):
    src = (CELLS / "gray_dec.sch").read_text()
    bad = tmp_path / "bad_size.sch"
    bad.write_text(src.replace(r"\{decoder.w_outn\}", r"\{dekoder.w_outn\}", 1))
    with pytest.raises(schematic.NetlistError, match="dekoder"):
        schematic.netlist(bad, sizes)
    miss = tmp_path / "bad_sym.sch"
    miss.write_text(src.replace("sky130_fd_pr/nfet_01v8_lvt.sym", "sky130_fd_pr/nfet_nope.sym", 1))
    with pytest.raises(schematic.NetlistError, match="IS MISSING|missing"):
        schematic.netlist(miss, sizes)


def test_netlister_rejects_below_minimum(sizes):
    s = copy.deepcopy(sizes)
    s["cmp_p"]["l_in"] = 0.15          # pfet_01v8_lvt needs L >= 0.35
    with pytest.raises(schematic.NetlistError, match="below the minimum"):
        schematic.netlist(CELLS / "cmp_p.sch", s)


# ---------------------------------------------------------------- comparators

@pytest.mark.parametrize("cell", sorted(cb.CELL_REFS))
@pytest.mark.parametrize("corner,temp", CORNERS)
def test_decides_and_holds(tran, cell, corner, temp):
    """+-20 mV at each extreme common mode: t = 1 iff inn < inp, and t holds while sae is low
    (the inputs change during reset)."""
    for r in tran[(cell, corner, temp)]:
        bad = [c for c in r["cycles"] if not c["ok"]]
        assert r["decisions_ok"], f"{cell} {corner} {temp} vcm {r['vcm']}: wrong t in {bad}"
        held = [c for c in r["cycles"] if not c["hold"]]
        assert r["hold_ok"], f"{cell} {corner} {temp} vcm {r['vcm']}: t lost after sae fell {held}"
        assert r["delay_ps"] is not None and r["delay_ps"] < 1e12 * cb.TRAN["t_high"], r["delay_ps"]
        assert r.get("glitch_mV", 0.0) < 0.25 * conditions.VDD * 1e3, r.get("glitch_mV")


def test_sense_of_t(tran):
    """t = 1 exactly in the cycles where the data line (inn) is below the reference (inp)."""
    r = tran[("cmp_n", *TYPICAL)][0]
    for cyc, sign in zip(r["cycles"], cb.PATTERN):
        assert (cyc["t"] > conditions.VDD / 2) == (sign < 0)
        assert (cyc["tb"] > conditions.VDD / 2) == (sign > 0)


@pytest.mark.parametrize("point", MC_POINTS, ids=lambda p: f"{p[0]}-{p[1]}")
def test_mc_offset_sigma(mc, point):
    r = mc[point]
    cell = point[0]
    assert r["n"] == len(SEEDS)
    print(f"{point}: mean {r['mean_mV']:+.2f} mV sigma {r['sigma_mV']:.2f} mV")
    assert r["sigma_mV"] < SIGMA_LIMIT_MV[cell], r
    # the mean of 8 seeds is consistent with zero (systematic offset is tested without mismatch)
    assert abs(r["mean_mV"]) < 3 * r["sigma_mV"] / len(SEEDS) ** 0.5, r
    assert r["sigma_mV"] > 0.5, "no mismatch: is the _mm section in use?"


@pytest.mark.parametrize("cell", sorted(cb.CELL_REFS))
def test_systematic_offset_and_hysteresis(rundir, sizes, cell):
    """Without mismatch the offset is below 1 mV at the extreme common modes, whichever
    decision the SR latch held just before (pre=0: the latch state set, then one decision; the
    buffers keep lp/ln loads state-independent).  This is the circuit's symmetry; the memory of
    decisions further back (cmp_p at 0.6 V: +-1.2 mV after one more decision) is the in-situ
    offset's, which the margin takes from the clocked search."""
    jobs = [(v, ti) for v in cb.cms_for(cell, "ext") for ti in (0, 1)]

    def work(j):
        v, ti = j
        r = cb.offset_mc(cell, v, *TYPICAL, SEEDS[:1], rundir / "sys", sizes=sizes, mismatch=False,
                         t_init=ti, name=f"sys_{cell}_{v:g}_{ti}", pre=0, prev=None)
        return j, r["offsets_mV"][0]
    with ThreadPoolExecutor(JOBS) as ex:
        got = dict(ex.map(work, jobs))
    assert all(abs(o) < MEAN_LIMIT_MV for o in got.values()), got


def test_mc_seeds_repeat(rundir, sizes, mc):
    """Fixed seeds give the same offsets when run again, alone and in another order."""
    again = cb.offset_mc("cmp_n", cb.REFS["r12"][1], *TYPICAL, [SEEDS[2], SEEDS[0]], rundir / "mc2",
                         sizes=sizes)
    first = mc[("cmp_n", "r12")]["offsets_mV"]
    assert again["offsets_mV"] == [first[2], first[0]]


# ---------------------------------------------------------------- decoder

@pytest.mark.parametrize("corner,temp", CORNERS)
def test_gray_decoder(rundir, sizes, corner, temp):
    r = cb.decoder_tran(corner, temp, rundir / "dec", sizes=sizes)
    got = {row["level"]: row for row in r["rows"]}
    assert [got[L]["want"] for L in range(4)] == ["00", "01", "11", "10"]
    assert r["ok"], [row for row in r["rows"] if not row["ok"]]
    assert r["delay_ps"] is not None and r["delay_ps"] < 1000
