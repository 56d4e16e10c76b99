"""The planted faults (tests/faults/) and LVS's own checks.

No fault is a parameter of the product; each damage edits a copy of a built view and changes
only what its first lines say; the runner applies the fixed list with every twin and counts a
fault caught only when its twin passes.  LVS: the port order against the interface, every
output removed before netgen runs, a missing or garbled json a run error, an own cell treated
as a black box (undefined, or defined empty) a failure.  The faults' own verdicts on the
current design are tests/test_flow.py's (the flow's faults stage).

The array's blocks' faults (tests/faults/blocks/) are judged here on their own blocks, built as
the blocks stage builds them: each caught by its named check with its twin passed (the tools
run), the list fixed, a garbled view a run error, a missing figure never a pass."""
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

from agquar import blocks as blocks_mod
from agquar import flow as flow_mod
from agquar.array import cell_array
from agquar.array import slice as slice_mod
from agquar.array.image import read_image
from agquar.process import sky130 as P
from agquar.signoff import lvs as slvs
from agquar.signoff.kit import SignoffError, ToolError
from agquar.spec import check as spec_check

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
    # the blocks' faults all caught, their twins passed (their own runner test is below)
    monkeypatch.setattr(PLANTED, "judge_block", lambda f, b, n, twin: (not twin, "ok", "x"))
    rows = {r["row"]: r for r in PLANTED.run(built) if "on" not in r}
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


# ================================================================ the blocks' faults
# tests/faults/blocks/: the same kinds of damage on copies of the array's blocks' built views
# (RUN/blocks/<block>/), each caught by its named check with its twin passed.
ARRAY, DECODER = "array_default", "row_decoder"
BLOCK_LIST = (
    ("array_default", "wrong_level_cell"), ("array_default", "bitlines_shorted"),
    ("array_default", "net_open"), ("array_default", "poly_spacing"),
    ("array_default", "w_past_tolerance"), ("array_default", "l_past_tolerance"),
    ("array_default", "ports_swapped"),
    ("row_decoder", "w_past_tolerance"), ("row_decoder", "l_past_tolerance"),
    ("row_decoder", "ports_swapped"), ("row_decoder", "wordline_pins_swapped"))


def of_block(block):
    return [n for b, n in PLANTED.BLOCK_FAULTS if b == block]


@pytest.fixture(scope="module")
def arr(tmp_path_factory):
    """A flow whose run folder holds the default image's cell array, built as the blocks stage
    builds it (RUN/blocks/array_default/)."""
    f = flow_mod.Flow(tmp_path_factory.mktemp("block_faults") / "run")
    blocks_mod.build(f, ARRAY)
    return f


def judged(f, block):
    """Every fault of the block with its twin, judged by its named check (the tools run)."""
    jobs = [(n, t) for n in of_block(block) for t in (False, True)]
    return dict(zip(jobs, f.parallel(lambda j: PLANTED.judge_block(f, block, *j), jobs)))


@pytest.fixture(scope="module")
def array_judged(arr):
    return judged(arr, ARRAY)


@pytest.fixture(scope="module")
def decoder_judged(arr):
    blocks_mod.build(arr, DECODER)        # the decoder's generator: an error here fails its tests
    return judged(arr, DECODER)


def test_the_block_fault_list_is_fixed():
    """The list is the literal one, every entry a block of the spec and a fault that applies
    to it; nothing chosen by hash or count."""
    assert PLANTED.BLOCK_FAULTS == BLOCK_LIST
    assert len(set(PLANTED.BLOCK_FAULTS)) == len(PLANTED.BLOCK_FAULTS) == 11
    spec = check_spec()
    for block, name in PLANTED.BLOCK_FAULTS:
        assert block in spec["blocks"], block
        assert blocks_mod.on_of(block) in PLANTED.block_module(name).ON, (block, name)
    src = inspect.getsource(PLANTED.run)
    assert "hash" not in src and "random" not in src


def check_spec():
    return spec_check.load_spec()


def test_each_block_fault_says_it_is_a_deliberate_test_bug_and_has_a_spec_row():
    spec = check_spec()["rows"]
    for path in sorted((ROOT / "tests" / "faults" / "blocks").glob("[!_]*.py")):
        assert path.read_text().startswith('"""Deliberate test bug: '), path
    for name in sorted({n for _, n in PLANTED.BLOCK_FAULTS}):
        mod = PLANTED.block_module(name)
        assert mod.CHECK in PLANTED.BLOCK_CHECKS, name
        row = spec[mod.ROW]
        assert (row["kind"], row["limit"], row["spec"], row["sense"], row["corners"]) == \
            ("binding", 1, 1, "min", [["layout", "layout"]]), name
        assert set(mod.ON) <= set(spec_check.accepted_objects(check_spec(), row)), name
    for rid, on in (("fault_wrong_level_cell", "cell_array"),
                    ("fault_wordline_pins_swapped", "row_decoder")):
        assert spec[rid]["measured_on"] == [on]
    with pytest.raises(PLANTED.DamageError):
        PLANTED.block_module("not_a_fault")


# ---------------------------------------------------------------- each damage, on a copy
def block_views(f, block):
    d = f.path("blocks", block)
    return {p.name: p.read_bytes() for p in sorted(d.glob("*.*")) if p.is_file()}


def test_block_damages_act_on_copies_and_leave_the_block_as_built(arr):
    before = block_views(arr, ARRAY)
    for name in of_block(ARRAY):
        for twin in (False, True):
            view, what = PLANTED.apply_block(arr, ARRAY, name, twin)
            assert view.folder == arr.path("faults", ARRAY, name + ("_twin" if twin else ""))
            assert what
    assert block_views(arr, ARRAY) == before


def drawn(ly):
    """Every drawn layer's merged region and every label, by (layer, datatype)."""
    top = ly.top_cells()[0]
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        polys = sorted(str(p) for p in db.Region(top.begin_shapes_rec(li)).merged().each())
        texts = sorted((t.text.string, t.text.trans.disp.x, t.text.trans.disp.y)
                       for t in top.shapes(li).each() if t.is_text())
        if polys or texts:
            out[key] = (polys, texts)
    return out


def same_drawing(a, b):
    return drawn(a) == drawn(b)


def test_wrong_level_cell_is_the_array_drawn_with_that_cell_at_level_1(arr):
    """The damaged view is what the array engine draws for the image with the target cell at
    level 1 (so DRC sees a drawing the engine makes); the twin is the view as built."""
    mod = PLANTED.block_module("wrong_level_cell")
    image = read_image(blocks_mod.ARRAY_IMAGES[ARRAY], cell_array.GEOMETRY)
    for twin, level in ((False, 1), (True, 2)):
        view, what = PLANTED.apply_block(arr, ARRAY, "wrong_level_cell", twin)
        r, c = mod.target(view)
        lv = image.levels()
        assert lv[r][c] == 2 and lv[r - 1][c] >= 2 and lv[r + 1][c] >= 2
        lv[r][c] = level
        want = cell_array.draw(SimpleNamespace(levels=lambda lv=lv: lv,
                                               geometry=image.geometry), arr.sizes)
        got = db.Layout()
        got.read(str(view.gds))
        assert same_drawing(got, want), what
        built = db.Layout()
        built.read(str(arr.path("blocks", ARRAY, "cell_array.gds")))
        assert same_drawing(got, built) is twin, what
        assert view.spice.read_bytes() == arr.path("blocks", ARRAY, "cell_array.spice").read_bytes()


@pytest.mark.parametrize("name, dw, dl", [("w_past_tolerance", (15, 10), (0, 0)),
                                          ("l_past_tolerance", (0, 0), (5, 0))])
def test_array_size_damages_change_one_gate_by_their_steps(arr, name, dw, dl):
    """W: the first level-2 cell 1010 -> 1025 nm (three steps, past 1 %), twin 1020 (two, inside);
    L: 150 -> 155 nm (one step is already past), twin: no gate changes at all."""
    def gates(path):
        ly, cell = gds_of(path)
        return [(b.left, b.bottom, b.width(), b.height()) for b in PLANTED._gds.gates(ly, cell)]
    clean = gates(arr.path("blocks", ARRAY, "cell_array.gds"))
    for k, twin in enumerate((False, True)):
        view, _ = PLANTED.apply_block(arr, ARRAY, name, twin)
        got = gates(view.gds)
        changed = [(a, b) for a, b in zip(clean, got) if a != b]
        assert len(got) == len(clean)
        if (dw[k], dl[k]) == (0, 0):
            assert not changed
            continue
        assert len(changed) == 1, changed
        (x, y, w, l), (x2, y2, w2, l2) = changed[0]
        assert (w2 - w, l2 - l) == (dw[k], dl[k]) and w == 1010 and l == 150


def test_array_l_has_no_step_inside_the_tolerance_and_one_step_past_it():
    tol = PLANTED._tolerance
    with pytest.raises(PLANTED.DamageError):
        tol.steps_around(150, 0.01, +1)
    assert tol.first_past(150, 0.01, +1) == 1 and tol.first_past(1010, 0.01, +1) == 3
    assert tol.first_past(1100, 0.01, -1) == tol.steps_around(1100, 0.01, -1)[1]


def arr_pad(f, net):
    ly, cell = gds_of(f.path("blocks", ARRAY, "cell_array.gds"))
    return PLANTED._gds.labelled(ly, cell, net, "met2")[0].bbox()


def test_array_wiring_damages(arr):
    """The short: one met2 bar onto bl1's pad, twin m2.2 short of it; the open: the bitline's
    met1 cut across its width, twin leaving m1.1's width; the poly bar 205 / 210 nm away."""
    clean = count(arr.path("blocks", ARRAY, "cell_array.gds"), "met2")
    for twin, gap in ((False, 0), (True, round(P.MET2_SP * 1000))):
        view, what = PLANTED.apply_block(arr, ARRAY, "bitlines_shorted", twin)
        assert count(view.gds, "met2") == clean + 1
        ly, cell = gds_of(view.gds)
        a = PLANTED._gds.labelled(ly, cell, "bl0", "met2")[0]
        b = PLANTED._gds.labelled(ly, cell, "bl1", "met2")[0]
        assert (a ^ b).is_empty() is (not twin)            # one met2 shape holds both pins
        if twin:
            assert b.bbox().left - (a.bbox().right + 0) >= gap
            bar = (a - db.Region(arr_pad(arr, "bl0"))).bbox()
            assert b.bbox().left - bar.right == gap
    for twin, left in ((False, 0), (True, round(P.MET1_W * 1000))):
        view, what = PLANTED.apply_block(arr, ARRAY, "net_open", twin)
        y0 = int(what.split("at y ")[1].split(" nm")[0])
        ly, cell = gds_of(view.gds)
        m1 = db.Region(cell.begin_shapes_rec(ly.layer(*P.DRAWING["met1"]))).merged()
        x = cell_array.Floorplan(arr.sizes).bl_x[0]
        band = m1 & db.Region(db.Box(x - 1, y0, x + cell_array.RAIL_W + 1, y0 + 140))
        assert band.area() == left * 140, (what, band.area())
    for twin, gap in ((False, 205), (True, 210)):
        view, what = PLANTED.apply_block(arr, ARRAY, "poly_spacing", twin)
        assert f"{gap} nm" in what
        assert count(view.gds, "poly") == count(arr.path("blocks", ARRAY, "cell_array.gds"),
                                                "poly") + 1


def test_array_ports_swapped_on_the_subckt_line_and_the_twin_kept_in_order(arr):
    view, _ = PLANTED.apply_block(arr, ARRAY, "ports_swapped", False)
    want = list(cell_array.PORTS)
    want[0], want[1] = want[1], want[0]
    assert slvs.subckt_ports(view.spice.read_text(), cell_array.TOP) == want
    view, _ = PLANTED.apply_block(arr, ARRAY, "ports_swapped", True)
    text = view.spice.read_text()
    assert "\n+ " in text and slvs.subckt_ports(text, cell_array.TOP) == cell_array.PORTS


# ---------------------------------------------------------------- caught, twins passed (tools)
@pytest.mark.parametrize("name", of_block(ARRAY))
def test_each_array_fault_is_caught_and_its_twin_passes(array_judged, name):
    (caught, how, what), (twin_failed, twin_how, twin_what) = \
        array_judged[(name, False)], array_judged[(name, True)]
    assert caught, (how, what)
    assert not twin_failed, (twin_how, twin_what)
    mod = PLANTED.block_module(name)
    if getattr(mod, "DRC_CLEAN", False):
        assert how.startswith("LVS fail") and how.endswith("; DRC clean"), how
    if mod.CHECK == "lvs":
        assert twin_how.startswith("LVS pass"), twin_how
    else:
        assert how.startswith("DRC not clean") and twin_how.startswith("DRC clean"), (how, twin_how)


def test_array_faults_fail_lvs_for_their_own_reason(array_judged):
    got = {n: array_judged[(n, False)][1] for n in of_block(ARRAY)}
    for name in ("wrong_level_cell", "w_past_tolerance", "l_past_tolerance"):
        assert "property errors yes" in got[name] and "port order ok" in got[name], got[name]
    assert "port order not as the interface" in got["ports_swapped"]
    assert "pins not matched" in got["net_open"]
    assert "nets 32/33" in got["bitlines_shorted"]
    assert "'poly.2'" in got["poly_spacing"] and "magic {'poly.2'" in got["poly_spacing"]


@pytest.mark.parametrize("name", of_block(DECODER))
def test_each_decoder_fault_is_caught_and_its_twin_passes(decoder_judged, name):
    (caught, how, what), (twin_failed, twin_how, twin_what) = \
        decoder_judged[(name, False)], decoder_judged[(name, True)]
    assert caught, (how, what)
    assert not twin_failed, (twin_how, twin_what)
    if PLANTED.drc_clean(PLANTED.block_module(name), "row_decoder"):
        assert how.endswith("; DRC clean"), how


def test_decoder_faults_fail_lvs_for_their_own_reason(decoder_judged):
    got = {n: decoder_judged[(n, False)][1] for n in of_block(DECODER)}
    for name in ("w_past_tolerance", "l_past_tolerance"):
        assert "property errors yes" in got[name] and "port order ok" in got[name], got[name]
    assert "port order not as the interface" in got["ports_swapped"]
    assert "pins not matched" in got["wordline_pins_swapped"]


def test_the_decoders_l_fault_cannot_be_drc_clean_and_its_twin_is(arr, decoder_judged):
    """What l_past_tolerance.py says of the decoder: one grid step off the least L is a DRC
    error (Magic's poly.1b, nothing else), so DRC is not asked to pass that copy; the twin's cut
    on the riser is clean."""
    mod = PLANTED.block_module("l_past_tolerance")
    assert PLANTED.drc_clean(mod, "row_decoder") is False
    assert PLANTED.drc_clean(mod, "cell_array") is True
    for twin, clean in ((False, False), (True, True)):
        folder = arr.path("faults", DECODER, "l_past_tolerance" + ("_twin" if twin else ""))
        view = PLANTED.BlockView(DECODER, "row_decoder", "row_decoder", (), folder)
        res = PLANTED.block_drc(view)
        assert res.clean is clean, res.summary()
        if not twin:
            assert set(res.magic) == {"poly.1b"} and not res.klayout, res.summary()


# ---------------------------------------------------------------- garbled views: run errors
def fresh_block(tmp_path, block=ARRAY):
    f = flow_mod.Flow(tmp_path / "run")
    blocks_mod.build(f, block)
    return f


@pytest.mark.parametrize("garble, match", [
    ("no_gds", "run the blocks stage first"), ("no_netlist", "run the blocks stage first"),
    ("not_a_gds", "not a readable GDS"), ("other_top", "one top cell cell_array"),
    ("no_subckt", "0 .subckt cell_array lines"), ("ports_reordered", "not the interface")])
def test_a_garbled_block_view_is_a_run_error(tmp_path, monkeypatch, garble, match):
    """Missing GDS or netlist, a GDS that is no GDS or has another top cell, a netlist without
    the top's .subckt line or with its ports out of the interface's order: DamageError from
    every block fault (nothing judged), and the faults stage turns it into a run error."""
    f = fresh_block(tmp_path)
    gds = f.path("blocks", ARRAY, "cell_array.gds")
    sp = f.path("blocks", ARRAY, "cell_array.spice")
    if garble == "no_gds":
        gds.unlink()
    elif garble == "no_netlist":
        sp.unlink()
    elif garble == "not_a_gds":
        gds.write_bytes(b"\x00\x06\x00\x02garbled")
    elif garble == "other_top":
        ly, cell = gds_of(gds)
        cell.name = "other"
        ly.write(str(gds))
    elif garble == "no_subckt":
        sp.write_text(sp.read_text().replace(".subckt cell_array", "* cell_array"))
    else:
        sp.write_text(sp.read_text().replace("bl0 bl1 ", "bl1 bl0 ", 1))
    for name in of_block(ARRAY):
        with pytest.raises(PLANTED.DamageError, match=match):
            PLANTED.apply_block(f, ARRAY, name, False)
    monkeypatch.setattr(PLANTED, "judge", lambda flow, n, twin: (not twin, "ok", "x"))
    with pytest.raises(flow_mod.FlowError, match=match):
        f.stage_faults()
    assert not f.path("figures", "faults.json").exists()


def test_a_block_whose_generator_cannot_be_imported_is_a_run_error(arr, monkeypatch):
    def gone():
        raise ModuleNotFoundError("No module named 'agquar.array.row_decoder'")
    monkeypatch.setattr(blocks_mod, "_decoder_mod", gone)
    with pytest.raises(PLANTED.DamageError, match="row_decoder"):
        PLANTED.apply_block(arr, DECODER, "ports_swapped", False)


def test_a_damage_whose_target_is_not_in_the_block_is_a_run_error(tmp_path):
    """The cell array's view drawn otherwise (a cell's diff box moved) or without bl0's pin
    label: the damages that look for them stop with DamageError."""
    f = fresh_block(tmp_path)
    gds = f.path("blocks", ARRAY, "cell_array.gds")
    ly, cell = gds_of(gds)
    diff = ly.layer(*P.DRAWING["diff"])
    for s in list(cell.shapes(diff).each()):
        cell.shapes(diff).erase(s)
    labels = cell.shapes(ly.layer(*P.LABEL["met2"]))
    for t in list(labels.each()):
        if t.text.string == "bl0":
            labels.erase(t)
    ly.write(str(gds))
    for name in ("wrong_level_cell", "w_past_tolerance", "l_past_tolerance"):
        with pytest.raises(PLANTED.DamageError, match="diff boxes"):
            PLANTED.apply_block(f, ARRAY, name, False)
    for name in ("bitlines_shorted", "net_open"):
        with pytest.raises(PLANTED.DamageError, match="bl0"):
            PLANTED.apply_block(f, ARRAY, name, False)


# ---------------------------------------------------------------- the runner, with the blocks
def test_runner_judges_every_block_fault_and_counts_it_only_when_caught_with_its_twin_passing(
        built, monkeypatch):
    """Every (block, fault) of the list and its twin judged once; a block fault not caught, or
    caught for another reason, or whose twin fails, gives 0 on its own figure, stamped with its
    block's object, while the slice's figure of the same row stays 1."""
    seen = []

    def fake_check(flow, mod, view):
        block, name, twin = view.block, view.name, view.twin
        seen.append((block, name, twin))
        if (block, name, twin) == (ARRAY, "net_open", False):
            return False, "missed", True
        if (block, name, twin) == (DECODER, "w_past_tolerance", False):
            return True, "other reason", False
        if (block, name, twin) == (ARRAY, "wrong_level_cell", True):
            return True, "twin failed", False
        return not twin, "ok", True

    def fake_apply(flow, block, name, twin):
        return SimpleNamespace(block=block, on=blocks_mod.on_of(block), name=name,
                               twin=twin), "what"
    monkeypatch.setattr(PLANTED, "judge", lambda flow, n, twin: (not twin, "ok", "x"))
    monkeypatch.setattr(PLANTED, "apply_block", fake_apply)
    monkeypatch.setattr(PLANTED, "BLOCK_CHECKS", {k: fake_check for k in PLANTED.BLOCK_CHECKS})
    monkeypatch.setattr(PLANTED, "block_drc", lambda view: SimpleNamespace(clean=True))
    rows = PLANTED.run(built)
    assert sorted(seen) == sorted((b, n, t) for b, n in BLOCK_LIST for t in (False, True))
    assert len(rows) == len(PLANTED.FAULTS) + len(BLOCK_LIST)
    got = {(r["row"], r.get("on", "slice")): r["value"] for r in rows}
    bad = {("fault_net_open", "cell_array"), ("fault_w_past_tolerance", "row_decoder"),
           ("fault_wrong_level_cell", "cell_array")}
    assert set(got) == PLANTED.expected()
    assert {k for k, v in got.items() if v == 0} == bad
    assert got[("fault_net_open", "slice")] == 1
    assert all(r["corner"] == "layout" for r in rows if "on" in r)
    summary = json.loads(built.path("faults", "summary.json").read_text())
    assert summary["array_default/net_open"]["row"] == "fault_net_open"
    assert not summary["array_default/wrong_level_cell"]["twin_passed"]


def test_lvs_alone_block_fault_counts_only_with_drc_clean(monkeypatch):
    monkeypatch.setattr(PLANTED, "apply_block",
                        lambda f, b, n, t: (SimpleNamespace(on=blocks_mod.on_of(b)), "w"))
    monkeypatch.setattr(PLANTED, "BLOCK_CHECKS", dict(PLANTED.BLOCK_CHECKS,
                                                      lvs=lambda f, m, v: (True, "x", True)))
    for clean in (True, False):
        monkeypatch.setattr(PLANTED, "block_drc", lambda v: SimpleNamespace(clean=clean))
        failed, how, _ = PLANTED.judge_block(None, ARRAY, "w_past_tolerance", False)
        assert failed is clean and how.endswith("DRC clean" if clean else "DRC NOT clean")


@pytest.mark.parametrize("expect, res, own", [
    ("w", dict(property_errors=True, mismatch=[" w circuit1: 1.025   circuit2: 1.01"]), True),
    ("w", dict(property_errors=True, mismatch=[" l circuit1: 0.155   circuit2: 0.15"]), False),
    ("l", dict(property_errors=True, mismatch=[" l circuit1: 0.155   circuit2: 0.15"]), True),
    ("l", dict(property_errors=False, mismatch=[]), False),
    ("port_order", dict(port_order_ok=False), True),
    ("port_order", dict(port_order_ok=True), False),
    ("pins", dict(pins_matched=False), True), ("pins", dict(pins_matched=True), False),
    ("fewer_nets", dict(nets=(32, 33)), True), ("fewer_nets", dict(nets=(33, 33)), False),
    ("fewer_nets", dict(nets=(34, 33)), False)])
def test_each_lvs_reason_names_its_own_failure(expect, res, own):
    """A W fault failing on L (or on nothing) is not caught for its own reason, and so on."""
    assert PLANTED.LVS_REASONS[expect](SimpleNamespace(**res)) is own


def test_a_missing_block_figure_is_a_run_error_never_a_pass(built, monkeypatch):
    """Rows without one block's figure of a row (the slice's figure of that row present and
    passing): complete() refuses them, and so the stage would; with every figure they pass."""
    monkeypatch.setattr(PLANTED, "judge", lambda flow, n, twin: (not twin, "ok", "x"))
    monkeypatch.setattr(PLANTED, "judge_block", lambda f, b, n, twin: (not twin, "ok", "x"))
    rows = PLANTED.run(built)
    assert PLANTED.complete(rows) == rows
    for drop in [("fault_w_past_tolerance", "row_decoder"), ("fault_ports_swapped", "cell_array"),
                 ("fault_wrong_level_cell", "cell_array"),
                 ("fault_wordline_pins_swapped", "row_decoder")]:
        left = [r for r in rows if (r["row"], r.get("on", "slice")) != drop]
        assert len(left) == len(rows) - 1
        with pytest.raises(PLANTED.DamageError, match=f"{drop[0]} on {drop[1]}"):
            PLANTED.complete(left)
    monkeypatch.setattr(PLANTED, "run", lambda f: PLANTED.complete(rows[:-1]))
    with pytest.raises(flow_mod.FlowError, match="never a pass"):
        built.stage_faults()


def test_a_row_takes_the_blocks_figures_with_the_slices():
    """The checker holds every figure of a fault row: the slice caught it and a block did not,
    the row fails; the two new rows count only figures on their own block's object."""
    spec = check_spec()
    row = spec["rows"]["fault_w_past_tolerance"]
    figs = [dict(row="fault_w_past_tolerance", corner="layout", on="slice", value=1),
            dict(row="fault_w_past_tolerance", corner="layout", on="row_decoder", value=0)]
    assert spec_check.row_result(spec, "fault_w_past_tolerance", row, figs,
                                 "short").status == "miss"
    assert spec_check.row_result(spec, "fault_w_past_tolerance", row, figs[:1],
                                 "short").status == "pass"
    row = spec["rows"]["fault_wrong_level_cell"]
    on_slice = [dict(row="fault_wrong_level_cell", corner="layout", on="slice", value=1)]
    assert spec_check.row_result(spec, "fault_wrong_level_cell", row, on_slice,
                                 "short").status == "missing"
    on_block = [dict(on_slice[0], on="cell_array")]
    assert spec_check.row_result(spec, "fault_wrong_level_cell", row, on_block,
                                 "short").status == "pass"
