"""The planted faults (tests/faults/) and LVS's own checks.

No fault is a parameter of the product; each damage edits a copy of a built view and changes
only what its first lines say; the runner applies the fixed list with every twin and counts a
fault caught only when its twin passes.  LVS: the port order against the interface, every
output removed before netgen runs, a missing or garbled json a run error, an own cell treated
as a black box (undefined, or defined empty) a failure.  The faults' own verdicts on the
current design are tests/test_flow.py's (the flow's faults stage)."""
import ast
import inspect
import json
import os
import re
import shutil
import stat
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from agquar import flow as flow_mod
from agquar.array import slice as slice_mod
from agquar.process import sky130 as P
from agquar.signoff import lvs as slvs
from agquar.signoff.kit import SignoffError, ToolError

ROOT = Path(__file__).resolve().parents[1]
PLANTED = flow_mod.load_planted()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """A flow whose run folder holds a fresh build (the views the damages copy)."""
    f = flow_mod.Flow(tmp_path_factory.mktemp("faults") / "run")
    f.build()
    return f


def damaged(f, name, twin):
    out, what = PLANTED.apply(f, name, twin)
    return out, what


def gds_of(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.top_cells()[0]


def gate_sizes(path):
    """Each gate's (x, W, L) in nm, left to right."""
    ly, cell = gds_of(path)
    return [(b.left, b.height(), b.width()) for b in PLANTED._gds.gates(ly, cell)]


def count(path, layer):
    ly, cell = gds_of(path)
    return sum(1 for _ in cell.shapes(ly.layer(*P.DRAWING[layer])).each())


# ---------------------------------------------------------------- no fault in the product
def test_no_fault_parameter_in_the_product():
    """No function of agquar/ takes a fault, override or scale argument for planting, no CLI
    offers --fault, no module or constant is named for faults ("default" is no fault)."""
    def faulty(s):
        return re.search(r"(?<!de)fault", str(s), re.I) is not None
    hits = []
    for path in sorted((ROOT / "agquar").rglob("*.py")):
        if faulty(path.name):
            hits.append(str(path))
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
                a = node.args
                for arg in a.posonlyargs + a.args + a.kwonlyargs + [a.vararg, a.kwarg]:
                    if arg and (faulty(arg.arg) or arg.arg in ("w_override", "w_scale")):
                        hits.append(f"{path}:{node.lineno} argument {arg.arg}")
            elif isinstance(node, ast.Call) and getattr(node.func, "attr", "") == "add_argument":
                for c in node.args:
                    if isinstance(c, ast.Constant) and faulty(c.value):
                        hits.append(f"{path}:{node.lineno} option {c.value}")
            elif isinstance(node, ast.Assign):
                for t in node.targets:
                    if isinstance(t, ast.Name) and faulty(t.id):
                        hits.append(f"{path}:{node.lineno} name {t.id}")
    assert not hits, hits


def test_each_fault_says_it_is_a_deliberate_test_bug_and_has_a_spec_row(built):
    spec = built.spec["rows"]
    for name in PLANTED.FAULTS:
        mod = PLANTED.module(name)
        first = inspect.getsource(mod).splitlines()[0]
        assert first.startswith('"""Deliberate test bug: '), (name, first)
        assert mod.CHECK in PLANTED.CHECKS, name
        row = spec[f"fault_{name}"]
        assert (row["kind"], row["limit"], row["sense"]) == ("binding", 1, "min"), name
    assert len(set(PLANTED.FAULTS)) == len(PLANTED.FAULTS) == 8
    # every damage kept here says so first, those of the list and any other
    for path in sorted((ROOT / "tests" / "faults").glob("[!_]*.py")):
        assert path.read_text().startswith('"""Deliberate test bug: '), path
    with pytest.raises(PLANTED.DamageError):
        PLANTED.module("not_a_fault")


# ---------------------------------------------------------------- each damage, on a copy
def test_damages_act_on_copies_and_leave_the_run_as_built(built):
    before = {v: built.path(v).read_bytes() for v in PLANTED.VIEWS}
    for name in PLANTED.FAULTS:
        for twin in (False, True):
            out, _ = damaged(built, name, twin)
            assert out == built.path("faults", name + ("_twin" if twin else ""))
    assert {v: built.path(v).read_bytes() for v in PLANTED.VIEWS} == before


@pytest.mark.parametrize("name, device, dw, dl", [
    ("level2_as_level1", None, None, 0), ("w_past_tolerance", "ref_r12_cell", (10, 5), 0),
    ("l_past_tolerance", "ref_r01_cell", 0, (-15, -10))])
def test_size_damages_change_one_gate_by_their_steps(built, name, device, dw, dl):
    """Past and twin change one gate only, by the steps their files state: the level-2 cell to
    the level-1 W (twin: one step), ref_r12's W +2 / +1 steps, ref_r01's L -3 / -2 steps."""
    clean = gate_sizes(built.path("spine.gds"))
    for k, twin in enumerate((False, True)):
        got = gate_sizes(damaged(built, name, twin)[0] / "spine.gds")
        changed = [(a, b) for a, b in zip(clean, got) if a != b]
        assert len(got) == len(clean) and len(changed) == 1, changed
        (x, w, l), (x2, w2, l2) = changed[0]
        if name == "level2_as_level1":
            w1 = round(built.sizes["cell"]["w"][1] * 1000)
            assert w == round(built.sizes["cell"]["w"][2] * 1000)
            assert w2 == (w - 5 if twin else w1) and l2 == l
        else:
            assert (w2 - w, l2 - l) == ((dw[k], 0) if dw else (0, dl[k]))


def test_steps_around_netgen_tolerance():
    """Just inside and just past 1 % by whole grid steps, growing and shrinking; a size with
    no step inside is refused (L 0.15: one step is 3.3 %)."""
    tol = PLANTED._tolerance
    assert tol.steps_around(680, 0.01, +1) == (1, 2)
    assert tol.steps_around(1100, 0.01, -1) == (-2, -3)
    assert tol.delta(1100, -2) <= 0.01 < tol.delta(1100, -3)
    assert tol.delta(680, 1) <= 0.01 < tol.delta(680, 2)
    with pytest.raises(PLANTED.DamageError):
        tol.steps_around(150, 0.01, +1)


def test_tolerance_comes_from_the_kits_netgen_setup(tmp_path, monkeypatch):
    tol = PLANTED._tolerance
    assert tol.tolerance("w", "nfet_01v8_lvt") == tol.tolerance("l", "nfet_01v8_lvt") == 0.01
    setup = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"
    bad = tmp_path / "setup.tcl"                  # the MOS block's tolerance lines removed
    bad.write_text("\n".join(l for l in setup.read_text().splitlines()
                             if not ("tolerance {w 0.01} {l 0.01}" in l)))
    monkeypatch.setattr(tol, "kit_paths", lambda need: {"netgen_setup": bad})
    with pytest.raises(PLANTED.DamageError, match="tolerances"):
        tol.tolerance("w", "nfet_01v8_lvt")


def test_poly_bar_one_step_short_and_at_the_rule(built):
    for twin, gap in ((False, 205), (True, 210)):
        out, what = damaged(built, "poly_spacing", twin)
        assert f"{gap} nm" in what
        assert count(out / "spine.gds", "poly") == count(built.path("spine.gds"), "poly") + 1


def test_via_damages_add_or_remove_one_cut(built):
    clean = count(built.path("spine.gds"), "via1")
    for twin in (False, True):
        out, what = damaged(built, "bitlines_shorted", twin)
        assert count(out / "spine.gds", "via1") == clean + 1
        assert ("off" if twin else "on") + " the upper bitline track" in what
        out, what = damaged(built, "net_open", twin)
        assert count(out / "spine.gds", "via1") == clean - 1
        assert ("vss" if twin else "csel1") in what


def test_ports_swapped_on_the_subckt_line_and_the_twin_kept_in_order(built):
    out, _ = damaged(built, "ports_swapped", False)
    got = slvs.subckt_ports((out / "spine.spice").read_text(), slice_mod.TOP)
    want = list(slice_mod.PORTS)
    a, b = want.index("q1"), want.index("q0")
    want[a], want[b] = want[b], want[a]
    assert got == want
    out, _ = damaged(built, "ports_swapped", True)
    text = (out / "spine.spice").read_text()
    assert "\n+ " in text and slvs.subckt_ports(text, slice_mod.TOP) == slice_mod.PORTS
    # the device lines are the clean ones: only the interface moved
    assert text.splitlines()[3:] == built.path("spine.spice").read_text().splitlines()[2:]


def test_a_damage_whose_target_is_missing_is_a_run_error(built, tmp_path, monkeypatch):
    """A layout not drawn as the slice's devices (one gate gone), or a track without its
    label: the damage stops with DamageError, which the faults stage turns into exit 2."""
    out, _ = damaged(built, "w_past_tolerance", False)
    ly, cell = gds_of(built.path("spine.gds"))
    diff = ly.layer(*P.DRAWING["diff"])
    first = next(iter(cell.shapes(diff).each()))
    cell.shapes(diff).erase(first)
    ly.write(str(out / "spine.gds"))
    with pytest.raises(PLANTED.DamageError):
        PLANTED.module("w_past_tolerance").damage(out, False, built)
    ly, cell = gds_of(built.path("spine.gds"))
    labels = cell.shapes(ly.layer(*P.LABEL["met1"]))
    for t in list(labels.each()):
        if t.text.string == "csel1":
            labels.erase(t)
    ly.write(str(out / "spine.gds"))
    with pytest.raises(PLANTED.DamageError, match="csel1"):
        PLANTED.module("net_open").damage(out, False, built)
    # the stage: a DamageError is a run error naming its cause
    monkeypatch.setattr(PLANTED, "run", lambda f: (_ for _ in ()).throw(
        PLANTED.DamageError("no track")))
    with pytest.raises(flow_mod.FlowError, match="no track"):
        built.stage_faults()


def test_runner_counts_a_fault_only_when_caught_and_its_twin_passes(built, monkeypatch):
    """The fixed list, each fault and its twin judged; a fault not caught, caught for another
    reason than its own, or whose twin fails (for any reason) gives 0 - each such fails its
    row alone among the good ones."""
    seen = []

    def fake(kind):
        def chk(flow, name, out):
            twin = out.name.endswith("_twin")
            seen.append((name, twin))
            if name == "net_open" and not twin:
                return False, "missed", True           # not caught
            if name == "bitlines_shorted" and not twin:
                return True, "other reason", False     # failed, not for its own reason
            if name == "ports_swapped" and twin:
                return True, "twin failed", False      # twin fails, whatever the reason
            return not twin, "ok", True
        return chk
    monkeypatch.setattr(PLANTED, "CHECKS", {k: fake(k) for k in PLANTED.CHECKS})
    monkeypatch.setattr(built, "drc", lambda rd=None: SimpleNamespace(clean=True))
    rows = {r["row"]: r for r in PLANTED.run(built)}
    assert sorted(seen) == sorted((n, t) for n in PLANTED.FAULTS for t in (False, True))
    bad = {"fault_net_open", "fault_bitlines_shorted", "fault_ports_swapped"}
    assert {r: v["value"] for r, v in rows.items()} == \
        {f"fault_{n}": int(f"fault_{n}" not in bad) for n in PLANTED.FAULTS}
    summary = json.loads(built.path("faults", "summary.json").read_text())
    assert summary["ports_swapped"]["caught"] and not summary["ports_swapped"]["twin_passed"]


def test_lvs_alone_fault_counts_only_with_drc_clean(built, monkeypatch):
    monkeypatch.setattr(PLANTED, "CHECKS", dict(PLANTED.CHECKS,
                                                lvs=lambda f, n, o: (True, "x", True)))
    for clean in (True, False):
        monkeypatch.setattr(built, "drc", lambda rd=None: SimpleNamespace(clean=clean))
        failed, how, _ = PLANTED.judge(built, "w_past_tolerance", False)
        assert failed is clean and how.endswith("DRC clean" if clean else "DRC NOT clean")


# ---------------------------------------------------------------- LVS: port order
PORTS = ["a", "b", "vss"]


def test_port_order_against_the_interface():
    assert slvs.port_order(["a", "b", "vss"], ["vss", "b", "a"], PORTS) == []
    swapped = slvs.port_order(["b", "a", "vss"], ["vss", "b", "a"], PORTS)
    assert len(swapped) == 1 and "0: b (interface a)" in swapped[0]
    assert slvs.port_order(["a", "b", "vss"], ["a", "b"], PORTS)[0].startswith("ports: layout")
    assert slvs.port_order(["a", "b"], ["a", "b", "vss"], PORTS)        # one short


def test_subckt_ports_reads_continuations_and_refuses_a_missing_line():
    text = "* x\n.subckt top a\n+ b vss w=1\nM1 a b vss vss n\n.ends\n"
    assert slvs.subckt_ports(text, "top") == PORTS
    with pytest.raises(SignoffError):
        slvs.subckt_ports(text, "other")
    with pytest.raises(SignoffError):
        slvs.subckt_ports(text + text, "top")


# ---------------------------------------------------------------- LVS: no verdict without netgen
GOOD_JSON = [{"name": ["top", "top"], "devices": [[["n", 2]], [["n", 2]]], "nets": [3, 3]}]


@pytest.mark.parametrize("data", [None, {}, [], [{"name": ["top", "top"]}],
                                  [{"name": ["top", "top"], "devices": "x", "nets": [3, 3]}],
                                  [{"name": ["top", "other"], "devices": [[["n", 2]], [["n", 2]]],
                                    "nets": [3, 3]}]],
                         ids=["missing", "not_a_list", "empty", "no_counts", "garbled",
                              "other_cell"])
def test_bad_lvs_json_is_a_run_error_not_zero_counts(data):
    with pytest.raises(ToolError):
        slvs.parse_netgen("Final result: Circuits match uniquely.", "", "top", data)
    assert slvs.parse_netgen("Final result: Circuits match uniquely.", "", "top",
                             GOOD_JSON)["devices"] == (2, 2)


def fake_tool(tmp_path, monkeypatch, script):
    """`netgen` on PATH as a shell script, and an extraction that returns a fixed netlist."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "netgen"
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bindir}:{os.environ['PATH']}")
    lay = tmp_path / "lay.spice"
    lay.write_text(".subckt top a b vss\nX1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n"
                   ".ends top\n")
    monkeypatch.setattr(slvs, "run_extract", lambda *a, **k: SimpleNamespace(
        lvs_spice=str(lay), ports=list(PORTS), runtime_s=0.0))
    sch = tmp_path / "sch.spice"
    sch.write_text(lay.read_text())
    return sch


@pytest.mark.parametrize("script, match", [
    ("exit 0\n", "no comparison result"),
    ('echo "Final result: Circuits match uniquely." > lvs_report.out\n', "lvs_report.json"),
    ('echo "Final result: Circuits match uniquely." > lvs_report.out\n'
     'echo "[{" > lvs_report.json\n', "lvs_report.json")],
    ids=["writes_nothing", "no_json", "truncated_json"])
def test_an_earlier_verdict_cannot_stand_for_a_netgen_that_wrote_nothing(tmp_path, monkeypatch,
                                                                         script, match):
    """The previous run's passing report and json are in the folder; netgen writes nothing,
    or no json, or a truncated one: a run error, and none of the old files is left."""
    sch = fake_tool(tmp_path, monkeypatch, script)
    rundir = tmp_path / "lvs"
    rundir.mkdir()
    (rundir / "lvs_report.out").write_text("Final result: Circuits match uniquely.\n")
    (rundir / "lvs_report.json").write_text(json.dumps(GOOD_JSON))
    (rundir / slvs.RESULT).write_text('{"status": "pass"}')
    with pytest.raises(ToolError, match=match):
        slvs.run_lvs(tmp_path / "x.gds", "top", sch, rundir, ports=PORTS)
    assert not (rundir / slvs.RESULT).exists()
    if script == "exit 0\n":
        assert not (rundir / "lvs_report.out").exists()
        assert not (rundir / "lvs_report.json").exists()


# ---------------------------------------------------------------- LVS: black boxes (real netgen)
def netgen_lvs(tmp_path, monkeypatch, layout_text, schematic_text):
    if shutil.which("netgen") is None or not os.environ.get("PDK_ROOT"):
        pytest.fail("netgen and the kit ($PDK_ROOT) are needed")
    lay = tmp_path / "lay.spice"
    lay.write_text(layout_text)
    sch = tmp_path / "sch.spice"
    sch.write_text(schematic_text)
    monkeypatch.setattr(slvs, "run_extract", lambda *a, **k: SimpleNamespace(
        lvs_spice=str(lay), ports=list(PORTS), runtime_s=0.0))
    return slvs.run_lvs(tmp_path / "x.gds", "top", sch, tmp_path / "lvs", ports=PORTS)


TOP_WITH = (".subckt top a b vss\nX1 a b blk\n"
            "X2 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n.ends top\n")
DEVICE = "X1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15\n"


@pytest.mark.parametrize("blk, lay_blk", [
    ("", ""),                                                   # undefined: netgen's placeholder
    (".subckt blk a b\n.ends blk\n", ".subckt blk a b\n.ends blk\n"),   # defined empty in both
    (".subckt blk a b vss\n" + DEVICE + ".ends blk\n", ".subckt blk a b vss\n.ends blk\n")],
    ids=["undefined", "empty_in_both", "empty_in_layout"])
def test_an_own_cell_as_a_black_box_fails_lvs(tmp_path, monkeypatch, blk, lay_blk):
    """An own cell netgen compares by its pins alone - undefined (a placeholder), or defined
    with nothing inside - fails LVS however well the rest matches."""
    top = TOP_WITH if "vss" not in blk else TOP_WITH.replace("X1 a b blk", "X1 a b vss blk")
    res = netgen_lvs(tmp_path, monkeypatch, lay_blk + top, blk + top)
    assert not res.passed and res.black_boxes == ["blk"], res.summary()


def test_the_same_cell_with_its_device_in_both_passes(tmp_path, monkeypatch):
    """Just inside: the cell holds its device in both netlists; LVS passes."""
    blk = ".subckt blk a b vss\n" + DEVICE + ".ends blk\n"
    top = TOP_WITH.replace("X1 a b blk", "X1 a b vss blk")
    res = netgen_lvs(tmp_path, monkeypatch, blk + top, blk + top)
    assert res.passed and not res.black_boxes and res.devices[0] == res.devices[1] > 0, \
        res.summary()


def test_two_ports_swapped_fail_lvs_with_netgen_matching(tmp_path, monkeypatch):
    """netgen matches the pins by name (circuits match uniquely), the order check fails it."""
    top = ".subckt top a b vss\n" + DEVICE.replace("X1", "X2") + ".ends top\n"
    res = netgen_lvs(tmp_path, monkeypatch, top, top.replace("top a b vss", "top b a vss"))
    assert res.circuits_match and res.pins_matched and not res.property_errors
    assert not res.passed and not res.port_order_ok, res.summary()
    assert res.mismatch[0].startswith("port order")
    res = netgen_lvs(tmp_path, monkeypatch, top, top.replace("top a b vss", "top a\n+ b vss"))
    assert res.passed and res.port_order_ok, res.summary()


def test_lvs_cli_needs_the_interface(tmp_path, capsys):
    with pytest.raises(SystemExit):
        slvs.main([str(tmp_path / "x.gds"), "top", str(tmp_path / "s.spice"), str(tmp_path)])
    assert "--ports" in capsys.readouterr().err
