"""Layout foundation: our primitives and the row + channel engine, signed off with the kit.

One test row holds every model we draw (nfet_01v8_lvt W 0.42/2.78 at L 0.15 and W 0.42 at
L 0.8, pfet_01v8_lvt W 1 L 0.35 and W 0.42 L 0.5, nfet_03v3_nvt W 2 L 0.5 with gate and drain
on vdd) sharing nets bl, ref, wl0, vdd and vss. It must be clean on the kit's KLayout deck
(all switches) AND Magic drc(full), and match its schematic uniquely in netgen with no property
errors. Two negative cases prove the checks can fail: a diff gap cut below difftap.3 and a
schematic W off by 0.05 um.
"""
from __future__ import annotations

import os
import re
from dataclasses import replace
from pathlib import Path

import pytest

from agquar.array import channel
from agquar.cells import primitives as pr
from agquar.cells.device import Device
from agquar.process import sky130 as P

TOP = "trow"
DEVICES = [
    Device("c0", "nfet_01v8_lvt", 0.42, 0.15, "bl", "wl0", "vss", "vss"),
    Device("c2", "nfet_01v8_lvt", 2.78, 0.15, "bl", "wl1", "vss", "vss"),
    Device("rl", "nfet_01v8_lvt", 0.42, 0.8, "ref", "wl0", "vss", "vss"),
    Device("pre", "pfet_01v8_lvt", 1.0, 0.35, "bl", "pchb", "vdd", "vdd"),
    Device("pk", "pfet_01v8_lvt", 0.42, 0.5, "ref", "bl", "vdd", "vdd"),
    Device("ld", "nfet_03v3_nvt", 2.0, 0.5, "vdd", "vdd", "bl", "vss"),
]
ORDER = [d.name for d in DEVICES]
PORTS = ["bl", "ref", "wl0", "wl1", "pchb", "vdd", "vss"]


# ------------------------------------------------------------------ kit and runners
@pytest.fixture(scope="module")
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("nokit: PDK_ROOT is not set; the SKY130 kit is needed for DRC and LVS")
    try:
        return {k: P.kit_file(k) for k in ("klayout_drc", "magicrc", "netgen_setup")}
    except FileNotFoundError as exc:            # message starts with "nokit"
        pytest.fail(str(exc))


def _drc(gds: Path, top: str, rundir: Path):
    """The project's DRC runner: the kit's KLayout deck (all switches) and Magic drc(full)."""
    from agquar.signoff.drc import run_drc
    return run_drc(gds, top, rundir, threads=1)


def _lvs(gds: Path, top: str, schematic: str, rundir: Path):
    """The project's LVS runner: Magic flat extraction, netgen, report parsed strictly
    (unique match, no property errors, pins matched)."""
    from agquar.signoff.lvs import run_lvs
    rundir.mkdir(parents=True, exist_ok=True)
    sch = rundir.parent / f"{rundir.name}_schematic.spice"
    sch.write_text(schematic)
    return run_lvs(gds, top, sch, rundir, ports=PORTS)


@pytest.fixture(scope="module")
def row_gds(tmp_path_factory):
    d = tmp_path_factory.mktemp("layout_row")
    return channel.write_gds(channel.draw(DEVICES, ORDER, PORTS, TOP), d / f"{TOP}.gds"), d


# ------------------------------------------------------------------ no tools needed
def test_grid_and_units():
    assert pr.nm(0.42) == 420 and pr.nm(2.78) == 2780
    with pytest.raises(ValueError):
        pr.nm(0.4225)                          # off the 5 nm grid
    assert pr.up(417.5) == 420 and pr.down(417.5) == 415


@pytest.mark.parametrize("model,w,l", [("nfet_01v8_lvt", 0.42, 0.15),
                                       ("nfet_01v8_lvt", 6.0, 0.155),
                                       ("pfet_01v8_lvt", 1.0, 0.35),
                                       ("nfet_03v3_nvt", 2.0, 0.5)])
def test_mos_geometry(model, w, l):
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = P.DBU
    cv = pr.Canvas(ly, ly.create_cell("t"))
    m = pr.mos(cv, model, w, l, 0, 0, pr.gate_contact_height(w))
    gx0, gy0, gx1, gy1 = m.gate
    assert (gx1 - gx0, gy1 - gy0) == (pr.nm(l), pr.nm(w))      # what Magic extracts as L, W
    xs = sorted(t.x for t in m.terms.values())
    assert all(b - a >= pr.STUB_PITCH for a, b in zip(xs, xs[1:]))
    for shape_layer in ly.layer_indexes():
        for s in cv.cell.shapes(shape_layer).each():
            b = s.box
            assert all(v % pr.G == 0 for v in (b.left, b.bottom, b.right, b.top))


def test_markers_per_model():
    assert set(P.MODELS["nfet_03v3_nvt"]["markers"]) == {"nsdm", "lvtn", "hvi", "lvnative"}
    assert "nwell" in P.MODELS["pfet_01v8_lvt"]["markers"]


def test_draw_rejects_bad_input():
    good = Device("a", "nfet_01v8_lvt", 0.42, 0.15, "x", "y", "vss", "vss")
    with pytest.raises(ValueError, match="body"):
        channel.draw([Device("a", "nfet_01v8_lvt", 0.42, 0.15, "x", "y", "vss", "vdd")],
                     ["a"], ["x"], "t")
    with pytest.raises(ValueError, match="order"):
        channel.draw([good], ["b"], ["x"], "t")
    with pytest.raises(ValueError, match="ports"):
        channel.draw([good], ["a"], ["nope"], "t")
    with pytest.raises(ValueError, match="L"):
        channel.draw([Device("p", "pfet_01v8_lvt", 1, 0.15, "x", "y", "vdd", "vdd")],
                     ["p"], ["x"], "t")


def test_row_marker_layers(row_gds):
    """Magic reads the device type from these layers; check they sit where the models need."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(row_gds[0]))
    top = ly.top_cell()

    def reg(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*P.DRAWING[name]))).merged()

    gates = reg("diff") & reg("poly")
    native = gates & reg("hvi")
    assert native.count() == 1 and (native - reg("lvnative") - reg("lvtn")).is_empty()
    assert (gates - reg("lvtn")).is_empty()                    # every model here is lvt/nvt
    assert (gates & reg("nwell")).count() == 2                 # the two pfets
    assert not reg("hvntm").is_empty() and (reg("hvntm") & reg("tap")).is_empty()


def test_schematic_text():
    text = channel.schematic(DEVICES, PORTS, TOP)
    assert text.startswith(f".subckt {TOP} bl ref wl0 wl1 pchb vdd vss\n")
    assert "Xld vdd vdd bl vss sky130_fd_pr__nfet_03v3_nvt W=2 L=0.5 nf=1 m=1" in text


# ------------------------------------------------------------------ sign-off with the kit
def test_row_drc_clean_both_decks(kit, row_gds):
    gds, d = row_gds
    res = _drc(gds, TOP, d / "drc")
    assert res.klayout_total == 0 and res.magic_total == 0 and not res.magic, res.summary()


def test_row_lvs_matches(kit, row_gds):
    gds, d = row_gds
    res = _lvs(gds, TOP, channel.schematic(DEVICES, PORTS, TOP), d / "lvs")
    assert res.passed, res.summary()
    report = Path(res.report).read_text()
    assert "Final result: Circuits match uniquely." in report
    assert "Property errors were found." not in report
    netlist = Path(res.layout_spice).read_text()
    # every model extracted with the drawn sizes, and every port is a pin
    found = sorted(re.findall(r"sky130_fd_pr__(\w+) .*w=([\d.]+) l=([\d.]+)", netlist))
    want = sorted((dv.model, f"{dv.w:g}", f"{dv.l:g}") for dv in DEVICES)
    assert found == want, netlist
    head = next(l for l in netlist.splitlines() if l.startswith(".subckt"))
    assert set(head.split()[2:]) == set(PORTS)


def test_lvs_catches_wrong_width(kit, row_gds):
    gds, d = row_gds
    bad = [replace(dv, w=2.83) if dv.name == "c2" else dv for dv in DEVICES]
    res = _lvs(gds, TOP, channel.schematic(bad, PORTS, TOP), d / "lvs_bad")
    assert not res.passed and res.property_errors, res.summary()


def test_drc_catches_cut_spacing(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(channel, "ELEM_GAP", 200)          # difftap.3 is 0.27
    devs = DEVICES[:2]
    gds = channel.write_gds(channel.draw(devs, [d.name for d in devs], ["bl", "vss"], "tcut"),
                            tmp_path / "tcut.gds")
    res = _drc(gds, "tcut", tmp_path / "drc")
    assert res.klayout.get("difftap.3", 0) > 0 and res.magic_total > 0, res.summary()
