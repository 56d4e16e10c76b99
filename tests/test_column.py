"""Read column: level/reference order, numpy model against ngspice, and the planted mid-reference
fault (a damage of a copy of the sizes, tests/faults/column_mid_ref_double_w.py) with its twin
just inside, at the spec's short corners with its short-form mismatch seeds
(agquar/spec/conditions.py)."""
import importlib.util
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from agquar.benches import column_dc, column_model
from agquar.design import sizes as sizes_mod
from agquar.spec import check, conditions

SPEC = check.load_spec()
SHORT = conditions.corners(long=False)
MC = SHORT[:2]
SEEDS = conditions.seeds(long=False)
MARGIN = SPEC["rows"]["margin"]["limit"] / 1e3      # V: the margin row's limit
ORDER = ["l0", "r01", "l1", "r12", "l2", "r23", "l3"]   # falling line voltage
JOBS = max(1, min(3, int(os.environ.get("AGQUAR_JOBS", 3))))   # ngspice runs at a time


def _kit():
    root = os.environ.get("PDK_ROOT")
    lib = Path(root or "/nonexistent") / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not root or not lib.is_file():
        pytest.fail("nokit: PDK_ROOT is not set or has no sky130A model library")
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")


@pytest.fixture(scope="module")
def sizes():
    return sizes_mod.load()


def _run_short(sizes, rundir, seeds=None, corners=SHORT):
    _kit()
    with ThreadPoolExecutor(max_workers=JOBS) as ex:
        runs = ex.map(lambda ct: column_dc.run_dc(sizes, ct[0], [ct[1]], rundir, seeds=seeds,
                                                  name=f"{ct[0]}_{ct[1]}"), corners)
        return [r for rr in runs for r in rr]


def _fault(name):
    """A damage module of tests/faults/ (loaded by path: tests/ is no package)."""
    path = Path(__file__).parent / "faults" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"fault_{name}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    assert mod.__doc__.startswith("Deliberate test bug"), path
    return mod


@pytest.fixture(scope="module")
def nominal(sizes, tmp_path_factory):
    return _run_short(sizes, tmp_path_factory.mktemp("column_dc"))


def _line(r, name):
    return r["levels"][int(name[1])] if name.startswith("l") else r["refs"][name]


def test_levels_ordered_references_between(nominal):
    assert {(r["corner"], r["temp"]) for r in nominal} == set(SHORT)
    for r in nominal:
        v = [_line(r, n) for n in ORDER]
        assert all(a > b for a, b in zip(v, v[1:])), f"{r['corner']} {r['temp']}: {dict(zip(ORDER, v))}"
        assert r["gap_min"] > MARGIN + 0.05, f"{r['corner']} {r['temp']}: gap {r['gap_min']:.3f} V"
        assert r["levels"][0] > conditions.VDD - 0.05                 # level 0 holds vdd
        # comparator common-mode windows the references are sized for
        assert 0.95 <= r["refs"]["r01"] <= 1.15
        assert 0.65 <= r["refs"]["r12"] <= 0.85
        assert 0.35 <= r["refs"]["r23"] <= 0.60


def test_order_holds_for_mismatch_seeds(sizes, tmp_path_factory):
    res = _run_short(sizes, tmp_path_factory.mktemp("column_mc"), seeds=SEEDS, corners=MC)
    assert len(res) == len(MC) * len(SEEDS)
    assert len({round(r["levels"][1], 6) for r in res}) > 1          # mismatch is really on
    for r in res:
        v = [_line(r, n) for n in ORDER]
        assert all(a > b for a, b in zip(v, v[1:])), f"seed {r['seed']} {r['corner']}: {v}"
        assert r["gap_min"] > MARGIN


def test_numpy_model_within_15_percent(sizes, nominal):
    cmp = column_model.compare(nominal, sizes)
    assert cmp["passed"], f"worst {100 * cmp['worst_rel_err']:.1f} % at {cmp['worst_at']}"
    assert cmp["worst_rel_err"] <= 0.15
    # the model is a real solve, not a copy: it responds to a size change on its own
    bigger = dict(sizes, cell=dict(sizes["cell"], w={1: 0.42, 2: 1.01, 3: 5.6}))
    m0 = column_model.predict(sizes, *conditions.TYPICAL)
    m1 = column_model.predict(bigger, *conditions.TYPICAL)
    assert m1["levels"][3] < m0["levels"][3] - 0.02


@pytest.mark.parametrize("twin", [False, True], ids=["fault", "twin_just_inside"])
def test_planted_fault_mid_reference_double_w_breaks_margin(sizes, tmp_path_factory, twin):
    """The damaged copy's ref_r12 cell at twice its W takes the column's smallest gap under the
    margin limit next to ref_r12; its twin (one grid step wider) stays above it at every
    corner.  The bench itself has no fault setting."""
    fault = _fault("column_mid_ref_double_w")
    damaged = fault.sizes_copy(sizes, twin=twin)
    assert damaged["ref"]["r12"]["w"] != sizes["ref"]["r12"]["w"]
    assert sizes["ref"]["r12"]["w"] == sizes_mod.load()["ref"]["r12"]["w"]   # a copy only
    deck = column_dc.dc_deck(damaged, "tt", [27], lib="kit.lib")
    assert f"W={damaged['ref']['r12']['w']:g} " in next(
        l for l in deck.splitlines() if l.startswith("Xref_r12_cell"))
    res = _run_short(damaged, tmp_path_factory.mktemp("column_fault"))
    worst = min(r["gap_min"] for r in res)
    if twin:
        assert worst > MARGIN, f"the twin leaves {1e3 * worst:.1f} mV"
    else:
        assert worst < MARGIN, f"doubled ref_r12 still leaves {1e3 * worst:.1f} mV"
        assert all(r["gap_min_at"] in ("l1-r12", "r12-l2") for r in res)


def test_the_column_bench_has_no_fault_setting():
    import inspect
    assert not hasattr(column_dc, "FAULTS")
    for fn in (column_dc.branches, column_dc.dc_deck, column_dc.run_dc, column_dc.dc_corners):
        assert not {"ref_scale", "fault"} & set(inspect.signature(fn).parameters), fn
    with pytest.raises(SystemExit):
        column_dc.main(["dc", "--fault", "r12x2"])


def test_sizes_validation_rejects_out_of_bin(sizes, tmp_path):
    import yaml
    base = yaml.safe_load(sizes_mod.SIZES_YAML.read_text())
    for sec, key, val in [("load", "l", 0.95), ("precharge", "l", 0.3), ("cell", "w1", 0.3),
                          ("ref", "r01_w", 0.5), ("ref", "r12_w", 1.5), ("mux", "l", 0.1)]:
        bad = yaml.safe_load(yaml.safe_dump(base))
        bad[sec][key] = val
        p = tmp_path / f"bad_{sec}_{key}.yaml"
        p.write_text(yaml.safe_dump(bad))
        with pytest.raises(sizes_mod.SizesError):
            sizes_mod.load(p)
