"""The benches' checks that must not pass when they cannot run, and their reductions, without a
simulator: the read bench's .meas results (agquar/benches/read.py), the interconnect corner's
scaling (rc.py) and the read column bench (column_dc.py).

Each check gets a garbled or missing input (a run error, never a pass or a zero), one item
failing among passing ones, and each reduction unequal inputs in both orders (a swapped min and
max fails)."""
import math
from pathlib import Path

import numpy as np
import pytest

from agquar.array import slice as slice_mod
from agquar.benches import column_dc, ngspice, rc, read
from agquar.cells import comparator, driver

CASES = Path(__file__).parent / "cases"
VDD = 1.2
LEVELS = [0, 1, 2, 3, 3, 2, 1, 0]
CONTROLS = slice_mod.CONTROL
LINE_V = {0: 1.19, 1: 0.85, 2: 0.55, 3: 0.29}
REF_V = {"r01": 1.02, "r12": 0.70, "r23": 0.42}
COLUMNS = 8


def schedule():
    return read.Schedule(dict(edge=0.05, step=0.01, tmax=0.1, settle=2, period=8, precharge=2,
                              wl_to_sae=1, sae_width=0.5, sense_at=0.1),
                         list(range(len(LEVELS))), 2, 4)


def meas(levels=LEVELS):
    """The .meas results of a clean read of `levels`: every word right, every bit on time."""
    sch, m = schedule(), {}
    for i, b, _ in read.toggles(levels):
        m[f"acc_{i}_{b}"] = 3e-9
    for i, lvl in enumerate(levels):
        m[f"v_{i}_dl"] = LINE_V[lvl]
        m.update({f"v_{i}_ref_{r}": v for r, v in REF_V.items()})
        m.update({f"q_{i}_{b}": VDD * v for b, v in read.expected_bits(lvl).items()})
    for k in range(len(levels) + 1):
        m.update({f"e_{k}_{s}": 1e-13 for s in read.supplies(CONTROLS) + ["in"]})
    return sch, m


def analyse(m, levels=LEVELS):
    return read.analyse(m, schedule(), levels, VDD, CONTROLS, COLUMNS)


def test_a_clean_read_is_right_and_on_time():
    _, m = meas()
    res = analyse(m)
    assert res["errors"] == 0 and res["access"] == pytest.approx(3.0)
    assert res["gap_min"] == pytest.approx(min(abs(LINE_V[l] - v) for l in LINE_V
                                               for v in REF_V.values()))


# ---------------------------------------------------------------- a missing or unparsed .meas
@pytest.mark.parametrize("name", ["acc_1_q0", "v_3_dl", "v_5_ref_r12", "q_7_q1", "e_2_vdd",
                                  f"e_4_{comparator.SUPPLY}", "e_8_vdd", "e_0_in"])
def test_a_missing_measurement_is_a_run_error(name):
    """A .meas the deck makes that is absent from the results (a deck or log that lost it)
    stops the analysis: a missing access would drop out of the maximum, a missing energy out
    of the sum."""
    _, m = meas()
    assert name in m
    del m[name]
    with pytest.raises(ngspice.BenchError, match=name):
        analyse(m)


@pytest.mark.parametrize("name", ["v_3_dl", "q_2_q0", "e_1_vdd_wl", "acc_1_q0"])
def test_a_nan_measurement_is_a_run_error(name):
    _, m = meas()
    m[name] = float("nan")
    with pytest.raises(ngspice.BenchError, match=name):
        analyse(m)


def test_a_failed_access_measurement_is_an_infinite_access_not_a_pass():
    _, m = meas()
    m["acc_1_q0"] = None                   # ngspice: "failed", the bit never toggled
    assert math.isinf(analyse(m)["access"])


def test_collect_refuses_an_unparsed_value_and_keeps_failed_as_none():
    log = "AGQUAR_RUN 1\nacc_1_q0 = 3.1e-09 targ= 1\nacc_2_q1 = failed\nv_0_dl = 1.1x\n"
    with pytest.raises(ngspice.BenchError, match=r"read.log:4: unparsed"):
        read.collect(log, "read.log")
    (_, m), = read.collect(log.rsplit("v_0_dl", 1)[0])
    assert m == {"acc_1_q0": 3.1e-09, "acc_2_q1": None}


def test_collect_keeps_each_seed_apart_and_a_later_seed_counts():
    """Three seeds: the results stay with their seed, and one word wrong on seed 3 alone (or on
    seed 2 alone) is one error over the seeds."""
    _, good = meas()
    bad = dict(good, q_4_q1=VDD - good["q_4_q1"])        # read 4's upper bit flipped
    for wrong in (1, 2):
        runs = [good if s != wrong else bad for s in range(3)]
        log = "".join(f"AGQUAR_RUN {s + 1}\n" + "".join(f"{k} = {v:.6e}\n"
                                                         for k, v in m.items())
                      for s, m in enumerate(runs))
        got = read.collect(log)
        assert [lbl for lbl, _ in got] == ["1", "2", "3"]
        results = [analyse(m) for _, m in got]
        assert [r["errors"] for r in results] == [int(s == wrong) for s in range(3)]
        assert read.errors_over_seeds(results) == 1


def test_errors_over_seeds_counts_every_seed():
    for errs in ([0, 0, 1], [0, 2, 0], [1, 0, 0], [0, 1, 1]):
        assert read.errors_over_seeds([dict(errors=e) for e in errs]) == sum(errs)


# ---------------------------------------------------------------- the reductions, both orders
def with_gap(m, i, dl):
    return dict(m, **{f"v_{i}_dl": dl})


@pytest.mark.parametrize("small, other", [(2, 5), (5, 2)])
def test_the_smallest_gap_is_the_smallest_read_in_either_order(small, other):
    """Read `small` sits 30 mV from its reference and read `other` 60 mV (both level 2 or 3
    reads, the rest far): the figure is 30 mV whichever read comes first."""
    _, m = meas()
    for i, gap in ((small, 0.030), (other, 0.060)):
        lvl = LEVELS[i]
        ref = REF_V["r12"] if lvl == 2 else REF_V["r23"]     # the reference above the level
        m = with_gap(m, i, ref - gap)
    res = analyse(m)
    assert res["gap_min"] == pytest.approx(0.030)
    assert res["reads"][small]["gap"] == pytest.approx(0.030)


@pytest.mark.parametrize("slow, fast", [(3, 6), (6, 3)])
def test_access_is_the_slowest_read_and_bit_in_either_order(slow, fast):
    _, m = meas()
    bits = {i: [b for j, b, _ in read.toggles(LEVELS) if j == i] for i in (slow, fast)}
    for b in bits[slow]:
        m[f"acc_{slow}_{b}"] = 4.5e-9
    m[f"acc_{slow}_{bits[slow][0]}"] = 5.0e-9                  # one bit slower within the read
    for b in bits[fast]:
        m[f"acc_{fast}_{b}"] = 1.0e-9
    res = analyse(m)
    assert res["access"] == pytest.approx(5.0)
    assert res["reads"][slow]["access"] == pytest.approx(5.0)


@pytest.mark.parametrize("slow_bit", read.BITS)
def test_a_reads_access_is_its_slowest_bit_in_either_order(slow_bit):
    """Level 0 to level 2 (Gray 00 to 11) and back toggle both bits in one read: that read's
    access is its slower bit, whichever bit it is."""
    levels = [0, 2, 0, 2, 0, 2, 0, 2]
    _, m = meas(levels)
    both = [i for i in range(1, len(levels))
            if len([b for j, b, _ in read.toggles(levels) if j == i]) == 2]
    assert both == list(range(1, len(levels)))
    for i in both:
        for b in read.BITS:
            m[f"acc_{i}_{b}"] = 2.0e-9 if b == slow_bit else 1.0e-9
    res = analyse(m, levels)
    assert all(res["reads"][i]["access"] == pytest.approx(2.0) for i in both)
    assert res["access"] == pytest.approx(2.0) and res["errors"] == 0


@pytest.mark.parametrize("high, low", [(1, 6), (6, 1)])
def test_energy_is_the_costliest_read_in_either_order(high, low):
    _, m = meas()
    m[f"e_{high}_vdd"] = 5e-13
    m[f"e_{low}_vdd"] = 0.2e-13
    res = analyse(m)
    assert res["e_word"] == pytest.approx(res["reads"][high]["energy"])
    assert res["e_word"] > max(r["energy"] for i, r in enumerate(res["reads"]) if i != high)


# ---------------------------------------------------------------- every supply in the energy sum
@pytest.mark.parametrize("supply", read.supplies(CONTROLS) + ["in"])
def test_each_supply_counts_in_the_word_energy(supply):
    """One more fJ on one supply alone moves the word's energy by that fJ times its weight (the
    array's vdd and the comparators' once per data column, the rest once); a supply dropped
    from the sum would leave it unmoved."""
    sch, m = meas()
    base = read.word_energy(m, 3, sch.ref_only, CONTROLS, COLUMNS)
    m[f"e_3_{supply}"] += 1e-15
    moved = read.word_energy(m, 3, sch.ref_only, CONTROLS, COLUMNS) - base
    weight = COLUMNS if supply in ("vdd", comparator.SUPPLY) else 1
    assert moved == pytest.approx(weight * 1e-15, rel=1e-6)


def test_the_energy_sum_misses_no_supply_pin_of_the_slice():
    """Every supply pin of the slice (vdd, vdd_*) is one the deck measures; a slice with a pin
    the sum lacks is refused before the run."""
    pins = [p for p in slice_mod.PORTS if p == "vdd" or p.startswith("vdd_")]
    assert set(pins) == set(read.supplies(CONTROLS)), pins
    assert read.uncounted_supplies(slice_mod.PORTS, CONTROLS) == []
    assert read.uncounted_supplies(slice_mod.PORTS + ["vdd_extra"], CONTROLS) == ["vdd_extra"]
    # dropping any one supply from the sum leaves a pin uncounted
    for s in read.supplies(CONTROLS):
        kept = [x for x in read.supplies(CONTROLS) if x != s]
        assert [p for p in pins if p not in kept] == [s]


def test_a_deck_for_a_slice_with_an_uncounted_supply_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "model_lib", lambda: "kit.lib")
    net = tmp_path / "extra.spice"
    text = (CASES / "ports_only.spice").read_text().replace(" vdd_sae ", " vdd_sae vdd_extra ")
    net.write_text(text)
    sch = schedule()
    read.deck(CASES / "ports_only.spice", CASES / "ports_only.spice", "spine", "array_load",
              sch, LEVELS, "tt", 27, VDD, 5e-15, CONTROLS)
    with pytest.raises(ngspice.BenchError, match="vdd_extra"):
        read.deck(net, net, "spine", "array_load", sch, LEVELS, "tt", 27, VDD, 5e-15, CONTROLS)


# ---------------------------------------------------------------- interconnect corners
def test_rc_scales_four_token_lines():
    out = rc.scale_text("* x\nC1 a b 10f\nR2 a b 100\nX1 a b c d nfet w=1 l=1\n+ m=1\n", 1.5, 2.0)
    assert out.splitlines()[1:4] == ["C1 a b 15f", "R2 a b 200", "X1 a b c d nfet w=1 l=1"]


@pytest.mark.parametrize("line, what", [
    ("C1 a b 10f m=2", "four tokens"),
    ("R7 a b", "four tokens"),
    ("C1 a b c=10f", "plain R or C value"),
    ("R1 a b 1e", "plain R or C value"),
    ("R1 a b nan", "plain R or C value"),
])
def test_rc_refuses_a_line_it_would_leave_unscaled(line, what):
    with pytest.raises(rc.RCError, match=rf"pex\.spice:2: .*{what}"):
        rc.scale_text(f"* head\n{line}\nC9 x y 1f\n", 1.1, 1.2, "pex.spice")


def test_rc_refuses_a_continued_rc_line(tmp_path):
    with pytest.raises(rc.RCError, match=r"x\.spice:3: continuation"):
        rc.scale_text("* head\nC1 a b 10f\n+ m=2\n", 1.1, 1.2, "x.spice")


def test_rc_corner_netlist_names_the_file_and_line(tmp_path):
    pex = tmp_path / "x_pex.spice"
    pex.write_text(".subckt x a b\nC1 a b 10f\nR1 a b 100 tc=1\n.ends x\n")
    with pytest.raises(ngspice.BenchError, match=r"x_pex\.spice:3:"):
        rc.corner_netlist(pex, tmp_path / "run", "ss")


# ---------------------------------------------------------------- the read column bench
def column_log(values=None, drop=None, seeds=(1,), temps=(27,)):
    names = [f"v(dl_l{k})" for k in range(4)] + [f"v(ref_{r})" for r in column_dc.REFS] + \
        [f"i(vi_l{k})" for k in range(4)] + [f"i(vi_ref_{r})" for r in column_dc.REFS]
    base = dict(zip(names, [1.19, 0.85, 0.55, 0.27, 1.02, 0.70, 0.42] + [1e-5] * 7))
    out = []
    for s in seeds:
        for t in temps:
            out.append(f"@@ seed {s} temp {t}")
            v = dict(base, **(values or {}).get((s, t), {}))
            out += [f"{n} = {x}" for n, x in v.items() if n != drop]
    return "\n".join(out + ["@@ done"]) + "\n"


def test_column_log_parses_and_finds_the_smallest_gap():
    (r,) = column_dc.parse_log(column_log(), "tt")
    assert r["gap_min_at"] == "l2-r23" and r["gap_min"] == pytest.approx(0.13)


@pytest.mark.parametrize("a, b", [("l2-r23", "r23-l3"), ("r23-l3", "l2-r23")])
def test_column_smallest_gap_in_either_order(a, b):
    """Two gaps made small, one smaller: the result names the smaller, whichever it is."""
    v = {"l2-r23": ("v(dl_l2)", 0.42 + 0.020), "r23-l3": ("v(dl_l3)", 0.42 - 0.020)}
    small, other = v[a], v[b]
    vals = {(1, 27): {small[0]: 0.42 + (0.010 if a == "l2-r23" else -0.010),
                      other[0]: other[1]}}
    (r,) = column_dc.parse_log(column_log(vals), "tt")
    assert r["gap_min_at"] == a and r["gap_min"] == pytest.approx(0.010)


@pytest.mark.parametrize("garble", ["word", "nan", "missing", "miss", "no_end"])
def test_a_garbled_column_log_is_a_run_error(garble):
    text = {"word": column_log({(1, 27): {"v(ref_r12)": "oops"}}),
            "nan": column_log({(1, 27): {"v(dl_l1)": "nan"}}),
            "missing": column_log(drop="v(ref_r23)"),
            "miss": column_log().replace("@@ done", "@@ miss temp 27"),
            "no_end": column_log().replace("@@ done\n", "")}[garble]
    with pytest.raises(column_dc.ColumnBenchError, match=r"column\.log:\d+"):
        column_dc.parse_log(text, "tt", "column.log")


def mc_results(gaps_l1_r12):
    log = column_log({(s, 27): {"v(dl_l1)": 0.70 + g} for s, g in enumerate(gaps_l1_r12, 1)},
                     seeds=range(1, len(gaps_l1_r12) + 1))
    return column_dc.parse_log(log, "tt")


@pytest.mark.parametrize("gaps", [(0.15, 0.05, 0.10), (0.10, 0.15, 0.05), (0.05, 0.10, 0.15)])
def test_mismatch_summary_takes_the_smallest_gap_over_seeds_in_any_order(gaps):
    """A seed other than the first with the smallest gap counts (seeds 1..3 in turn)."""
    (s,) = column_dc.mc_summary(mc_results(gaps)).values()
    assert s["gap_min"] == pytest.approx(0.05) and s["l1-r12"]["min"] == pytest.approx(0.05)
    assert s["l1-r12"]["sigma"] == pytest.approx(float(np.std(gaps, ddof=1)))


def test_mismatch_summary_of_one_seed_is_a_run_error_not_sigma_0():
    with pytest.raises(column_dc.ColumnBenchError, match="1 seed"):
        column_dc.mc_summary(mc_results((0.1,)))


@pytest.mark.parametrize("order", [0, 1])
def test_column_word_energy_is_the_costliest_level_in_either_order(order):
    e = [10.0, 30.0, 20.0, 25.0] if order == 0 else [25.0, 20.0, 30.0, 10.0]
    cycle = dict(branches={**{f"l{k}": dict(energy_fj=v) for k, v in enumerate(e)},
                           **{f"ref_{r}": dict(energy_fj=1.0) for r in column_dc.REFS}})
    we = column_dc.word_energy(cycle, e_cmp_fj=0.0, n_data=8, n_cmp=0)
    assert we["worst_pj"] == pytest.approx((8 * 30.0 + 3.0) / 1e3)


# ---------------------------------------------------------------- the column's transient figures
def fake_tran(monkeypatch, wave):
    """run_tran() on a written waveform instead of ngspice: `wave(t_ns, name)` for each line."""
    monkeypatch.setattr(ngspice, "model_lib", lambda: "kit.lib")

    def run(deck, rd, name, may_fail=()):
        vec = next(l for l in deck.splitlines() if l.strip().startswith("wrdata")).split()[2:]
        t = np.linspace(0.0, 30e-9, 3001)
        cols = [t] + [np.full_like(t, 1e-6) if v.startswith("i(") else wave(t * 1e9, v)
                      for v in vec]
        np.savetxt(Path(rd) / "tran.txt", np.array(cols).T, header=" ".join(["time"] + vec),
                   comments="")
        return ""
    monkeypatch.setattr(ngspice, "run", run)


@pytest.mark.parametrize("dip_first", [True, False])
def test_column_settle_and_extremes_in_either_order(monkeypatch, tmp_path, dip_first):
    """A line that dips to 0.60 V and peaks at 0.90 V after the word line, in either order,
    before settling at 0.75 V: its extremes are those two and its settle time runs to the last
    exit from the 10 mV band, whichever excursion comes last."""
    from agquar.design import sizes as sizes_mod
    sizes = sizes_mod.load()
    t_wl = sizes["timing"]["precharge"] + sizes["timing"]["edge"] / 2
    first, second = (0.60, 0.90) if dip_first else (0.90, 0.60)

    def wave(t, name):
        v = np.full_like(t, 0.75)
        v[(t > t_wl + 1) & (t < t_wl + 2)] = first
        v[(t > t_wl + 4) & (t < t_wl + 5)] = second
        return v
    fake_tran(monkeypatch, wave)
    res = column_dc.run_tran(sizes, "tt", 27, "settle", rundir=tmp_path)
    b = res["branches"]["l0"]
    assert b["v_min_after_wl"] == pytest.approx(0.60) and b["v_max_after_wl"] == pytest.approx(0.90)
    assert b["settle_ns"] == pytest.approx(5.0, abs=0.02)
