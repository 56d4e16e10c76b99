"""Comparators (cmp_lvt, cmp_nvt) and the Gray decoder at transistor level, short form: each cell
alone, netlisted from its xschem schematic with agquar/design/sizes.yaml.

Runs ngspice (at most three at a time, one thread each).  Corners and supply are the spec's
(agquar/spec/conditions.py): the short corners.  The comparators' offsets, decision time and
kickback are measured where they work, in the read path of the extracted slice
(agquar/benches/insitu.py, the flow's cmp and mc stages, tests/test_insitu.py); here each cell
must decide +-20 mV at the extreme common modes of its reference, hold t while sae is low, and
keep its ports and sizes.
"""
from __future__ import annotations

import copy
import re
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
PORTS = {"cmp_lvt": ["vdd", "vss", "en", "sae", "inp", "inn", "t", "tb"],
         "cmp_nvt": ["vdd", "vss", "en", "sae", "inp", "inn", "t", "tb"],
         "gray_dec": ["vdd", "vss", "t1", "t2b", "t3b", "q1", "q0"]}
CORNERS = conditions.corners(long=False)
TYPICAL = tuple(conditions.TYPICAL)
JOBS = max(1, min(3, int(os.environ.get("AGQUAR_JOBS", 3))))   # ngspice runs at a time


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
        # lvt devices, and the native input pair of cmp_nvt (ref_r12, ref_r23: low common mode)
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
    s["cmp_lvt"]["w_in"] = 7.77
    text = schematic.netlist(CELLS / "cmp_lvt.sch", s)
    assert sum("W=7.77 " in l for l in text.splitlines()) == 2     # the input pair only


def test_netlister_rejects_unresolved_size(sizes):
    s = copy.deepcopy(sizes)
    del s["cmp_nvt"]["w_in"]
    with pytest.raises(schematic.NetlistError, match="cmp_nvt.w_in"):
        schematic.netlist(CELLS / "cmp_nvt.sch", s)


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
    s["cmp_nvt"]["l_rl"] = 0.15        # pfet_01v8_lvt needs L >= 0.35
    with pytest.raises(schematic.NetlistError, match="below the minimum"):
        schematic.netlist(CELLS / "cmp_nvt.sch", s)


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
    r = tran[("cmp_lvt", *TYPICAL)][0]
    for cyc, sign in zip(r["cycles"], cb.PATTERN):
        assert (cyc["t"] > conditions.VDD / 2) == (sign < 0)
        assert (cyc["tb"] > conditions.VDD / 2) == (sign > 0)


# ---------------------------------------------------------------- decoder

@pytest.mark.parametrize("corner,temp", CORNERS)
def test_gray_decoder(rundir, sizes, corner, temp):
    r = cb.decoder_tran(corner, temp, rundir / "dec", sizes=sizes)
    got = {row["level"]: row for row in r["rows"]}
    assert [got[L]["want"] for L in range(4)] == ["00", "01", "11", "10"]
    assert r["ok"], [row for row in r["rows"] if not row["ok"]]
    assert r["delay_ps"] is not None and r["delay_ps"] < 1000


# ---------------------------------------------------------------- drawings

@pytest.mark.parametrize("cell", sorted(cb.CELL_REFS))
def test_docs_drawing_is_the_schematic_as_it_stands(cell, tmp_path, monkeypatch):
    """docs/<cell>.svg is xschem's headless export of the schematic as committed (make docs)."""
    monkeypatch.setenv("HOME", str(tmp_path / "empty_home"))
    fresh = schematic.svg(CELLS / f"{cell}.sch", tmp_path / f"{cell}.svg")
    committed = Path(schematic.REPO) / "docs" / f"{cell}.svg"
    assert committed.is_file(), f"{committed} missing: run make docs"
    assert fresh.read_bytes() == committed.read_bytes(), f"{committed} is stale: run make docs"


@pytest.mark.parametrize("cell", sorted(cb.CELL_REFS))
def test_schematic_is_drawn_with_wires_and_has_a_symbol(cell):
    """Devices joined by wires (every terminal of every transistor ends on a wire), and a
    symbol with the schematic's pins."""
    text = (CELLS / f"{cell}.sch").read_text()
    wires = [l for l in text.splitlines() if l.startswith("N ")]
    devices = [l for l in text.splitlines() if l.startswith("C {sky130_fd_pr/")]
    assert devices and len(wires) >= 2 * len(devices), (len(wires), len(devices))
    ends = set()
    for w in wires:
        x1, y1, x2, y2 = (float(v) for v in w.split()[1:5])
        ends |= {(x1, y1), (x2, y2)}
    for d in devices:
        x, y = (float(v) for v in d.split("}")[1].split()[:2])
        pins = [(x + 20, y - 30), (x - 20, y), (x + 20, y + 30)]     # d/s, g, s/d (unflipped)
        assert all(p in ends for p in pins), f"{cell}: a terminal of {d[:80]} is on no wire"
    sym = (CELLS / f"{cell}.sym").read_text()
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", sym, re.M)
    assert sorted(pins) == sorted(PORTS[cell]), pins
