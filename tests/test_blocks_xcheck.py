"""The array blocks' bench figures (bitline C of three images, word-line RC, row decoder delay
and word-line glitch) against their cross-check decks, written apart from the flow
(agquar/benches/xcheck/blocks.py, blocks_bitline_c_xcheck.cir, blocks_wordline_rc_xcheck.cir,
blocks_decoder_xcheck.cir); that the agreement rule bites; that
every worst value, the flow's and the cross-check's, is the worst on unequal inputs in both
orders; that each planted mis-measurement of the flow (tests/mutants/blocks/*.patch) fails the
cross-check; and that the cross-check refuses a missing netlist, a missing .meas or a NaN.

The flow's blocks and blockbench stages are those of the session's short-form run (build/ci);
the cross-check runs at two of its corners: the typical corner and ss 125
(slow devices, the max interconnect corner, hot junctions), where each of the four cell-array
rows was largest of the short form's five corners, and the decoder's delay and glitch largest
of tt 27, ss -40, ff -40 and ss 125 (the flow's benches, when this module was written).  What
the cross-check shares with the flow, and why, is its module's docstring.

Agreement (agquar.benches.xcheck.run.agree): |flow - xcheck| <= TOL * max(|flow|, |xcheck|), TOL
the spec's tolerances.crosscheck; a figure missing, NaN or infinite on either side never agrees.
"""
import json
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from agquar.benches import bitline_c, decoder_timing, wordline_rc
from agquar.benches.xcheck import blocks as xb
from agquar.benches.xcheck import run as xr
from agquar.spec import conditions
from test_mutations import tree_copy

REPO = Path(__file__).resolve().parents[1]
MUTANTS = REPO / "tests" / "mutants" / "blocks"
TOL = conditions.TOLERANCES["crosscheck"]
TYPICAL = tuple(conditions.TYPICAL)
WORST = ("ss", 125)
CORNERS = [TYPICAL, WORST]
CASES = [(row, c) for c in CORNERS for row in xb.ROWS]


def cid(c):
    return f"{c[0]}_{c[1]}"


@pytest.fixture(scope="module")
def blockrun(flow):
    """(flow, status): the session's short-form run (its main job runs the blocks and
    blockbench stages at every short corner, CORNERS among them)."""
    f, status = flow
    assert set(CORNERS) <= set(f.corners)
    return f, status


@pytest.fixture(scope="module")
def checked(blockrun):
    """(flow figures, cross-check figures) at CORNERS."""
    f, _ = blockrun
    got = xb.figures(f.run, CORNERS, f.path("xcheck_blocks"))
    rows = xb.compare(xb.flow_figures(f.run), got)
    seconds = {f"{p}/{t}": v["seconds"] for (p, t), v in got.items()}
    f.path("xcheck_blocks", "compare.json").write_text(json.dumps(dict(rows=rows, seconds=seconds),
                                                                  indent=1, default=str))
    return xb.flow_figures(f.run), got


def test_the_corners_are_short_form_corners():
    assert set(CORNERS) <= set(conditions.corners())


@pytest.mark.parametrize("row, corner", CASES, ids=[f"{r}-{cid(c)}" for r, c in CASES])
def test_figure_agrees_with_its_cross_check_deck(checked, row, corner):
    fl, got = checked
    a, b = fl[row].get(corner), got[corner].get(row)
    assert a is not None, f"the flow reports no {row} at {corner}"
    assert b is not None, f"the cross-check formed no {row} at {corner}"
    detail = got[corner]["detail"][{"decoder_delay": "decoder",
                                    "wordline_glitch": "glitch"}.get(row, row)]
    assert xr.agree(a, b, tol=TOL), (row, corner, "flow", a, "xcheck", b,
                                     {k: detail[k] for k in ("worst", "worst_change", "glitch_at")
                                      if k in detail})


@pytest.mark.parametrize("row", xb.ROWS)
def test_the_rule_bites_just_past_the_tolerance_on_each_side(checked, row):
    _, got = checked
    b = got[TYPICAL][row]
    for k in (1 - 1.01 * TOL, 1 / (1 - 1.01 * TOL)):          # just past: low, high
        assert not xr.agree(b * k, b, tol=TOL), (row, k)
    for k in (1 - 0.99 * TOL, 1 / (1 - 0.99 * TOL)):          # just inside
        assert xr.agree(b * k, b, tol=TOL), (row, k)
    assert not xr.agree(None, b) and not xr.agree(float("nan"), b)


def test_the_cross_check_probes_every_gate_and_every_bitline(checked):
    _, got = checked
    d = got[TYPICAL]["detail"]
    assert d["wordline_rc"]["gates"] == 16 * 16 and len(d["wordline_rc"]["delays"]) == 16
    for row in xb.BITLINE_ROWS:
        assert len(d[row]["caps"]) == 16, row
    assert len(d["decoder"]["delays"]) == len(decoder_timing.SEQUENCE) - 1
    assert 0 <= d["glitch"]["glitch_at"][0] < len(decoder_timing.SEQUENCE)


# ---------------------------------------------------------------- worst values, both orders
def both_orders(pairs):
    """The dict of `pairs` and the dict of their reverse: the same values, inserted both ways."""
    return dict(pairs), dict(reversed(pairs))


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_largest_and_slowest_are_the_maxima_in_both_orders(values):
    lo_first = [(0, values[0]), (1, values[1])]
    want = max(range(2), key=lambda k: values[k])
    for d in both_orders(lo_first):
        assert xb.largest(d) == (want, max(values))
        assert xb.slowest(d) == (want, max(values))
        assert bitline_c.largest(d) == (want, max(values))
        assert wordline_rc.slowest(d) == (want, max(values))
        assert decoder_timing.largest(d) == (want, max(values))
        pairs = {(1, k): v for k, v in d.items()}
        assert decoder_timing.largest(pairs) == ((1, want), max(values))
        assert xb.largest_swing({(1, k): v for k, v in d.items()}) == ((1, want), max(values))
        named = {f"wl0.t{k}": v for k, v in d.items()}
        assert xb.latest(named) == (f"wl0.t{want}", max(values))


@pytest.mark.parametrize("hi, lo", [(0.01, -0.03), (0.03, -0.01)])
def test_the_flows_excursion_is_the_larger_side_in_both_orders(hi, lo):
    names = ["hi_1_2", "lo_1_2"]
    m = {"hi_1_2": hi, "lo_1_2": lo}
    for order in (names, names[::-1]):
        assert decoder_timing.excursions(m, order) == {(1, 2): 0.03}


def test_delays_take_the_latest_gate_in_both_orders():
    for late in (0, 1):
        gates = {0: ["wl0.t0", "wl0.t1"]}
        m = {"p_wl0": 1.0e-9, "g_wl0_0": 1.03e-9, "g_wl0_1": 1.03e-9}
        m[f"g_wl0_{late}"] = 1.07e-9
        d, g = xb.delays_of(m, gates)[0]
        assert g == f"wl0.t{late}" and d == pytest.approx(0.07e-9)


def decoder_meas(late, big, a=1.0e-9, t=(1.2e-9, 1.5e-9), x=(0.01, 0.03)):
    """Measures of a two-change decoder run over rows 0 -> 1 -> 2 -> 3: change 1's gate `late`
    crosses last; word line 3's swing in change 1 is the larger when big == 1."""
    m = {"a_1": a, "a_2": a + 2.5e-9}
    for i in (1, 2):
        for k in (0, 1):
            m[f"s_{i}_{k}"] = m[f"a_{i}"] + t[0]
    m[f"s_1_{late}"] = a + t[1]
    m.update({"x_1_2": x[1 - big], "x_1_3": x[big], "x_2_0": 0.0, "x_2_3": 0.0})
    return m


GATES4 = {r: [f"wl{r}.t0", f"wl{r}.t1"] for r in range(4)}
SEL = {1: (1, 0), 2: (2, 1)}            # rows 0 -> 1 -> 2: each change's new and old row


def swings(m):
    return xb.swings_of(m, SEL, range(4), SEL)


@pytest.mark.parametrize("late", [0, 1])
@pytest.mark.parametrize("big", [0, 1])
def test_decoder_takes_the_latest_gate_and_the_largest_swing_in_both_orders(late, big):
    m = decoder_meas(late, big)
    d = xb.delays_of_changes(m, [0, 1, 2], GATES4)
    assert d[1] == (pytest.approx(1.5e-9), f"wl1.t{late}")
    assert xb.largest_swing(swings(m)) == ((1, 3 if big else 2), 0.03)


def test_address_and_enable_waveforms():
    vdd, e = 1.2, 0.05
    s1, s2 = 3.0, 5.0
    assert xb.address_pwl(0, [0, 5, 6], [0.0, s1, s2], vdd, e) == \
        f"0 0.0 {s1:.4f}n 0.0 {s1 + e:.4f}n 1.2 {s2:.4f}n 1.2 {s2 + e:.4f}n 0.0"
    assert xb.address_pwl(3, [0, 5, 6], [0.0, s1, s2], vdd, e) == "0 0.0"
    assert xb.pulses_pwl([(1.0, 2.0)], vdd, e) == \
        "0 0 1.0000n 0 1.0500n 1.2 2.0000n 1.2 2.0500n 0"


def test_the_protocol_moves_the_address_only_while_wl_en_is_low():
    t = dict(precharge=2.0, wl_to_sae=1.8, sae_width=1.5, edge=0.05)
    starts, en = xb.protocol_starts(t, 3)
    assert len(starts) == 4 and len(en) == 3
    for j, (a, b) in enumerate(en):
        assert starts[j] + t["edge"] < a and b + t["edge"] < starts[j + 1], j
        assert a - starts[j] == pytest.approx(2.0) and b - a == pytest.approx(3.3)


def test_a_protocol_step_whose_word_line_does_not_rise_while_enabled_is_a_run_error():
    rows, en = [3, 0, 1], [(1.0, 2.0), (4.0, 5.0), (7.0, 8.0)]
    xb.enabled_in_time({"on_1": 4.2e-9, "on_2": 7.5e-9}, rows, en)
    with pytest.raises(xr.XcheckError, match="never rose"):
        xb.enabled_in_time({"on_1": 4.2e-9}, rows, en)
    with pytest.raises(xr.XcheckError, match="outside"):
        xb.enabled_in_time({"on_1": 4.2e-9, "on_2": 8.5e-9}, rows, en)


def test_caps_take_each_bitline_and_largest_the_largest_in_both_orders():
    for big in (0, 1):
        m = {"clo_bl0": 10e-15, "chi_bl0": 10e-15, "clo_bl1": 10e-15, "chi_bl1": 10e-15}
        m[f"clo_bl{big}"] = m[f"chi_bl{big}"] = 20e-15
        assert xb.largest(xb.caps_of(m, [0, 1])) == (big, 20e-15)


def r_net(near_first, far_ohm, near_ohm):
    """An extracted word line wl0: pin - wl0.n1 - gate wl0.t0 and pin - gate wl0.t1 by R."""
    rs = ["R1 wl0 wl0.n1 10", f"R2 wl0.n1 wl0.t0 {far_ohm}", f"R3 wl0 wl0.t1 {near_ohm}"]
    xs = ["X0 bl0 wl0.t0 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15",
          "X1 bl1 wl0.t1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15"]
    return "\n".join((rs if near_first else rs[::-1]) + (xs if near_first else xs[::-1]))


@pytest.mark.parametrize("near_first", [True, False])
@pytest.mark.parametrize("far", ["wl0.t0", "wl0.t1"])
def test_far_gates_is_the_farthest_by_resistance_in_both_orders(near_first, far):
    ohm = (500, 100) if far == "wl0.t0" else (100, 500)
    node, dist = wordline_rc.far_gates(r_net(near_first, *ohm), 1)[0]
    assert node == far and dist == pytest.approx(510 if far == "wl0.t0" else 500)


def test_gate_nodes_lists_every_gate_of_each_word_line():
    text = r_net(True, 1, 2) + "\nX2 bl0 wl1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15"
    assert xb.gate_nodes(text, [0, 1]) == {0: ["wl0.t0", "wl0.t1"], 1: ["wl1"]}
    assert xb.probe("wl0.t1") == "xa.wl0.t1" and xb.probe("wl1") == "wl1"


# ---------------------------------------------------------------- garbled input: run errors
def test_a_missing_extracted_netlist_is_a_run_error(tmp_path):
    with pytest.raises(xr.XcheckError, match="no extracted netlist"):
        xb.bitline_job(tmp_path, "array_level3", *TYPICAL, tmp_path / "x")
    with pytest.raises(xr.XcheckError, match="no extracted netlist"):
        xb.wordline_job(tmp_path, *TYPICAL, tmp_path / "x")
    with pytest.raises(xr.XcheckError, match="no extracted netlist"):
        xb.decoder_job(tmp_path, *TYPICAL, tmp_path / "x")
    with pytest.raises(xr.XcheckError, match="blockbench"):
        xb.flow_figures(tmp_path)
    assert xb.main(["--run", str(tmp_path)]) == 2


def test_a_decoder_with_other_ports_is_a_run_error(tmp_path):
    net = tmp_path / "row_decoder_pex.spice"
    good = "vdd vss vdd_dec ra0 ra1 wl_en wl0 wl1 wl2 wl3"
    net.write_text(f".subckt row_decoder {good}\n.ends\n")
    assert xb.decoder_lines(net, [0, 1, 2, 3])[1:] == (["vdd", "vdd_dec"], [0, 1])
    for bad in (good.replace("wl_en ", ""), good + " wl4", good.replace("ra1", "ra2"),
                good + " en2"):
        net.write_text(f".subckt row_decoder {bad}\n.ends\n")
        with pytest.raises(xr.XcheckError, match="ports"):
            xb.decoder_lines(net, [0, 1, 2, 3])


def test_a_decoder_change_missing_or_out_of_its_period_is_a_run_error():
    gates = {r: [f"wl{r}.t0", f"wl{r}.t1"] for r in range(4)}
    m = decoder_meas(0, 0)
    for k in ("a_1", "s_2_1"):
        with pytest.raises(xr.XcheckError, match="missing"):
            xb.delays_of_changes({n: v for n, v in m.items() if n != k}, [0, 1, 2], gates)
    with pytest.raises(xr.XcheckError, match="missing"):
        swings({n: v for n, v in m.items() if n != "x_1_3"})
    with pytest.raises(xr.XcheckError):
        swings(dict(m, x_2_3="nan"))
    with pytest.raises(xr.XcheckError):
        xb.delays_of_changes(dict(m, s_1_1="nan"), [0, 1, 2], gates)
    late = decoder_meas(0, 0, t=(1.2e-9, 1e-9 * xb.DEC_PERIOD_NS))
    with pytest.raises(xr.XcheckError, match="not inside"):
        xb.delays_of_changes(late, [0, 1, 2], gates)


def test_a_word_line_with_no_gate_is_a_run_error():
    with pytest.raises(xr.XcheckError, match="wl1"):
        xb.gate_nodes(r_net(True, 1, 2), [0, 1])


DECK = "meas ac clo_bl0 find cx at=1e6\nmeas ac chi_bl0 find cx at=1e7\n"


def test_a_missing_meas_is_a_run_error():
    log = "clo_bl0 = 1.0e-14\n@@ done\n"
    with pytest.raises(xr.XcheckError, match="chi_bl0"):
        xr.measures(log, DECK, "log", n_runs=1)
    with pytest.raises(xr.XcheckError, match="missing"):
        xb.caps_of({"clo_bl0": 1e-14}, [0])
    with pytest.raises(xr.XcheckError, match="missing"):
        xb.delays_of({"p_wl0": 1e-9}, {0: ["wl0.t0"]})
    with pytest.raises(xr.XcheckError, match="no @@ done"):
        xr.check_log("clo_bl0 = 1.0e-14\nchi_bl0 = 1.0e-14\n", 0, "log")


@pytest.mark.parametrize("bad", ["nan", "NaN", "inf", "failed", "1.0e-14x"])
def test_a_nan_or_unparsed_value_is_a_run_error(bad):
    log = f"clo_bl0 = {bad}\nchi_bl0 = 1.0e-14\n@@ done\n"
    with pytest.raises(xr.XcheckError):
        xr.measures(log, DECK, "log", n_runs=1)
    with pytest.raises(xr.XcheckError):
        xb.caps_of({"clo_bl0": bad, "chi_bl0": 1e-14}, [0])


def test_a_c_that_is_not_a_capacitance_or_a_gate_before_its_pin_is_a_run_error():
    with pytest.raises(xr.XcheckError, match="not a capacitance"):
        xb.caps_of({"clo_bl0": 1.0e-14, "chi_bl0": 1.02e-14}, [0])
    with pytest.raises(xr.XcheckError, match="not positive"):
        xb.caps_of({"clo_bl0": -1.0e-14, "chi_bl0": -1.0e-14}, [0])
    with pytest.raises(xr.XcheckError, match="before its pin"):
        xb.delays_of({"p_wl0": 1e-9, "g_wl0_0": 0.9e-9}, {0: ["wl0.t0"]})
    assert xb.caps_of({"clo_bl0": 1.0e-14, "chi_bl0": 1.009e-14}, [0]) == {0: 1.0e-14}


# ---------------------------------------------------------------- the flow's bench, mutated
# patch -> (figure, block): each one deck at the typical corner, from a patched copy of the tree.
# The smallest-C mutant runs on the default image, whose bitlines differ (10-24 fF at tt 27):
# on the uniform images every bitline's C is within 1 % of the others'.
MUTANT_RUNS = {"bitline_c_smallest": ("bitline", "array_default"),
               "bitline_c_halved": ("bitline", "array_level3"),
               "wordline_far_50pct": ("wordline", "array_level3"),
               "wordline_nearest_gate": ("wordline", "array_level3"),
               "decoder_delay_fastest": ("decoder", "row_decoder"),
               "decoder_delay_falling_edge": ("decoder", "row_decoder"),
               "wordline_glitch_halved": ("glitch", "row_decoder")}
# one unpatched decoder run gives both of its figures (the "glitch" entry is filled from it)
UNPATCHED_RUNS = [("bitline", "array_default"), ("bitline", "array_level3"),
                  ("wordline", "array_level3"), ("decoder", "row_decoder")]
# the copy's code forms the figure as agquar/blocks.py's bench_corner calls the benches (the
# largest time step timing.tmax to each bench that takes one); the unpatched copy must give the
# flow's own figure (test_the_unpatched_copy_gives_the_flows_figures), so a call that drifts
# from bench_corner's fails there
HARNESS = """\
import inspect, json, sys
from pathlib import Path
import agquar
from agquar import blocks
from agquar.array import cell_array
from agquar.benches import bitline_c, decoder_timing, rc, wordline_rc
from agquar.flow import Flow
run, what, block, p, t, rd = sys.argv[1:]
f = Flow(run)
g = cell_array.GEOMETRY
net = rc.corner_netlist(blocks.pex_netlist(f, block), Path(rd), f.spec, p)
bench = {"bitline": bitline_c.run, "wordline": wordline_rc.run}.get(what, decoder_timing.run)
kw = {"tmax": f.sizes["timing"]["tmax"]} if "tmax" in inspect.signature(bench).parameters else {}
both = {}
if what == "bitline":
    v = 1e15 * bench(net, cell_array.PORTS, cell_array.TOP, g.rows, g.cols, block, p, int(t),
                     Path(rd), **kw)["c"]
elif what == "wordline":
    v = 1e9 * bench(net, cell_array.PORTS, cell_array.TOP, g.rows, g.cols, p, int(t),
                    f.spec["supply_v"], f.sizes["timing"]["edge"], Path(rd), **kw)["delay"]
else:
    arr = rc.corner_netlist(blocks.pex_netlist(f, blocks.WORDLINE_BLOCK), Path(rd) / "array",
                            f.spec, p)
    res = bench(net, blocks.ports_of(block), arr, cell_array.PORTS, p, int(t), f.spec["supply_v"],
                f.sizes["timing"]["edge"], g.cols, Path(rd), **kw)
    both = dict(decoder=1e9 * res["delay"], glitch=1e3 * res["glitch"])
    v = both[what]
print(json.dumps(dict(package=str(Path(agquar.__file__).parent), value=v, both=both)))
"""


def figure_in(tree, run, what, block, corner):
    rd = tree / "bench" / f"{what}_{block}"
    env = dict(os.environ, PYTHONPATH=str(tree), OMP_NUM_THREADS="1")
    p = subprocess.run([sys.executable, "-c", HARNESS, str(run), what, block, corner[0],
                        str(corner[1]), str(rd)], cwd=tree, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr[-3000:]
    out = json.loads(p.stdout.splitlines()[-1])
    assert Path(out["package"]) == tree / "agquar", out["package"]   # the copy ran, not the tree
    return out


def changed_lines(tree):
    out = []
    for f in sorted((tree / "agquar").rglob("*.py")):
        before = (REPO / f.relative_to(tree)).read_text().splitlines()
        after = f.read_text().splitlines()
        if before != after:
            assert len(before) == len(after), f
            out += [a for a, b in zip(after, before) if a != b]
    return out


def test_every_patch_is_a_named_mutant_says_it_is_a_test_bug_and_changes_one_line(tmp_path):
    from test_mutations import apply_patch
    assert {p.stem for p in MUTANTS.glob("*.patch")} == set(MUTANT_RUNS)
    for name in MUTANT_RUNS:
        patch = MUTANTS / f"{name}.patch"
        assert patch.read_text().startswith("Deliberate test bug"), name
        tree = tree_copy(tmp_path / name)
        apply_patch(tree, patch)
        lines = changed_lines(tree)
        assert len(lines) == 1 and "test bug" in lines[0], (name, lines)


@pytest.fixture(scope="module")
def mutated(blockrun, tmp_path_factory):
    """{mutant name or (what, block) for the unpatched copy: figure at the typical corner}, and
    the cross-check of the default image's bitline C there."""
    from test_mutations import apply_patch
    f, _ = blockrun
    root = tmp_path_factory.mktemp("block_mutants")

    def one(job):
        if isinstance(job, tuple):
            tree = tree_copy(root / f"unpatched_{job[0]}_{job[1]}")
            return job, figure_in(tree, f.run, *job, TYPICAL)
        tree = tree_copy(root / job)
        apply_patch(tree, MUTANTS / f"{job}.patch")
        return job, figure_in(tree, f.run, *MUTANT_RUNS[job], TYPICAL)

    def default_xcheck():
        return 1e15 * xb.bitline_job(f.run, "array_default", *TYPICAL, root / "xcheck")["c"]
    # the decoder's runs (the longest) first, so the pool's last round is short
    jobs = sorted(UNPATCHED_RUNS + list(MUTANT_RUNS),
                  key=lambda j: (j if isinstance(j, tuple) else MUTANT_RUNS[j])[0]
                  not in ("decoder", "glitch"))
    with ThreadPoolExecutor(xr.cores()) as ex:
        xc = ex.submit(default_xcheck)
        outs = dict(ex.map(one, jobs))
        got = {job: out["value"] for job, out in outs.items()}
        for what, v in outs[("decoder", "row_decoder")]["both"].items():
            got[(what, "row_decoder")] = v
        got["xcheck_default"] = xc.result()
    return got


def test_the_unpatched_copy_gives_the_flows_figures(mutated, checked):
    fl, got = checked
    assert mutated[("bitline", "array_level3")] == pytest.approx(
        fl["bitline_c_level3"][TYPICAL], rel=1e-9)
    assert mutated[("wordline", "array_level3")] == pytest.approx(
        fl["wordline_rc"][TYPICAL], rel=1e-9)
    assert mutated[("decoder", "row_decoder")] == pytest.approx(
        fl["decoder_delay"][TYPICAL], rel=1e-9)
    assert mutated[("glitch", "row_decoder")] == pytest.approx(
        fl["wordline_glitch"][TYPICAL], rel=1e-9)
    # the default image (no row of its own): the flow's bench agrees with the cross-check there
    assert xr.agree(mutated[("bitline", "array_default")], mutated["xcheck_default"], tol=TOL)


def xcheck_of(mutant, mutated, checked):
    what, block = MUTANT_RUNS[mutant]
    _, got = checked
    if block == "array_default":
        return mutated["xcheck_default"]
    return got[TYPICAL][{"bitline": "bitline_c_level3", "wordline": "wordline_rc",
                         "decoder": "decoder_delay", "glitch": "wordline_glitch"}[what]]


@pytest.mark.parametrize("mutant", sorted(MUTANT_RUNS))
def test_each_mutant_fails_the_cross_check(mutated, checked, mutant):
    what, block = MUTANT_RUNS[mutant]
    value, unpatched = mutated[mutant], mutated[(what, block)]
    assert value != unpatched, (mutant, "the patch moved nothing")
    xc = xcheck_of(mutant, mutated, checked)
    assert not xr.agree(value, xc, tol=TOL), (mutant, "mutated flow", value, "xcheck", xc)
    assert math.isfinite(value)
