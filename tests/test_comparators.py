"""Comparators (cmp_lvt, cmp_nvt) and the Gray decoder at transistor level, short form: each cell
alone, netlisted from its xschem schematic with agquar/design/sizes.yaml.

Runs ngspice (at most three at a time, one thread each).  Corners and supply are the spec's
(agquar/spec/conditions.py): the short corners.  The comparators' offsets, decision time and
kickback are measured where they work, in the read path of the extracted slice
(agquar/benches/insitu.py, the flow's cmp and mc stages, tests/test_insitu.py); here each cell
must decide +-20 mV at the extreme common modes of its reference, hold t while sae is low, and
keep its ports and sizes.  Each ngspice run has its own folder (cmp_offset.run_folder); a bench
whose log is missing, cut short or garbled raises, never passes (the tests at the end garble the
logs of these very runs).
"""
from __future__ import annotations

import copy
import math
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
        assert math.isfinite(r["glitch_mV"]), r["glitch_mV"]      # measured: never a default 0
        assert r["glitch_mV"] < 0.25 * conditions.VDD * 1e3, r["glitch_mV"]


def test_sense_of_t(tran):
    """t = 1 exactly in the cycles where the data line (inn) is below the reference (inp)."""
    r = tran[("cmp_lvt", *TYPICAL)][0]
    for cyc, sign in zip(r["cycles"], cb.PATTERN):
        assert (cyc["t"] > conditions.VDD / 2) == (sign < 0)
        assert (cyc["tb"] > conditions.VDD / 2) == (sign > 0)


# ---------------------------------------------------------------- decoder

@pytest.fixture(scope="module")
def dec(rundir, sizes):
    """The decoder's transient at every short corner, side by side (one folder a run)."""
    def work(c):
        return c, cb.decoder_tran(*c, rundir / "dec", sizes=sizes)
    with ThreadPoolExecutor(JOBS) as ex:
        return dict(ex.map(work, [tuple(c) for c in CORNERS]))


@pytest.mark.parametrize("corner,temp", CORNERS)
def test_gray_decoder(dec, corner, temp):
    r = dec[(corner, temp)]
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


# ---------------------------------------------------------------- a bench that cannot run fails
def tran_log(rundir, cell, corner, temp):
    """The log of the `tran` fixture's run of `cell` at a corner, from the run's own folder."""
    name = f"tran_{cell}_{corner}_{temp}"
    return (cb.run_folder(rundir / "tran", name) / f"{name}.log").read_text()


def dec_log(rundir, corner, temp):
    name = f"dec_{corner}_{temp}"
    return (cb.run_folder(rundir / "dec", name) / f"{name}.log").read_text()


def transient_of(log, cell="cmp_lvt"):
    return cb.transient_results(log, cell, *TYPICAL, cb.cms_for(cell, "ext"), 0.02, "garbled")


def test_each_run_has_its_own_folder(tran, dec, rundir):
    """Every transient and decoder run of this module wrote into a folder of its own, holding
    its deck and its log alone."""
    for kind, names in (("tran", [f"tran_{cell}_{c}_{t}" for cell in cb.CELL_REFS
                                  for c, t in CORNERS]),
                        ("dec", [f"dec_{c}_{t}" for c, t in CORNERS])):
        for name in names:
            folder = cb.run_folder(rundir / kind, name)
            assert sorted(p.name for p in folder.iterdir()) == [f"{name}.cir", f"{name}.log"]
        assert sorted(p.name for p in (rundir / kind).iterdir()) == sorted(names)


def test_a_folder_in_use_is_refused(tmp_path):
    folder = cb.run_folder(tmp_path, "busy").resolve()
    cb._IN_USE.add(folder)
    try:
        with pytest.raises(cb.BenchError, match="another run in progress"):
            cb.run_ngspice("* nothing\n.end\n", tmp_path, "busy")
    finally:
        cb._IN_USE.discard(folder)


def test_the_real_logs_parse(tran, dec, rundir):
    """The garbling below starts from logs that parse as they stand."""
    assert len(transient_of(tran_log(rundir, "cmp_lvt", *TYPICAL))) == 2
    assert cb.decoder_results(dec_log(rundir, *TYPICAL), *TYPICAL)["delay_ps"] is not None


def test_a_missing_kit_is_a_run_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(cb.BenchError, match="nokit"):
        cb.tran_deck("cmp_lvt", [1.0], *TYPICAL, subckt=".subckt cmp_lvt a\n.ends\n")


def test_a_missing_ngspice_is_a_run_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(cb.BenchError, match="ngspice not found"):
        cb.run_ngspice("* nothing\n.end\n", tmp_path, "nongspice")


@pytest.mark.parametrize("garble", ["empty", "truncated", "no_done", "error_word", "exit_1"])
def test_a_bad_log_fails_the_run_check(tran, rundir, garble):
    log = tran_log(rundir, "cmp_lvt", *TYPICAL)
    cb.check_log(log, 0, "real")                                     # as it stands: passes
    bad, code = {"empty": ("", 0), "truncated": (log[: len(log) // 2], 0),
                 "no_done": (log.replace("AGQ_DONE", ""), 0),
                 "error_word": (log + "\nsingular matrix\n", 0), "exit_1": (log, 1)}[garble]
    with pytest.raises(cb.BenchError):
        cb.check_log(bad, code, "garbled")


def _drop(log, name):
    """The log without the first line that reports measure `name`."""
    lines = log.splitlines()
    k = next(i for i, l in enumerate(lines) if re.match(rf"^\s*{name}\s*=", l))
    return "\n".join(lines[:k] + lines[k + 1:])


def _set(log, name, value):
    """The log with the first report of measure `name` given `value` instead."""
    return re.sub(rf"^(\s*{name}\s*=\s*)\S+", lambda m: m.group(1) + value, log, count=1,
                  flags=re.M)


@pytest.mark.parametrize("garble", ["glitch_missing", "glitch_bglitch_missing", "level_missing",
                                    "hold_missing", "energy_missing", "nan", "unparsed",
                                    "twice", "block_missing"])
def test_a_garbled_transient_log_is_a_run_error(tran, rundir, garble):
    """A glitch, level, hold or charge measure missing, a NaN or unparsed value, a measure given
    twice, or a common mode's block missing: the transient raises (a missing glitch never
    counts 0)."""
    k = cb.repeated_cycles()[0]
    log = tran_log(rundir, "cmp_lvt", *TYPICAL)
    bad = {"glitch_missing": lambda: _drop(log, f"c{k}_gmax"),
           "glitch_bglitch_missing": lambda: _drop(log, f"c{k}_gbmin"),
           "level_missing": lambda: _drop(log, "c2_t"),
           "hold_missing": lambda: _drop(log, "c3_th"),
           "energy_missing": lambda: _drop(log, "q_vdd"),
           "nan": lambda: _set(log, f"c{k}_gmin", "nan"),
           "unparsed": lambda: _set(log, "c1_tb", "1.2e+0x"),
           "twice": lambda: log.replace("AGQ_DONE", "c1_t = 1.0\nAGQ_DONE"),
           "block_missing": lambda: re.sub(r"AGQ_CM 1 \S+", "", log)}[garble]()
    assert bad != log
    with pytest.raises(cb.BenchError):
        transient_of(bad)


def test_a_missing_delay_is_none_and_fails(tran, rundir):
    """A decision whose crossing was not measured leaves the delay None: the check fails."""
    log = tran_log(rundir, "cmp_lvt", *TYPICAL)
    name = next(m.group(1) for m in re.finditer(r"^\s*(c\d+_dt)\s*=", log, re.M))
    r = transient_of(_drop(log, name))[0]
    assert r["delay_ps"] is None


@pytest.mark.parametrize("garble", ["level_missing", "energy_missing", "nan", "unparsed"])
def test_a_garbled_decoder_log_is_a_run_error(dec, rundir, garble):
    log = dec_log(rundir, *TYPICAL)
    bad = {"level_missing": lambda: _drop(log, "s3_q0"),
           "energy_missing": lambda: _drop(log, "e_vdd"),
           "nan": lambda: _set(log, "s2_q1", "nan"),
           "unparsed": lambda: _set(log, "s5_q1", "failed")}[garble]()
    with pytest.raises(cb.BenchError):
        cb.decoder_results(bad, *TYPICAL)


def test_a_missing_decoder_edge_leaves_no_delay(dec, rundir):
    """An output edge not measured: the decoder's delay is None (its check fails), not the
    greatest of the others."""
    k, q = cb.decoder_edges()[-1]
    r = cb.decoder_results(_drop(dec_log(rundir, *TYPICAL), f"d{k}_{q}"), *TYPICAL)
    assert r["delay_ps"] is None and r["untimed"] == [f"d{k}_{q}"]


@pytest.mark.parametrize("log, match", [
    ("AGQ_SAEMIN 1 3.05e-09\nAGQ_SAEMIN -1 2e-10\nAGQ_DONE\n", "limit"),
    ("AGQ_SAEMIN 1 nan\nAGQ_SAEMIN -1 2e-10\nAGQ_DONE\n", "finite"),
    ("AGQ_SAEMIN 1 2e-10\nAGQ_DONE\n", "each direction"),
    ("AGQ_SAEMIN 1 2e-10\nAGQ_SAEMIN 1 2e-10\nAGQ_SAEMIN -1 2e-10\nAGQ_DONE\n",
     "each direction")])
def test_the_sae_search_at_its_limit_or_garbled_is_a_run_error(monkeypatch, tmp_path, log, match):
    monkeypatch.setattr(cb, "run_ngspice", lambda deck, rundir, name: log)
    monkeypatch.setattr(cb, "sae_deck", lambda *a, **k: "")
    with pytest.raises(cb.BenchError, match=match):
        cb.sae_min_width("cmp_lvt", 0.95, *TYPICAL, tmp_path)


def test_a_sigma_needs_two_seeds():
    with pytest.raises(cb.BenchError):
        cb._stats([0.001])
    assert cb._stats([0.001, 0.003])["sigma_mV"] == pytest.approx(1e3 * math.sqrt(2e-6))


# ---------------------------------------------------------------- the summary's reductions
def _t(cell, corner, delay, glitch, energy, leak):
    return {"cell": cell, "corner": corner, "temp": 27, "vcm": 1.0, "decisions_ok": True,
            "hold_ok": True, "delay_ps": delay, "glitch_mV": glitch, "energy_dyn_fJ": energy,
            "i_static_nA": leak}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_greatest_in_either_order(order):
    """Unequal inputs given in both orders: every worst value is the greater, and the slowest
    decision's corner is where it was."""
    tran = [_t("cmp_lvt", "ss", 900.0, 3.0, 250.0, 40.0), _t("cmp_lvt", "ff", 500.0, 1.0, 200.0, 90.0),
            _t("cmp_nvt", "tt", 700.0, 2.0, 220.0, 30.0)][::order]
    mc = [{"cell": "cmp_lvt", "sigma_mV": 9.0, "worst_abs_mean_plus_3sigma_mV": 30.0},
          {"cell": "cmp_lvt", "sigma_mV": 12.0, "worst_abs_mean_plus_3sigma_mV": 25.0}][::order]
    sae = [{"cell": "cmp_lvt", "sae_min_ps": 300.0}, {"cell": "cmp_lvt", "sae_min_ps": 450.0}][::order]
    dec = [{"ok": True, "delay_ps": 250.0}, {"ok": True, "delay_ps": 180.0}][::order]
    s = cb.summarise(mc, tran, sae, dec, ("tt", 27))["cmp_lvt"]
    assert s["worst_delay_ps"] == 900.0 and s["worst_delay_at"] == "ss/27"
    assert s["worst_glitch_mV"] == 3.0 and s["energy_dyn_fJ_max"] == 250.0
    assert s["i_static_nA_max"] == 90.0 and s["worst_sae_min_ps"] == 450.0
    assert s["worst_sigma_mV"] == 12.0 and s["worst_abs_mean_plus_3sigma_mV"] == 30.0
    assert cb.summarise(mc, tran, sae, dec, ("tt", 27))["gray_dec"]["worst_delay_ps"] == 250.0


@pytest.mark.parametrize("order", [1, -1])
def test_an_untimed_decision_leaves_no_worst_and_a_nan_raises(order):
    tran = [_t("cmp_lvt", "ss", None, 3.0, 250.0, 40.0), _t("cmp_lvt", "ff", 500.0, 1.0, 200.0, 90.0)]
    s = cb.summarise([], tran[::order], [], [], ("tt", 27))["cmp_lvt"]
    assert s["worst_delay_ps"] is None and s["untimed_at"] == ["ss/27"]
    tran[1]["glitch_mV"] = float("nan")
    with pytest.raises(cb.BenchError):
        cb.summarise([], tran[::order], [], [], ("tt", 27))
    dec = [{"ok": True, "delay_ps": None}, {"ok": True, "delay_ps": 180.0}][::order]
    assert cb.summarise([], [], [], dec, ("tt", 27))["gray_dec"]["worst_delay_ps"] is None


# ---------------------------------------------------------------- the benches' own reductions
def synthetic_tran(delays_ps, glitches_mv, cms=(1.0,)):
    """A transient log: every decision right and held, the toggling cycles' delays and the
    repeated cycles' glitches as given (in cycle order)."""
    vdd = conditions.VDD
    out = ["Circuit: synthetic"]
    for i, cm in enumerate(cms):
        out.append(f"AGQ_CM {i} {cm}")
        d, g = iter(delays_ps), iter(glitches_mv)
        for k in range(1, len(cb.PATTERN) + 1):
            t = vdd if cb.PATTERN[k - 1] < 0 else 0.0
            out += [f"c{k}_t = {t}", f"c{k}_tb = {vdd - t}", f"c{k}_th = {t}"]
            if k > 1 and cb.PATTERN[k - 1] != cb.PATTERN[k - 2]:
                x = next(d) * 1e-12
                out += [f"c{k}_dt = {x}", f"c{k}_dtb = {x}"]
            if k in cb.repeated_cycles():
                e = next(g) * 1e-3
                out += [f"c{k}_gmax = {vdd if t else e}", f"c{k}_gmin = {vdd - e if t else 0.0}",
                        f"c{k}_gbmax = {0.0 if t else vdd}", f"c{k}_gbmin = {0.0 if t else vdd}"]
        out += ["q_vdd = -1e-13", "q_sae = -1e-14", "q_kick_inn = -1e-16", "q_kick_inp = -1e-16",
                "i_static = -1e-8"]
    return "\n".join(out + ["AGQ_DONE", ""])


def _toggling():
    return sum(1 for k in range(2, len(cb.PATTERN) + 1) if cb.PATTERN[k - 1] != cb.PATTERN[k - 2])


@pytest.mark.parametrize("order", [1, -1])
def test_the_transient_takes_the_slowest_decision_and_greatest_glitch(order):
    delays = [500.0 + 100.0 * j for j in range(_toggling())][::order]
    glitches = [1.0 + 2.0 * j for j in range(len(cb.repeated_cycles()))][::order]
    assert len(delays) > 1 and len(glitches) > 1, "the pattern must toggle and repeat twice"
    r = cb.transient_results(synthetic_tran(delays, glitches), "cmp_lvt", *TYPICAL, [1.0], 0.02)[0]
    assert r["decisions_ok"] and r["hold_ok"]
    assert r["delay_ps"] == pytest.approx(max(delays))
    assert r["glitch_mV"] == pytest.approx(max(glitches))


def synthetic_dec(delays_ps):
    vdd = conditions.VDD
    out, d = [], iter(delays_ps)
    for k, L in enumerate(cb.DEC_LEVELS):
        q1, q0 = cb.GRAY[L]
        out += [f"s{k}_q1 = {vdd * q1}", f"s{k}_q0 = {vdd * q0}"]
    for k, q in cb.decoder_edges():
        out.append(f"d{k}_{q} = {k * 2e-9 + 25e-12 + next(d) * 1e-12}")
    return "\n".join(out + ["e_vdd = -1e-13", "AGQ_DONE", ""])


@pytest.mark.parametrize("order", [1, -1])
def test_the_decoder_takes_its_slowest_edge(order):
    delays = [100.0 + 10.0 * j for j in range(len(cb.decoder_edges()))][::order]
    r = cb.decoder_results(synthetic_dec(delays), *TYPICAL)
    assert r["ok"] and r["delay_ps"] == pytest.approx(max(delays))


@pytest.mark.parametrize("rise, fall", [(2e-10, 3e-10), (3e-10, 2e-10)])
def test_the_shortest_sae_pulse_is_the_longer_of_both_directions(monkeypatch, tmp_path, rise, fall):
    log = f"AGQ_SAEMIN 1 {rise}\nAGQ_SAEMIN -1 {fall}\nAGQ_DONE\n"
    monkeypatch.setattr(cb, "run_ngspice", lambda deck, rundir, name: log)
    monkeypatch.setattr(cb, "sae_deck", lambda *a, **k: "")
    assert cb.sae_min_width("cmp_lvt", 0.95, *TYPICAL, tmp_path)["sae_min_ps"] == pytest.approx(300)


@pytest.mark.parametrize("xs", [[0.004, -0.002, 0.001], [0.001, -0.002, 0.004]])
def test_offset_statistics_in_either_order(xs):
    st = cb._stats(xs)
    assert st["min_mV"] == pytest.approx(-2.0) and st["max_mV"] == pytest.approx(4.0)
    assert st["mean_mV"] == pytest.approx(1.0)
