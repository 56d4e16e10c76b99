"""The fast benches against the previous method (docs/fast_benches.md).  The flow's benches run
faster in three ways, none of which changes what is measured:
  1. the 16x16 array's dummy gates on each control line are one instance with m = their count
     (agquar/benches/array_load.py): the same gates, fewer device evaluations;
  2. the read and in-situ transients let the solver's truncation-error control set the step
     between edges (sizes.yaml timing.tmax) instead of capping it at the print step;
  3. the read bench simulates the R+C netlist with every wire node faster than
     agquar.signoff.reduce.TAU_S folded into its neighbours (agquar/signoff/reduce.py).

Each is tied to the previous method here:
  - the read figures (pattern, access, energy, smallest gap) and the nominal comparator figures
    (trip points, decision time, kickback) by the cross-check decks (tests/test_crosscheck.py),
    which run the previous method's numerics: the unreduced R+C netlist (the in-situ decks the
    C-only one) with the time step capped at the print step.  The first tests below hold them
    to that, so that the cross-check stays the previous method;
  - the Monte Carlo trip points, which the cross-check does not measure again (it forms the
    margin again from the flow's own per-seed data), by a bisection run here the previous way
    (one instance per dummy gate, step capped at the print step) on a fixed set of seeds at the
    typical corner and at the margin's worst corner, held against the flow's fast run of the
    same seeds.
"""
import json
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from agquar.array import slice as slice_mod
from agquar.benches import array_load, insitu, rc
from agquar.benches.xcheck import run as xcheck
from agquar.spec import check, conditions

SPEC = check.load_spec()
XCHECK = Path(xcheck.__file__).parent
TIE_SEEDS = 2                     # the first seeds of the flow's Monte Carlo
TOL = conditions.TOLERANCES["crosscheck"]


# ---------------------------------------------------------------- the fast forms themselves
def test_the_merged_load_holds_every_dummy_gate_once():
    """Per control line the merged load's m values add up to the dummy gates the array lacks,
    with the same models and sizes; nothing else is merged."""
    from agquar.array.image import read_image
    from agquar.design import sizes as sizes_mod
    from agquar.flow import DEFAULT_IMAGE
    sizes = sizes_mod.load()
    devs = slice_mod.devices(read_image(DEFAULT_IMAGE, slice_mod.SPINE), sizes)
    text = array_load.subckt(slice_mod.CONTROL, devs, sizes)
    for line in slice_mod.CONTROL:
        want = {}
        for d in array_load.extra_gates(line, devs, sizes):
            key = (d.model, d.w, d.l)
            want[key] = want.get(key, 0) + 1
        got = {}
        for l in text.splitlines():
            w = l.split()
            if l.startswith("X") and w[2] == line:
                key = (w[5].replace("sky130_fd_pr__", ""), float(w[6][2:]), float(w[7][2:]))
                got[key] = got.get(key, 0) + int(w[9][2:])
        assert got == want, line


def test_bench_transients_let_the_step_grow_past_the_print_step_only_to_tmax():
    from agquar.design import sizes as sizes_mod
    t = sizes_mod.load()["timing"]
    assert t["step"] < t["tmax"] <= 0.1 * t["period"]


# ---------------------------------------------------------------- the cross-check is the previous method
@pytest.mark.parametrize("deck", sorted(p.name for p in XCHECK.glob("*.cir")))
def test_the_cross_check_decks_cap_the_step_at_the_print_step(deck):
    """Every transient of the cross-check decks caps its step at the print step, as the flow's
    benches did before; so the cross-check's agreement ties the fast benches to that method."""
    trans = [l.split() for l in (XCHECK / deck).read_text().splitlines()
             if re.match(r"^\s*tran\s", l)]
    if deck.startswith(("column_dc", "blocks_bitline_c")):
        assert not trans                       # an operating point, an AC sweep: no time step
        return
    assert trans, deck
    for w in trans:
        # `tran step stop` leaves tmax to ngspice: min(step, stop / 50), the step here
        assert (len(w) == 3) or (len(w) == 5 and w[4] == w[1] and w[3] == "0"), (deck, w)


def test_the_cross_check_reads_the_unreduced_rc_netlist(tmp_path):
    """The cross-check's read deck takes the full R+C netlist (and its Monte Carlo and in-situ
    decks the C-only one); the flow's read bench takes the reduced one."""
    from agquar.flow import Flow
    f = Flow(tmp_path)
    (tmp_path / "pex").mkdir()
    for name in ("spine_pex.spice", "spine_pex_c.spice", "spine_pex_red.spice"):
        (tmp_path / "pex" / name).write_text("* placeholder\n")
    (tmp_path / "array_load.spice").write_text("* placeholder\n")
    files = xcheck.pex_files(tmp_path)
    assert (files["rc"].name, files["c"].name) == ("spine_pex.spice", "spine_pex_c.spice")
    assert f.pex_netlist(kind="rc").name == "spine_pex_red.spice"
    assert f.pex_netlist(kind="full").name == "spine_pex.spice"
    assert f.pex_netlist(kind="c").name == "spine_pex_c.spice"


# ---------------------------------------------------------------- Monte Carlo trip points, previous way
def within_one_step(a, b):
    """Two offsets (V) bisected on the same lattice agree when at most one step apart."""
    step = 2 * insitu.MC_BRACKET / 2 ** insitu.MC_STEPS
    return abs(a - b) <= step * (1 + 1e-6)


def previous_load(f, dst):
    """The array load as the previous method wrote it: one instance per dummy gate."""
    devs = slice_mod.devices(f.image(), f.sizes)
    out = [f".subckt {array_load.SUBCKT} vdd vss {' '.join(slice_mod.CONTROL)}"]
    for line in slice_mod.CONTROL:
        out += [d.spice() for d in array_load.extra_gates(line, devs, f.sizes)]
        out.append(f"Cw_{line} {line} vss {array_load.wire_c(f.sizes) * 1e15:.4g}f")
    out.append(f".ends {array_load.SUBCKT}")
    dst.write_text("\n".join(out) + "\n")
    return dst


def previous_bench(f, corner, rundir):
    """The in-situ bench of the flow's C-only netlist, the previous way."""
    sizes = json.loads(json.dumps(f.sizes))
    sizes["timing"]["tmax"] = sizes["timing"]["step"]
    rundir.mkdir(parents=True, exist_ok=True)
    load = previous_load(f, rundir / "array_load_previous.spice")
    net = rc.corner_netlist(f.pex_netlist(kind="c"), rundir, f.spec, corner)
    return insitu.Bench(net, load, slice_mod.TOP, array_load.SUBCKT, sizes,
                        f.expected_levels(), slice_mod.SPINE.mux, slice_mod.SPINE.rows,
                        f.spec["supply_v"], sizes["timing"]["c_out"], slice_mod.CONTROL, rundir)


@pytest.fixture(scope="module")
def previous_mc(flow, tmp_path_factory):
    """{corner: [per-seed pair results]} of the first TIE_SEEDS seeds, bisected the previous
    way at the flow's Monte Carlo corners of the short form (typical and the margin's worst)."""
    f, _ = flow
    seeds = f.seeds[:TIE_SEEDS]
    root = tmp_path_factory.mktemp("previous_mc")

    def one(c):
        p, t = c
        b = previous_bench(f, p, root / f"{p}_{t}")
        runs = b.trips("offset", p, t, seeds=seeds, centre=f.nominal_offsets(p, t),
                       bracket=insitu.MC_BRACKET, steps=insitu.MC_STEPS)
        return c, [pairs for _, pairs in runs]
    with ThreadPoolExecutor(len(f.mc_corners)) as ex:
        return dict(ex.map(one, f.mc_corners))


def test_monte_carlo_corners_are_typical_and_the_margins_worst(flow):
    f, _ = flow
    worst = check.parse_worst(xcheck.LONG_REPORT.read_text()).get("margin")
    want = {tuple(conditions.TYPICAL)} | ({(worst.split("/")[0], int(worst.split("/")[1]))}
                                          if worst and "/" in worst else set())
    assert want <= set(f.mc_corners)


def test_fast_trip_points_agree_with_the_previous_method_seed_by_seed(flow, previous_mc):
    """Each pair's offset at each fixed seed: the fast bench's within one bisection step of the
    previous method's (both bisect the same lattice about the nominal offset; a step is the
    resolution either can tell), and the gaps within the cross-check tolerance."""
    f, _ = flow
    for (p, t), prev in previous_mc.items():
        fast = json.loads(f.path("mc", f"{p}_{t}", "insitu.json").read_text())["seeds"]
        assert len(prev) == TIE_SEEDS
        for k, (a, b) in enumerate(zip(fast[:TIE_SEEDS], prev)):
            assert set(a) == set(b)
            for n in a:
                assert within_one_step(a[n]["offset"], b[n]["offset"]), (p, t, k, n, a[n], b[n])
                assert abs(a[n]["gap"] - b[n]["gap"]) <= TOL * max(abs(a[n]["gap"]),
                                                                   abs(b[n]["gap"])), (p, t, k, n)


def test_fast_margin_agrees_with_the_previous_method_on_the_same_seeds(flow, previous_mc):
    """The margin formed from the same seeds both ways agrees within the cross-check rule."""
    f, _ = flow
    lim = SPEC["rows"]["margin"]["limit"]
    for (p, t), prev in previous_mc.items():
        fast = json.loads(f.path("mc", f"{p}_{t}", "insitu.json").read_text())["seeds"]
        a = 1e3 * insitu.margin(fast[:TIE_SEEDS])[0]
        b = 1e3 * insitu.margin(prev)[0]
        assert xcheck.agree(a, b, floor=lim), (p, t, a, b)


def test_the_seed_by_seed_rule_just_inside_and_just_past():
    """One bisection step apart passes, a hair more fails, in either order."""
    step = 2 * insitu.MC_BRACKET / 2 ** insitu.MC_STEPS
    for a, b in ((0.0, step), (step, 0.0), (-0.01, -0.01 + step)):
        assert within_one_step(a, b)
    for a, b in ((0.0, 1.01 * step), (1.01 * step, 0.0)):
        assert not within_one_step(a, b)
