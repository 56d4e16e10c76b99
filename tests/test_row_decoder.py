"""The row decoder with its word-line drivers (agquar/array/row_decoder.py): one instance list
behind the netlist and the layout, the interface (port order, word-line pins on the right edge
at the array's word-line y, the other pins on the bottom and left edges), its sizes refused
when bad, its sign-off (both DRC decks, netgen LVS with pins and sizes; a copy with two
word-line pins swapped fails LVS, tests/damages/swap_wordline_pins.py), and a functional
transient of the schematic netlist at tt 27 C.

The tools run here on one small block: Magic and KLayout one fixed script each, netgen one
comparison, ngspice one transient with a fixed tstop and step under the count limits of
agquar.benches.ngspice (no limit by seconds anywhere).
"""
from __future__ import annotations

import copy
import importlib.util
import re
import shutil
from pathlib import Path

import klayout.db as db
import pytest
import yaml

from agquar.array import row_decoder as rd
from agquar.array.cell_array import wordline_y
from agquar.benches import ngspice
from agquar.cells import primitives as pr
from agquar.design import sizes as sizes_mod
from agquar.design.sizes import SizesError
from agquar.process import sky130 as P
from agquar.spec.conditions import VDD

SIZES = sizes_mod.load()
RAW = yaml.safe_load(sizes_mod.SIZES_YAML.read_text())
DAMAGE = Path(__file__).parent / "damages" / "swap_wordline_pins.py"
INTERFACE_PORTS = ("vdd vss vdd_dec vdd_wl ra0 ra1 ra2 ra3 wl_en " +
               " ".join(f"wl{r}" for r in range(16))).split()


def damage_module():
    spec = importlib.util.spec_from_file_location("swap_wordline_pins", DAMAGE)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    return rd.build(tmp_path_factory.mktemp("row_decoder"), SIZES)


def read(gds):
    ly = db.Layout()
    ly.read(str(gds))
    (top,) = ly.top_cells()
    return ly, top


def pins_on(ly, cell, layer):
    """label text -> the pin box (layer/16) under it, for every label on `layer` over a pin
    shape (the others name internal nets); every pin shape carries exactly one label."""
    boxes = [s.box for s in cell.shapes(ly.layer(*P.PIN[layer])).each()]
    out = {}
    for s in cell.shapes(ly.layer(*P.LABEL[layer])).each():
        at = s.text.trans.disp
        under = [b for b in boxes if b.contains(at)]
        if not under:
            continue
        assert len(under) == 1 and s.text.string not in out, s.text.string
        out[s.text.string] = under[0]
    assert sorted(out.values()) == sorted(boxes)
    return out


# ------------------------------------------------------------------ interface and one graph
def test_ports_are_the_interface_in_order():
    assert rd.PORTS == INTERFACE_PORTS
    head = next(l for l in rd.netlist(SIZES).splitlines() if l.startswith(".subckt"))
    assert head.split()[1:] == [rd.TOP] + INTERFACE_PORTS


def test_the_layout_draws_every_device_of_the_netlist(built):
    """One instance list behind both views: the gates drawn (poly over diff) are the netlist's
    devices, W x L for W x L, none missing and none extra."""
    _, gds = built
    ly, cell = read(gds)
    poly = db.Region(cell.begin_shapes_rec(ly.layer(*P.DRAWING["poly"])))
    diff = db.Region(cell.begin_shapes_rec(ly.layer(*P.DRAWING["diff"])))
    got = sorted((p.bbox().height(), p.bbox().width()) for p in (poly & diff).each())
    want = sorted((pr.nm(d.w), pr.nm(d.l)) for d in rd.devices(SIZES))
    assert got == want
    text = rd.netlist(SIZES)
    for d in rd.devices(SIZES):
        assert d.spice() in text


def test_the_block_is_static_cmos_of_the_two_lvt_models():
    devs = rd.devices(SIZES)
    assert {d.model for d in devs} == {"nfet_01v8_lvt", "pfet_01v8_lvt"}
    for d in devs:
        series = d.s.endswith("_x")            # the inner device of a series pair
        if d.model.startswith("pfet"):
            assert d.b == "vdd" and d.l >= 0.35, d
            assert series or d.s in ("vdd_dec", "vdd_wl"), d
        else:
            assert d.b == "vss" and (series or d.s == "vss"), d
    # only the word-line inverters' pfets source from vdd_wl
    for d in devs:
        assert (d.s == "vdd_wl") == (d.model.startswith("pfet") and "_drv_" in d.name), d


def test_wordline_pins_sit_at_the_arrays_wordline_y_on_the_right_edge(built):
    _, gds = built
    ly, cell = read(gds)
    edge = cell.bbox()
    assert edge.right == 0
    pins = pins_on(ly, cell, "met2")
    m2 = db.Region(cell.begin_shapes_rec(ly.layer(*P.DRAWING["met2"]))).merged()
    for r in range(16):
        box = pins[f"wl{r}"]
        assert box.right == edge.right, r
        assert box.center().y == wordline_y(r) and box.height() == 260, r
        line = [p.bbox() for p in m2.each() if p.bbox().contains(box.center())]
        assert len(line) == 1 and line[0].right == edge.right and line[0].height() == 260, r
    # nothing else is a pin at the right edge
    others = [n for n, b in pins.items() if b.right == edge.right and not n.startswith("wl")]
    assert others == []


def test_the_other_pins_sit_on_the_bottom_or_the_left_edge(built):
    _, gds = built
    ly, cell = read(gds)
    edge = cell.bbox()
    pins = pins_on(ly, cell, "met1") | pins_on(ly, cell, "met2")
    assert set(pins) == set(rd.PORTS)
    for name in rd.PORTS:
        if not name.startswith("wl") or name == "wl_en":
            b = pins[name]
            assert b.bottom == edge.bottom or b.left == edge.left, name


# ------------------------------------------------------------------ sizes
def with_entry(key, value):
    s = copy.deepcopy(RAW)
    if value is None:
        del s["row_decoder"][key]
    else:
        s["row_decoder"][key] = value
    return s


def accepted(raw):
    s = sizes_mod.validate(raw)
    rd.instances(s)                      # the pitch's own check
    return s


H_UM = rd.H / 1000
STEP = P.GRID


@pytest.mark.parametrize("key, inside, past", [
    ("row_n_w", H_UM, H_UM + STEP),        # a finger no taller than the tile's diff
    ("wl_p_w", H_UM, H_UM + STEP),
    ("row_n_w", 0.42, 0.42 - STEP),        # difftap.2 / the model's bin
    ("addr_n_w", 0.42, 0.42 - STEP),
    ("l_p", 0.35, 0.35 - STEP),            # pfet_01v8_lvt's smallest L
    ("l_n", 0.15, 0.15 - STEP),
    ("wl_p_nf", 1, 0),                     # a whole finger count
])
def test_a_size_just_past_its_limit_is_refused_and_one_just_inside_drawn(key, inside, past):
    accepted(with_entry(key, inside))
    with pytest.raises(SizesError, match=key):
        accepted(with_entry(key, past))


@pytest.mark.parametrize("key, value", [("wl_p_nf", 2.5), ("wl_p_nf", True), ("row_p_w", "1.0"),
                                        ("row_p_w", float("nan")), ("row_n_w", 1.002),
                                        ("row_n_w", None), ("wl_load_ff", -80.0)])
def test_a_bad_sizes_entry_is_refused(key, value):
    with pytest.raises(SizesError, match=key):
        accepted(with_entry(key, value))


def test_no_row_decoder_section_is_refused():
    s = copy.deepcopy(RAW)
    del s["row_decoder"]
    with pytest.raises(SizesError, match="row_decoder"):
        sizes_mod.validate(s)
    with pytest.raises(SizesError, match="row_decoder"):
        rd.check_sizes({})


def test_bad_sizes_write_nothing_and_clear_an_earlier_result(tmp_path):
    rd.build(tmp_path, SIZES)
    bad = sizes_mod.validate(with_entry("row_n_w", 1.0))
    bad["row_decoder"]["row_n_w"] = H_UM + STEP
    with pytest.raises(SizesError):
        rd.build(tmp_path, bad)
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------ sign-off
def test_drc_clean_in_both_decks_and_lvs_matches_with_pins_and_sizes(built, tmp_path):
    from agquar.signoff.drc import run_drc
    from agquar.signoff.lvs import run_lvs
    sch, gds = built
    drc = run_drc(gds, rd.TOP, tmp_path / "drc")
    assert drc.clean and drc.klayout_total == 0 and drc.magic_total == 0, drc.summary()
    assert drc.klayout_categories >= 100
    lvs = run_lvs(gds, rd.TOP, sch, tmp_path / "lvs", ports=rd.PORTS)
    assert lvs.passed, lvs.summary()
    n = len(rd.devices(SIZES))
    assert lvs.devices[0] == lvs.devices[1] > 0 and n >= lvs.devices[1]


def test_two_swapped_wordline_pins_fail_lvs_and_the_undamaged_copy_passes(built, tmp_path):
    from agquar.signoff.lvs import run_lvs
    assert DAMAGE.read_text().startswith('"""Deliberate test bug: ')
    sch, gds = built
    mod = damage_module()
    copy_ok, copy_bad = tmp_path / "copy.gds", tmp_path / "swapped.gds"
    shutil.copyfile(gds, copy_ok)
    said = mod.swap(copy_ok, copy_bad)
    assert "wl3" in said and "wl4" in said
    ly, cell = read(copy_bad)
    pins = pins_on(ly, cell, "met2")
    assert pins["wl3"].center().y == wordline_y(4) and pins["wl4"].center().y == wordline_y(3)
    bad = run_lvs(copy_bad, rd.TOP, sch, tmp_path / "lvs_bad", ports=rd.PORTS)
    assert not bad.passed and not bad.pins_matched, bad.summary()
    ok = run_lvs(copy_ok, rd.TOP, sch, tmp_path / "lvs_ok", ports=rd.PORTS)
    assert ok.passed, ok.summary()


def test_the_damage_stops_when_its_target_is_missing(built, tmp_path):
    mod = damage_module()
    _, gds = built
    with pytest.raises(mod.DamageError, match="wl99"):
        mod.swap(gds, tmp_path / "x.gds", pair=("wl3", "wl99"))
    assert not (tmp_path / "x.gds").exists()


# ------------------------------------------------------------------ function (schematic, tt 27)
PER, EDGE, T_EN, T_OFF = 4.0, 0.05, 1.0, 0.2      # ns: step, edges, wl_en rise, wl_en fall early
# every address with wl_en pulsed high inside its step; then wl_en held low while the address
# moves (15 held: the last line falls; then 5, 10, 0: every bit toggles)
STEPS = [(a, True) for a in range(16)] + [(a, False) for a in (15, 5, 10, 0)]
QUIET = 17           # from this step on wl_en has long been low: the glitch window
TSTEP = 0.05         # ns, print step and largest time step (0.02 ns ended in a 1e-23 s step)
HIGH, LOW = 0.9 * VDD, 0.1 * VDD      # a selected line within 10 % of vdd_wl, the others of vss


def _pwl(levels):
    pts = [f"0 {levels[0]:g}"]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [f"{i * PER:g}n {levels[i - 1]:g}", f"{i * PER + EDGE:g}n {levels[i]:g}"]
    return " ".join(pts)


def function_deck(netlist, sizes):
    tstop = len(STEPS) * PER
    lines = [f'* row decoder: every address, then wl_en low while the address moves',
             f'.lib "{ngspice.model_lib()}" tt', f'.include "{netlist}"', ".temp 27",
             ngspice.count_limits()]
    lines += [f"V{s} {s} 0 {VDD}" for s in ("vdd", "vdd_dec", "vdd_wl")] + ["Vvss vss 0 0"]
    for b in range(4):
        lines.append(f"Vra{b} ra{b} 0 PWL({_pwl([VDD * ((a >> b) & 1) for a, _ in STEPS])})")
    en = ["0 0"]
    for i, (_, on) in enumerate(STEPS):
        if on:
            t0, t1 = i * PER + T_EN, (i + 1) * PER - T_OFF
            en += [f"{t0:g}n 0", f"{t0 + EDGE:g}n {VDD}", f"{t1:g}n {VDD}", f"{t1 + EDGE:g}n 0"]
    lines.append(f"Vwl_en wl_en 0 PWL({' '.join(en)})")
    lines.append(f"Xdec {' '.join(rd.PORTS)} {rd.TOP}")
    load = sizes["row_decoder"]["wl_load_ff"]
    lines += [f"Cwl{r} wl{r} 0 {load}f" for r in range(16)]
    for i in range(len(STEPS)):                # each line just before wl_en would fall
        t = (i + 1) * PER - T_OFF - 0.1
        lines += [f".meas tran v_{i}_{r} find v(wl{r}) at={t:g}n" for r in range(16)]
    lines += [f".meas tran m_{r} max v(wl{r}) from={QUIET * PER:g}n to={tstop:g}n"
              for r in range(16)]
    lines += [".control", "set num_threads=1", ngspice.tran_cap(tstop, TSTEP),
              f"tran {TSTEP}n {tstop:g}n 0 {TSTEP}n", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


MEAS = re.compile(r"^(v_\d+_\d+|m_\d+)\s*=\s*(\S+)", re.M)


def measured(log):
    """Every measurement of the deck; one missing or unparsed is a run error."""
    got = {}
    for name, val in MEAS.findall(log):
        try:
            got[name] = float(val)
        except ValueError:
            raise ngspice.BenchError(f"unparsed measurement {name} = {val!r}") from None
    want = [f"v_{i}_{r}" for i in range(len(STEPS)) for r in range(16)] + \
        [f"m_{r}" for r in range(16)]
    missing = [n for n in want if n not in got]
    if missing:
        raise ngspice.BenchError(f"measurements missing from the log: {missing[:5]}")
    return got


def judge(v):
    """Failures: at each step exactly the addressed line high when wl_en is, every other line
    low; with wl_en low no line ever above LOW (the highest line over the window judged)."""
    bad = []
    for i, (a, on) in enumerate(STEPS):
        for r in range(16):
            x = v[f"v_{i}_{r}"]
            if on and r == a:
                if not x > HIGH:
                    bad.append(f"step {i} (address {a}): wl{r} {x:g} V, not high")
            elif not x < LOW:
                bad.append(f"step {i} (address {a}, wl_en {'high' if on else 'low'}): "
                           f"wl{r} {x:g} V, not low")
    worst = max(range(16), key=lambda r: v[f"m_{r}"])
    if not v[f"m_{worst}"] < LOW:
        bad.append(f"wl_en low: wl{worst} rose to {v[f'm_{worst}']:g} V")
    return bad


def ideal():
    v = {f"v_{i}_{r}": (VDD if on and r == a else 0.0)
         for i, (a, on) in enumerate(STEPS) for r in range(16)}
    return v | {f"m_{r}": 0.001 for r in range(16)}


def test_one_word_line_per_address_and_none_with_wl_en_low(tmp_path):
    run = tmp_path / "function"
    run.mkdir()
    net = run / f"{rd.TOP}.spice"
    net.write_text(rd.netlist(SIZES))
    log = ngspice.run(function_deck(net.name, SIZES), run, "function")
    v = measured(log)
    assert judge(v) == []
    assert judge(ideal()) == []


@pytest.mark.parametrize("line", [0, 15])
def test_the_judge_fails_one_glitching_line_wherever_it_is(line):
    """Unequal lines in both orders: the one that rose is caught first or last in the list,
    and a min in place of the max would miss it."""
    v = ideal()
    v[f"m_{line}"] = 0.5
    assert judge(v) == [f"wl_en low: wl{line} rose to 0.5 V"]


@pytest.mark.parametrize("case", ["two_high", "none_high", "wrong_line", "nan"])
def test_the_judge_fails_a_wrong_selection(case):
    v = ideal()
    if case == "two_high":
        v["v_3_4"] = VDD
    elif case == "none_high":
        v["v_3_3"] = 0.6
    elif case == "wrong_line":
        v["v_3_3"], v["v_3_12"] = 0.0, VDD
    else:
        v["v_3_3"] = float("nan")
    assert judge(v)


@pytest.mark.parametrize("how", ["missing", "word"])
def test_a_garbled_log_is_a_run_error(how):
    text = "\n".join(f"{k} = {x}" for k, x in ideal().items())
    text = text.replace("v_7_7 = ", "v_7_7 = word" if how == "word" else "gone = ")
    with pytest.raises(ngspice.BenchError):
        measured(text)
