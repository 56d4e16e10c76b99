"""The sign-off runners (agquar.signoff.drc / extract / lvs) on tiny layouts, pass and fail.

Fixture: two nfet_01v8_lvt "cells" on one word line and two bitlines (W 0.42 on bl0, W 0.84
on bl1, L 0.15), drawn by the project's own row engine (agquar.array.channel on the
primitives of agquar.cells.primitives; layers from agquar.process.sky130). The engine's flat
cell is placed as a subcell of the top, with the pins moved up to the top, so the runners
also see a hierarchical layout (the pex path flattens it in Magic). Planted faults, each
gate with a case just past its limit (must fail) and one just inside (must pass):
  polycut  - the slice's planted poly.2 fault (tests/faults/poly_spacing.py): a bar one
             grid step closer than poly.2 to A's gate endcap: exactly 1 error in each deck;
  polyrule - the same bar at exactly poly.2: clean in both decks;
  short    - bl0's met1 track extended and joined to bl1's: LVS must fail;
  open     - bl1's met1 track cut between its pin and B's drain: LVS must fail;
  pinlabel - bl1's pin label misspelt (and, in the schematic, bl1's port renamed): LVS
             fails on pins alone, with no property error;
  W        - the schematic's B at W 0.63, and just past / just inside netgen's W tolerance
             (read from the kit's setup file) on both sides of 0.84.
DRC with one deck failing alone: two small layouts each break a rule only one deck has (a poly
contact's enclosure for Magic, an implant spacing for KLayout), with twins at the rule; and
the real layouts with the other deck's output replaced by a stand-in program.  Each gate's
input removed or garbled (an empty, truncated or unparsed Magic log, a missing, empty or
truncated KLayout report, a failed extresist) is a run error that leaves no result.

No run here is limited by seconds: Magic and KLayout run one fixed script on one small
layout and end in their quit command; netgen compares two fixed netlists (its refinement
stops when a pass splits no class, so it is bounded by the devices and nets); ngspice has
the count limits of agquar.benches.ngspice (Newton iterations per solve, a point cap on the
transient, a fixed tstop and step).  A run that hangs is a fault CI shows, not a verdict.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from agquar.array import channel
from agquar.benches import ngspice
from agquar.cells import primitives as pr
from agquar.cells.device import Device
from agquar.flow import load_planted
from agquar.process import sky130 as P
from agquar.signoff import drc as sdrc
from agquar.signoff import extract as sext
from agquar.signoff import lvs as slvs
from agquar.signoff.kit import NoKitError, SignoffError, ToolError
from agquar.spec.conditions import VDD

TOP = "tpair"
DEVICES = [Device("a", "nfet_01v8_lvt", 0.42, 0.15, "bl0", "wl", "vss", "vss"),
           Device("b", "nfet_01v8_lvt", 0.84, 0.15, "bl1", "wl", "vss", "vss")]
PORTS = ["bl0", "bl1", "wl", "vss"]
UM = 1000          # nm per um


def schematic(w_b=0.84) -> str:
    devs = [DEVICES[0], Device("b", "nfet_01v8_lvt", w_b, 0.15, "bl1", "wl", "vss", "vss")]
    return channel.schematic(devs, PORTS, TOP)


def _layer(ly, key, table=P.DRAWING):
    return ly.layer(*table[key])


def _track(ly, cell, net) -> db.Box:
    """Bounding box of the met1 track carrying `net` (the met1 polygon under its pin)."""
    pin = next(s.box for s in cell.shapes(_layer(ly, "met1", P.PIN)).each()
               if any(t.text.string == net and s.box.contains(t.text.trans.disp)
                      for t in cell.shapes(_layer(ly, "met1", P.LABEL)).each()))
    m1 = db.Region(cell.shapes(_layer(ly, "met1"))).merged()
    return next(p.bbox() for p in m1.each() if p.bbox().contains(pin.center()))


def poly_fault():
    """The slice's planted poly.2 fault (tests/faults/poly_spacing.py, a deliberate test bug)."""
    import importlib
    load_planted()
    mod = importlib.import_module("agquar_planted.poly_spacing")
    assert mod.__doc__.startswith("Deliberate test bug")
    return mod


def make_layout(path: Path, variant: str = "clean") -> Path:
    tracks = {}
    ly = channel.draw(DEVICES, [d.name for d in DEVICES], PORTS, TOP + "_core", tracks=tracks)
    core = ly.cell(TOP + "_core")
    if variant == "polycut":                           # the slice's planted fault, same code
        poly_fault().poly_bar(ly, core)
    elif variant == "polyrule":
        poly_fault().poly_bar(ly, core, gap_nm=pr.nm(P.POLY_SP))
    elif variant == "short":
        b0, b1 = (db.Box(*tracks[n]["box"]) for n in ("bl0", "bl1"))
        m1 = _layer(ly, "met1")
        if b0.top == b1.top:                           # one shared row: bridge the gap
            left, right = sorted((b0, b1), key=lambda b: b.left)
            core.shapes(m1).insert(db.Box(left.right, left.bottom, right.left, left.top))
        else:                                          # two rows: a bar at bl1's right end
            hi, lo = sorted((b0, b1), key=lambda b: -b.top)
            x = min(hi.right, lo.right)
            core.shapes(m1).insert(db.Box(x - 320, lo.bottom, x, hi.top))
    elif variant == "open":
        b1 = _track(ly, core, "bl1")
        m1 = _layer(ly, "met1")
        cut = db.Region(db.Box(b1.left + 420, b1.bottom, b1.left + 570, b1.top))
        rest = db.Region(core.shapes(m1)) - cut
        core.shapes(m1).clear()
        core.shapes(m1).insert(rest)
    elif variant not in ("clean", "pinlabel"):
        raise ValueError(variant)
    top = ly.create_cell(TOP)
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    for table in (P.PIN, P.LABEL):                    # ports belong to the top cell
        for key in table:
            li = ly.find_layer(*table[key])
            if li is None:
                continue
            # pin shapes, and the texts of a label layer (one, diff's, is its drawing layer)
            moved = [sh for sh in core.shapes(li).each() if table is P.PIN or sh.is_text()]
            for sh in moved:
                top.shapes(li).insert(sh)
                core.shapes(li).erase(sh)
    if variant == "pinlabel":                          # a misspelt pin: bl1 becomes blx
        for t in list(top.shapes(_layer(ly, "met1", P.LABEL)).each()):
            if t.text.string == "bl1":
                t.text = db.Text("blx", t.text.trans)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("nokit: PDK_ROOT is not set; the SKY130 kit is needed")
    return Path(os.environ["PDK_ROOT"])


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("signoff")
    return {v: make_layout(d / f"{v}.gds", v)
            for v in ("clean", "polycut", "polyrule", "short", "open", "pinlabel")}


@pytest.fixture(scope="module")
def sch(tmp_path_factory):
    d = tmp_path_factory.mktemp("sch")
    (d / "good.spice").write_text(schematic())
    (d / "w063.spice").write_text(schematic(w_b=0.63))
    (d / "portname.spice").write_text(schematic().replace("bl1", "blx"))   # port renamed
    return d


def _result(rundir, name):
    return json.loads((Path(rundir) / name).read_text())


def netgen_w_tolerance(setup: Path, model="sky130_fd_pr__nfet_01v8_lvt") -> float:
    """The W tolerance the kit's netgen setup gives `model`: the `tolerance {w X}` of the
    foreach block whose device list names it (both circuits must agree)."""
    blocks = re.split(r"^set devices \{\}$", setup.read_text(), flags=re.M)
    block = next(b for b in blocks if re.search(rf"lappend devices .*\b{model}\b", b))
    tols = {float(x) for x in re.findall(r"tolerance .*\{w ([0-9.eE+-]+)\}", block)}
    assert len(tols) == 1, tols
    return tols.pop()


def w_at(w0: float, rel: float) -> float:
    """The W whose netgen delta from w0 is `rel`: netgen divides |a-b| by the mean of the
    two (its report: 0.84 against 0.8485 is delta=1.01%)."""
    return w0 * (2 + rel) / (2 - rel)


# ------------------------------------------------------------------ DRC
def test_drc_clean_block_passes(kit, gds, tmp_path):
    res = sdrc.run_drc(gds["clean"], TOP, tmp_path / "drc")
    assert res.clean, res.summary()
    assert res.klayout_total == 0 and res.magic_total == 0 and not res.magic
    assert res.klayout_categories >= sdrc.MIN_KLAYOUT_CATEGORIES     # the switches took
    assert _result(tmp_path / "drc", sdrc.RESULT)["status"] == "clean"


def test_drc_poly_spacing_cut_fails_both_decks(kit, gds, tmp_path):
    rundir = tmp_path / "drc"
    rundir.mkdir()
    (rundir / sdrc.RESULT).write_text('{"status": "clean"}')        # stale pass: must go
    code = sdrc.main([str(gds["polycut"]), TOP, str(rundir)])       # the CLI path
    assert code == 1
    r = _result(rundir, sdrc.RESULT)
    assert r["status"] == "fail"
    # One grid step past poly.2 is one error, and each deck counts it once: Magic by its
    # `drc listall why` boxes. (Magic's `listall count total` counts a subcell's error again
    # in each cell above it, so it is 2 here, in core and top: kept beside, not the figure.)
    assert r["klayout"] == {"poly.2": 1} and r["klayout_total"] == 1, r
    assert r["magic"] == {"poly.2": 1} and r["magic_total"] == 1, r
    assert r["magic_listall_total"] >= 1, r


def test_drc_poly_spacing_at_rule_is_clean(kit, gds, tmp_path):
    """Just inside the gate: the same bar at exactly poly.2 passes both decks."""
    res = sdrc.run_drc(gds["polyrule"], TOP, tmp_path / "drc")
    assert res.clean, res.summary()
    assert res.klayout_total == 0 and res.magic_total == 0 and not res.magic


# One deck failing alone, and a deck's output garbled.  The deck under test is replaced by a
# stand-in program on PATH that prints (Magic) or writes (KLayout) a fixed output; the other
# deck is the real one.  Each is a deliberate test input, not a switch of the runner.
MAGIC_DONE = "AGQUAR_MAGIC_DONE"
MAGIC_POLY2 = ("AGQUAR_DRC_RULE\t1\tPoly spacing < 0.21um (poly.2)\n"
               f"AGQUAR_DRC_TOTAL\t1\n{MAGIC_DONE}")
MAGIC_CLEAN = f"AGQUAR_DRC_TOTAL\t0\n{MAGIC_DONE}"


def stand_in(bindir: Path, name: str, output: str) -> None:
    """A program `name` in bindir that prints `output` and exits 0, whatever its arguments."""
    bindir.mkdir(exist_ok=True)
    (bindir / f"{name}.out").write_text(output + "\n")
    exe = bindir / name
    exe.write_text(f"#!/bin/sh\ncat '{bindir / (name + '.out')}'\n")
    exe.chmod(0o755)


@pytest.mark.parametrize("layout, magic_says, figures", [
    ("clean", MAGIC_POLY2, (0, 1)),        # KLayout clean, Magic one error
    ("polycut", MAGIC_CLEAN, (1, 0)),      # KLayout one error, Magic clean
], ids=["magic_alone", "klayout_alone"])
def test_drc_one_deck_failing_alone_fails(kit, gds, tmp_path, monkeypatch, layout, magic_says,
                                         figures):
    stand_in(tmp_path / "bin", "magic", magic_says)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    res = sdrc.run_drc(gds[layout], TOP, tmp_path / "drc")
    assert not res.clean, res.summary()
    assert (res.klayout_total, res.magic_total) == figures, res.summary()
    assert _result(tmp_path / "drc", sdrc.RESULT)["status"] == "fail"
    assert sdrc.main([str(gds[layout]), TOP, str(tmp_path / "cli")]) == 1


# Layouts that only one deck checks: a poly contact whose poly enclosure is one grid step short
# of licon.8 (Magic has the rule, the KLayout deck has none), and two nsdm shapes one grid step
# closer than the deck's nsdm.1 spacing (0.38; Magic reads no lone implant).  Each has a twin
# at the rule, clean in both decks.
NSDM_SP = 0.38


def one_deck_layout(path: Path, kind: str, past: bool) -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("onedeck")
    step = pr.nm(P.GRID) if past else 0
    if kind == "licon":
        enc = pr.nm(P.LICON_ENC_POLY) - step
        w, y0 = pr.nm(P.LICON_W), 215
        top.shapes(_layer(ly, "poly")).insert(db.Box(0, 0, 600, 600))
        top.shapes(_layer(ly, "licon")).insert(db.Box(enc, y0, enc + w, y0 + w))
        top.shapes(_layer(ly, "li1")).insert(db.Box(enc - 80, y0 - 80, enc + w + 80,
                                                    y0 + w + 80))
    else:
        sp = pr.nm(NSDM_SP) - step
        top.shapes(_layer(ly, "nsdm")).insert(db.Box(0, 0, 600, 600))
        top.shapes(_layer(ly, "nsdm")).insert(db.Box(600 + sp, 0, 1200 + sp, 600))
    ly.write(str(path))
    return path


@pytest.mark.parametrize("kind, deck, rule", [("licon", "magic", "licon.8"),
                                              ("nsdm", "klayout", "nsdm.1")])
def test_drc_a_rule_only_one_deck_has_fails_just_past_and_passes_at_it(kit, tmp_path, kind,
                                                                       deck, rule):
    past = sdrc.run_drc(one_deck_layout(tmp_path / "past.gds", kind, True), "onedeck",
                        tmp_path / "past")
    assert not past.clean, past.summary()
    assert getattr(past, deck) == {rule: 1}, past.summary()
    other = "klayout" if deck == "magic" else "magic"
    assert getattr(past, other) == {} and getattr(past, f"{other}_total") == 0, past.summary()
    at = sdrc.run_drc(one_deck_layout(tmp_path / "at.gds", kind, False), "onedeck",
                      tmp_path / "at")
    assert at.clean, at.summary()


@pytest.mark.parametrize("klayout, magic, total, clean", [
    ({}, {}, 0, True),
    ({"poly.2": 1}, {}, 0, False),
    ({}, {"poly.2": 1}, 1, False),
    ({}, {}, 1, False),                    # a total with no box: still an error
    ({"poly.2": 0}, {}, 0, True),
])
def test_drc_clean_needs_every_deck_clean(klayout, magic, total, clean):
    assert sdrc.is_clean(klayout, magic, total) is clean


GARBLED_MAGIC = {
    "total empty": f"AGQUAR_DRC_TOTAL\t\n{MAGIC_DONE}",
    "total missing": MAGIC_DONE,
    "total not a count": f"AGQUAR_DRC_TOTAL\tnan\n{MAGIC_DONE}",
    "total twice": f"AGQUAR_DRC_TOTAL\t0\nAGQUAR_DRC_TOTAL\t0\n{MAGIC_DONE}",
    "rule count garbled": f"AGQUAR_DRC_RULE\tx\tpoly.2\nAGQUAR_DRC_TOTAL\t1\n{MAGIC_DONE}",
    "rule line truncated": f"AGQUAR_DRC_RULE\t1\nAGQUAR_DRC_TOTAL\t1\n{MAGIC_DONE}",
    "rule tabs lost": f"AGQUAR_DRC_RULE 1 poly.2\nAGQUAR_DRC_TOTAL\t1\n{MAGIC_DONE}",
    "empty log": "",
    "total without boxes": f"AGQUAR_DRC_TOTAL\t2\n{MAGIC_DONE}",
    "boxes under a zero total": f"AGQUAR_DRC_RULE\t1\tpoly.2\nAGQUAR_DRC_TOTAL\t0\n{MAGIC_DONE}",
}


@pytest.mark.parametrize("name", sorted(GARBLED_MAGIC))
def test_garbled_magic_drc_log_is_a_run_error(name):
    with pytest.raises(ToolError, match=r"magic: .*magic_drc\.log"):
        sdrc.parse_magic_log(GARBLED_MAGIC[name], Path("run/magic_drc.log"))


def test_parse_magic_log_counts_boxes_per_rule():
    log = ("AGQUAR_DRC_RULE\t2\tPoly spacing < 0.21um (poly.2)\n"
           "AGQUAR_DRC_RULE\t1\tN-well spacing (nwell.2a)\nAGQUAR_DRC_TOTAL\t4\n")
    assert sdrc.parse_magic_log(log, "x") == ({"poly.2": 2, "nwell.2a": 1}, 4)


@pytest.mark.parametrize("name", ["total empty", "rule line truncated"])
def test_drc_with_a_garbled_magic_log_leaves_no_result(kit, gds, tmp_path, monkeypatch, name):
    stand_in(tmp_path / "bin", "magic", GARBLED_MAGIC[name])
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:{os.environ['PATH']}")
    rundir = tmp_path / "drc"
    rundir.mkdir()
    (rundir / sdrc.RESULT).write_text('{"status": "clean"}')        # stale pass: must go
    with pytest.raises(ToolError, match="magic"):
        sdrc.run_drc(gds["clean"], TOP, rundir)
    assert not (rundir / sdrc.RESULT).exists()
    assert sdrc.main([str(gds["clean"]), TOP, str(rundir)]) == 2


KLAYOUT_WRITES = {
    # the report cut off in its item list
    "truncated": '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n <categories>\n'
                 '  <category>\n   <name>poly.2</name>\n  </category>\n </categories>\n'
                 ' <items>\n  <item>\n   <category>',
    # a well-formed report of no rule at all: the deck checked nothing
    "no rules": '<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
                ' <categories/>\n <cells/>\n <items/>\n</report-database>\n',
    "empty": "",
    "none": None,                           # no report written
}


@pytest.mark.parametrize("name", sorted(KLAYOUT_WRITES))
def test_garbled_klayout_report_is_a_run_error(kit, gds, tmp_path, monkeypatch, name):
    """A stand-in klayout that writes the named report (or none) and exits 0."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    text = KLAYOUT_WRITES[name]
    body = "import sys\nargs = sys.argv[1:]\n"
    if text is not None:
        body += ("rep = next(a.split('=', 1)[1] for a in args if a.startswith('report='))\n"
                 f"open(rep, 'w').write({text!r})\n")
    exe = bindir / "klayout"
    exe.write_text(f"#!{sys.executable}\n{body}")
    exe.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    rundir = tmp_path / "drc"
    with pytest.raises(ToolError, match="klayout"):
        sdrc.run_drc(gds["clean"], TOP, rundir)
    assert not (rundir / sdrc.RESULT).exists()


# ------------------------------------------------------------------ LVS
def test_lvs_matching_pair_passes(kit, gds, sch, tmp_path):
    res = slvs.run_lvs(gds["clean"], TOP, sch / "good.spice", tmp_path / "lvs", ports=PORTS)
    assert res.passed, res.summary()
    assert res.devices == (2, 2) and res.nets == (4, 4)
    assert res.pins_matched and not res.property_errors and not res.black_boxes
    assert _result(tmp_path / "lvs", slvs.RESULT)["status"] == "pass"


def test_lvs_width_mismatch_is_property_error(kit, gds, sch, tmp_path):
    res = slvs.run_lvs(gds["clean"], TOP, sch / "w063.spice", tmp_path / "lvs", ports=PORTS)
    assert not res.passed, res.summary()
    # a property error on a circuit that otherwise matches: pins or topology may not stand in
    assert res.property_errors and res.pins_matched and res.circuits_match, res.summary()
    assert any("0.84" in m and "0.63" in m for m in res.mismatch), res.mismatch
    assert _result(tmp_path / "lvs", slvs.RESULT)["status"] == "fail"


@pytest.mark.parametrize("side", [+1, -1], ids=["wider", "narrower"])
@pytest.mark.parametrize("where, fails", [(1.01, True), (0.99, False)],
                         ids=["just_past", "just_inside"])
def test_lvs_w_at_netgen_tolerance(kit, gds, tmp_path, side, where, fails):
    """B's schematic W 1 % of the tolerance past / inside netgen's W tolerance for the
    kit's nfet_01v8_lvt, on each side of the drawn 0.84: past is a property error on a
    circuit that otherwise matches, inside passes."""
    tol = netgen_w_tolerance(kit / P.KIT_FILES["netgen_setup"])
    w = w_at(0.84, side * where * tol)
    spice = tmp_path / "sch.spice"
    spice.write_text(schematic(w_b=w))
    res = slvs.run_lvs(gds["clean"], TOP, spice, tmp_path / "lvs", ports=PORTS)
    assert res.circuits_match and res.pins_matched, res.summary()
    assert res.passed is not fails and res.property_errors is fails, (w, res.summary())
    if fails:
        assert any(f"cutoff={100 * tol:g}%" in m for m in res.mismatch), res.mismatch


@pytest.mark.parametrize("layout, netlist", [("pinlabel", "good"), ("clean", "portname")],
                         ids=["layout_label", "schematic_port"])
def test_lvs_pin_name_only_is_not_a_property_error(kit, gds, sch, tmp_path, layout, netlist):
    """Only bl1's pin name differs, in the layout or in the schematic (same devices, sizes,
    nets): a pin failure, and it must not read as a property error."""
    res = slvs.run_lvs(gds[layout], TOP, sch / f"{netlist}.spice", tmp_path / "lvs", ports=PORTS)
    assert not res.passed and not res.pins_matched, res.summary()
    assert not res.property_errors and res.devices == (2, 2) and res.nets == (4, 4)
    assert _result(tmp_path / "lvs", slvs.RESULT)["status"] == "fail"


def test_lvs_bitline_short_fails(kit, gds, sch, tmp_path):
    res = slvs.run_lvs(gds["short"], TOP, sch / "good.spice", tmp_path / "lvs", ports=PORTS)
    assert not res.passed and not res.pins_matched, res.summary()
    assert res.nets[0] == res.nets[1] - 1                # bl0 and bl1 merged
    assert slvs.main([str(gds["short"]), TOP, str(sch / "good.spice"),
                      str(tmp_path / "lvs_cli"), "--ports", ",".join(PORTS)]) == 1


def test_lvs_bitline_open_fails(kit, gds, sch, tmp_path):
    res = slvs.run_lvs(gds["open"], TOP, sch / "good.spice", tmp_path / "lvs", ports=PORTS)
    assert not res.passed and not res.pins_matched, res.summary()


# ------------------------------------------------------------------ extraction + ngspice
def test_pex_netlist_simulates_like_schematic(kit, gds, tmp_path):
    """Extracted C and RC netlists in ngspice with the kit models against the schematic:
    same drain current for C-only (so W/L units are right), a little less with R; drain
    capacitance grows by junction (AD/PD, so their units are right) plus wiring C, by
    fractions of a fF, not by orders of magnitude."""
    order = ["wl", "bl0", "bl1", "vss"]
    ext = sext.run_extract(gds["clean"], TOP, tmp_path / "ext", ports=order)
    assert ext.pex_kind == "RC", ext.notes
    assert ext.devices == {"sky130_fd_pr__nfet_01v8_lvt": 2}
    for f in (ext.pex_spice, ext.pex_c_spice, ext.lvs_spice):
        head = next(l for l in Path(f).read_text().splitlines()
                    if l.startswith(f".subckt {TOP} "))
        assert head.split()[2:] == order
    sch_text = schematic().replace(f".subckt {TOP} bl0 bl1 wl vss", f".subckt sch wl bl0 bl1 vss")
    sch_text = sch_text.replace(f".ends {TOP}", ".ends sch")
    def renamed(path, name):
        text = re.sub(rf"^\.subckt {TOP} ", f".subckt {name} ", Path(path).read_text(),
                      flags=re.M)
        return re.sub(r"^\.ends.*$", f".ends {name}", text, flags=re.M)

    c_text, rc_text = renamed(ext.pex_c_spice, "pexc"), renamed(ext.pex_spice, "pexrc")
    lib = kit / P.KIT_FILES["spice_lib"]
    # bounded by count, not by seconds: Newton iterations per solve (count_limits), a fixed
    # tstop and step, and a cap on the transient's time points (tran_cap) that fails the run
    lines = [f"* pex check", ngspice.count_limits(), f".lib {lib} tt", sch_text, c_text,
             rc_text]
    for k in ("sch", "pexc", "pexrc"):
        lines += [f"X{k} g_{k} d0_{k} d1_{k} 0 {k}", f"Vg_{k} g_{k} 0 {VDD}",
                  f"Vd0_{k} d0_{k} 0 PWL(0 {VDD / 2} 1n {VDD / 2} 2n {VDD})",
                  f"Vd1_{k} d1_{k} 0 PWL(0 {VDD / 2} 1n {VDD / 2} 2n {VDD})"]
    ctl = [".control", "set num_threads=1", ngspice.tran_cap(2e-9, 2e-12), "op"]
    for k in ("sch", "pexc", "pexrc"):
        for n in ("0", "1"):
            ctl += [f"let id{n}_{k} = i(Vd{n}_{k})", f"echo RES id{n}_{k} $&id{n}_{k}"]
        ctl += [f"alter Vg_{k} dc=0"]
    ctl += ["tran 2p 2n"]
    for k in ("sch", "pexc", "pexrc"):
        for n in ("0", "1"):
            ctl += [f"meas tran a{n}_{k} find i(Vd{n}_{k}) at=0.9n",
                    f"meas tran b{n}_{k} find i(Vd{n}_{k}) at=1.5n",
                    f"echo RES c{n}_{k} $&a{n}_{k} $&b{n}_{k}"]
    ctl += ["quit 0", ".endc", ".end"]
    deck = tmp_path / "pex_check.sp"
    deck.write_text("\n".join(lines + ctl) + "\n")
    out = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = out.stdout + out.stderr
    assert out.returncode == 0 and "error" not in log.lower(), log[-3000:]
    assert "interrupted" not in log, log[-3000:]                # the point cap did not bite
    res = {}
    for line in log.splitlines():
        if line.startswith("RES "):
            w = line.split()
            vals = [float(x) for x in w[2:]]
            res[w[1]] = -vals[0] if len(vals) == 1 else (vals[0] - vals[1]) / (VDD / 2 * 1e9)
    for n in ("0", "1"):
        i_sch, i_c, i_rc = (res[f"id{n}_{k}"] for k in ("sch", "pexc", "pexrc"))
        assert i_sch > 50e-6                                   # 75 uA for W 0.42 at tt
        assert abs(i_c / i_sch - 1) < 0.01, (n, i_sch, i_c)    # C only: DC unchanged
        assert 0.7 < i_rc / i_sch < 1.0, (n, i_sch, i_rc)      # contact/li R: a bit less
        c_sch, c_c = res[f"c{n}_sch"], res[f"c{n}_pexc"]
        assert 0.05e-15 < c_c - c_sch < 2e-15, (n, c_sch, c_c)


# ------------------------------------------------------------------ run errors
def test_nokit_raises_and_leaves_no_pass(gds, sch, tmp_path, monkeypatch):
    empty = tmp_path / "nokit"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    calls = [(sdrc.run_drc, (gds["clean"], TOP), sdrc.RESULT),
             (sext.run_extract, (gds["clean"], TOP), sext.RESULT),
             (slvs.run_lvs, (gds["clean"], TOP, sch / "good.spice"), slvs.RESULT)]
    for fn, args, result in calls:
        rundir = tmp_path / fn.__name__
        rundir.mkdir()
        (rundir / result).write_text('{"status": "pass"}')
        with pytest.raises(NoKitError, match="nokit"):
            fn(*args, rundir, **({"ports": PORTS} if fn is slvs.run_lvs else {}))
        assert not (rundir / result).exists()
    assert sdrc.main([str(gds["clean"]), TOP, str(tmp_path / "cli")]) == 2
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(NoKitError, match="nokit"):
        sdrc.run_drc(gds["clean"], TOP, tmp_path / "unset")


def test_missing_or_crashing_tool_is_named(kit, gds, tmp_path, monkeypatch):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    monkeypatch.setenv("PATH", str(bindir))
    with pytest.raises(ToolError, match="magic.*not found"):
        sext.run_extract(gds["clean"], TOP, tmp_path / "none")
    fake = bindir / "magic"
    fake.write_text("#!/bin/sh\necho starting\nkill -SEGV $$\n")
    fake.chmod(0o755)
    with pytest.raises(ToolError, match=r"magic: crashed.*magic_extract\.log"):
        sext.run_extract(gds["clean"], TOP, tmp_path / "crash")
    assert not (tmp_path / "crash" / sext.RESULT).exists()
    fake.write_text("#!/bin/sh\necho 'Sourcing design .magicrc'\nexit 0\n")   # no end marker
    with pytest.raises(ToolError, match="magic: stopped"):
        sext.run_extract(gds["clean"], TOP, tmp_path / "early")


def test_failed_extresist_is_an_extract_error(kit, gds, tmp_path, monkeypatch):
    """Magic's extresist raising (a Tcl error planted before it in the script) stops the
    extraction: the C-only netlist never stands in for the R+C one, and no pex netlist or
    result is left."""
    real = sext.magic_script

    def planted(*a, **k):
        s = real(*a, **k)
        return s.replace("    extresist all\n", "    error {planted: extresist fails}\n")
    monkeypatch.setattr(sext, "magic_script", planted)
    rundir = tmp_path / "ext"
    with pytest.raises(sext.ExtractError, match=r"extresist.*planted.*magic_extract\.log"):
        sext.run_extract(gds["clean"], TOP, rundir)
    assert not (rundir / sext.RESULT).exists()
    assert not (rundir / f"{TOP}_pex.spice").exists()
    assert not (rundir / f"{TOP}_pex_rc.spice").exists()
    assert sext.main([str(gds["clean"]), TOP, str(tmp_path / "cli")]) == 2
    assert "extresist all" in real(gds["clean"], TOP, True, True)     # the plant took
    # asked for C only (--no-r), the same script is no error: kind C
    ok = sext.run_extract(gds["clean"], TOP, tmp_path / "c_only", rc=False)
    assert ok.pex_kind == "C"


@pytest.mark.parametrize("garble", ["missing", "empty", "truncated"])
def test_a_missing_or_garbled_gds_is_a_run_error(kit, gds, tmp_path, garble):
    """DRC and extraction of a GDS that is not there, empty or cut short: a run error (exit 2)
    and no result file, never a clean verdict on nothing."""
    bad = tmp_path / "bad.gds"
    if garble != "missing":
        data = gds["clean"].read_bytes()
        bad.write_bytes(b"" if garble == "empty" else data[: len(data) // 2])
    for fn, result, cli in ((sdrc.run_drc, sdrc.RESULT, sdrc.main),
                            (sext.run_extract, sext.RESULT, sext.main)):
        rundir = tmp_path / f"{fn.__name__}"
        with pytest.raises(SignoffError):
            fn(bad, TOP, rundir)
        assert not (rundir / result).exists()
        assert cli([str(bad), TOP, str(tmp_path / f"{fn.__name__}_cli")]) == 2


def test_unknown_top_cell_is_a_run_error(kit, gds, tmp_path):
    with pytest.raises(ToolError, match="nosuch"):
        sext.run_extract(gds["clean"], "nosuch", tmp_path / "ext")
