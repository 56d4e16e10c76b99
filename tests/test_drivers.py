"""Control-line drivers, the 16x16 array's load on them, and the read bench's measurements:
every source of the deck is counted in the energy, every figure comes from a .meas."""
import re
from pathlib import Path

import pytest

from agquar.array import slice as slice_mod
from agquar.array.image import SPINE, read_image
from agquar.benches import array_load, ngspice, read
from agquar.cells import driver
from agquar.design import sizes as sizes_mod
from agquar.process import sky130
from agquar.spec import conditions

SIZES = sizes_mod.load()
CASES = Path(__file__).parent / "cases"
IMAGE = read_image(CASES / "spine.hex", SPINE)


def test_every_control_line_has_a_non_inverting_chain_on_its_own_supply():
    devs = slice_mod.devices(IMAGE, SIZES)
    for line in slice_mod.CONTROL:
        chain = driver.chain(line, SIZES)
        stages = SIZES["drivers"][driver.group_of(line)]
        assert len(stages) % 2 == 0
        outs = {d.d for d in chain}
        assert line in outs and driver.input_pin(line) in {d.g for d in chain}
        pf = [d for d in chain if d.model.startswith("pfet")]
        assert {d.s for d in pf} == {driver.supply(line)} and {d.b for d in pf} == {"vdd"}
        assert all(d.w <= SIZES["drivers"]["finger"] + 1e-9 for d in chain)
        # the fingers add up to the stage's W
        assert sum(d.w for d in pf if d.d == line) == pytest.approx(stages[-1][0], abs=0.01)
        assert all(d in devs for d in chain)                # drawn in the slice
    assert slice_mod.DRIVER_SUPPLIES == ["vdd_wl", "vdd_csel", "vdd_pre", "vdd_rwl", "vdd_sae"]


def test_an_odd_stage_count_is_refused():
    bad = sizes_mod.load()
    bad["drivers"]["sae"] = bad["drivers"]["sae"][:1]
    with pytest.raises(sizes_mod.SizesError, match="even number"):
        sizes_mod.validate(bad)


def test_array_load_brings_each_line_to_the_16x16_arrays_gates():
    devs = slice_mod.devices(IMAGE, SIZES)
    a = SIZES["array16"]
    for line in slice_mod.CONTROL:
        extra = array_load.extra_gates(line, devs, SIZES)
        here = [d for d in devs if d.g == line and not d.name.startswith("drv_")]
        if line.startswith("wl"):          # 16 cells on a word line, the missing ones level 3
            assert len(here) + len(extra) == a["cols"]
            assert {d.w for d in extra} <= {SIZES["cell"]["w"][3]}
        elif line == "rwl":                # the reference cells are all in the slice; the
            tails = [d for d in here if d.name.startswith("cmp_")]      # preamp tails are not
            assert tails and len(extra) == len(tails) * (a["cols"] // SPINE.mux - 1)
            assert all(d.name.startswith("ld_rwl_cmp_") for d in extra)
        else:                              # 8 data columns' worth of the slice's one; the
            data = [d for d in here if not d.name.startswith("ref_")]   # references are shared
            assert len(extra) == len(data) * (a["cols"] // SPINE.mux - 1)
    sae = array_load.extra_gates("sae", devs, SIZES)
    assert len(sae) == 7 * len([d for d in devs if d.g == "sae" and d.name.startswith("cmp")])
    length = (a["cols"] + a["ref_cols"]) * a["pitch"]
    assert array_load.wire_c(SIZES) == pytest.approx(length * sky130.met1_c_per_um(a["wire_w"]))
    text = array_load.subckt(slice_mod.CONTROL, devs, SIZES)
    assert text.count("\nCw_") == len(slice_mod.CONTROL)


def _deck():
    sch = read.Schedule(SIZES["timing"], list(range(8)), 2, 4)
    net = CASES / "ports_only.spice"
    levels = [IMAGE.level(a // 2, a % 2) for a in range(8)]
    return read.deck(net, net, "spine", "array_load", sch, levels, "tt", 27, conditions.VDD,
                     5e-15, slice_mod.CONTROL), sch


def test_every_source_of_the_read_deck_is_counted_in_every_periods_energy():
    deck, sch = _deck()
    sources = [l.split()[0][1:] for l in deck.splitlines()
               if re.match(r"^V\S+ \S+ 0 ", l) and l.split()[1] != "vss"]
    assert set(sources) == set(["vdd", "vdd_cmp"] + slice_mod.DRIVER_SUPPLIES + slice_mod.INPUTS)
    for k in range(len(sch.addresses) + 1):
        meas = [l for l in deck.splitlines() if l.startswith(f".meas tran e_{k}_")]
        counted = {s for s in sources for l in meas if f"i(v{s})" in l}
        assert counted == set(sources), k
        assert all("integ par('-" in l for l in meas)        # delivered energy, one sign


def test_every_figure_comes_from_a_meas_in_the_deck():
    deck, sch = _deck()
    names = re.findall(r"^\.meas tran (\w+)", deck, re.M)
    for i in range(8):
        assert {f"q_{i}_q1", f"q_{i}_q0", f"v_{i}_dl"} <= set(names)
    acc = [l for l in deck.splitlines() if l.startswith(".meas tran acc_")]
    assert acc and all("trig v(wl" in l and " rise=1 " in l.split("targ")[0] for l in acc)


def test_word_energy_counts_eight_data_columns_once_each_and_the_drivers_once():
    """The column's vdd and its three comparators' vdd_cmp count once per data column (8), the
    references and the drivers once."""
    m = {"e_0_vdd": 2.0, "e_1_vdd": 0.5, "e_0_in": 0.01, "e_0_vdd_cmp": 0.3}
    m.update({f"e_0_{s}": 0.1 for s in slice_mod.DRIVER_SUPPLIES})
    e = read.word_energy(m, 0, 1, slice_mod.CONTROL, 8)
    assert e == pytest.approx(8 * (2.0 - 0.5 + 0.3) + 0.5 + 5 * 0.1 + 0.01)


LOG = """\
AGQUAR_RUN 3
acc_1_q0            =  3.30e-09 targ=  1.2e-08 trig=  9.0e-09
e_0_vdd             =  1.5e-12 from=  2.0e-09 to=  1.0e-08
Error: measure  acc_2_q1  trig(TARG) : out of interval
 .meas tran acc_2_q1 trig v(wl1) val=0.6 rise=1 td=10n targ v(q1) val=0.6 rise=1 td=10n failed!
acc_2_q1            =   failed
AGQUAR_RUN 4
e_0_vdd             =  1.6e-12 from=  2.0e-09 to=  1.0e-08
"""


def test_collect_reads_each_runs_meas_and_a_failed_one_as_none():
    runs = read.collect(LOG)
    assert [r for r, _ in runs] == ["3", "4"]
    assert runs[0][1] == {"acc_1_q0": 3.3e-9, "e_0_vdd": 1.5e-12, "acc_2_q1": None}
    assert runs[1][1] == {"e_0_vdd": 1.6e-12}


def test_only_named_measurements_may_fail():
    lines = LOG.splitlines()
    assert all(ngspice._meas_failure(l, ("acc_",)) for l in lines[3:6])
    assert not any(ngspice._meas_failure(l, ("v_",)) for l in lines[3:6])
    assert not ngspice._meas_failure("Error: singular matrix", ("acc_",))
