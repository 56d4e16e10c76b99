"""The numpy column model (agquar/benches/column_model.py): its worst error is the largest, over
levels and references and over corners, whatever order they come in; a comparison that cannot
be made (no corners, a missing or non-finite ngspice value, a garbled extraction sweep) is a run
error, never a pass or a zero; and the re-fit path (extract: the lone-device sweeps and the fit)
gives back the parameters the model runs on."""
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from agquar.benches import column_model
from agquar.design import sizes as sizes_mod


@pytest.fixture(scope="module")
def sizes():
    return sizes_mod.load()


# ---------------------------------------------------------------- the worst error: the largest
@pytest.mark.parametrize("errs", [dict(l0=0.01, l1=0.12, r01=0.03),
                                  dict(r01=0.03, l1=0.12, l0=0.01)])
def test_worst_error_is_the_largest_in_either_order(errs):
    assert column_model.worst_error(errs) == 0.12


@pytest.mark.parametrize("errs", [{}, dict(l0=0.01, l1=float("nan")),
                                  dict(l0=float("nan"), l1=0.01), dict(l0=math.inf)])
def test_worst_error_of_nothing_or_nan_is_a_run_error(errs):
    with pytest.raises(column_model.ModelError):
        column_model.worst_error(errs)


def spice_like(sizes, corner, temp, scale=1.0, data=None):
    """An ngspice-shaped result: the model's own levels, times `scale` (a known error)."""
    m = column_model.predict(sizes, corner, temp, data)
    return dict(corner=corner, temp=temp, levels=[v * scale for v in m["levels"]],
                refs={r: v * scale for r, v in m["refs"].items()})


@pytest.mark.parametrize("order", [0, 1])
def test_compare_takes_the_worst_corner_in_either_order(sizes, order):
    """Two corners, 2 % and 10 % off: the comparison's worst is the 10 % one, from either
    order, and one corner 10 % off fails while one 2 % off passes."""
    near = spice_like(sizes, "tt", 27, 1.02)
    far = spice_like(sizes, "ss", -40, 1.10)
    got = column_model.compare([near, far] if order == 0 else [far, near], sizes)
    assert got["worst_rel_err"] == pytest.approx(1 - 1 / 1.10)
    assert got["worst_at"].startswith("ss/-40") and got["passed"]
    worse = column_model.compare([near, spice_like(sizes, "ss", -40, 1.25)], sizes)
    assert not worse["passed"] and worse["worst_at"].startswith("ss/-40")


def test_one_level_just_past_the_tolerance_among_passing_ones_fails(sizes):
    """One corner's one level just past 15 % while the rest agree exactly."""
    rows = [spice_like(sizes, c, t) for c, t in (("tt", 27), ("ss", -40), ("ff", 125))]
    tol = column_model.TOLERANCE
    model = rows[2]["levels"][3]
    rows[2]["levels"][3] = model / (1 - tol * 1.001)          # |m - s| / s just past tol
    got = column_model.compare(rows, sizes)
    assert not got["passed"] and got["worst_at"] == "ff/125 l3", got["worst_at"]
    rows[2]["levels"][3] = model / (1 - tol * 0.999)          # just inside
    assert column_model.compare(rows, sizes)["passed"]


@pytest.mark.parametrize("garble", ["nan_level", "zero_ref", "missing_ref", "short_levels"])
def test_a_garbled_ngspice_result_is_a_run_error(sizes, garble):
    s = spice_like(sizes, "tt", 27)
    if garble == "nan_level":
        s["levels"][2] = float("nan")
    elif garble == "zero_ref":
        s["refs"]["r12"] = 0.0
    elif garble == "missing_ref":
        del s["refs"]["r23"]
    else:
        s["levels"] = s["levels"][:3]
    with pytest.raises(column_model.ModelError, match="tt/27"):
        column_model.compare([s], sizes)


def test_no_corners_is_a_run_error_not_a_pass(sizes):
    with pytest.raises(column_model.ModelError, match="no ngspice results"):
        column_model.compare([], sizes)


# ---------------------------------------------------------------- the extraction sweep
def sweep_text(names, rows=12, bad=None):
    hdr = ["v-sweep", "v(d)", "v(s)"] + [f"i(vam_{n})" for n in names]
    lines = [" ".join(hdr)]
    for k in range(rows):
        lines.append(" ".join(f"{1e-6 * (k + j + 1):.6e}" for j in range(len(hdr))))
    if bad:
        lines[3] = bad(lines[3])
    return "\n".join(lines) + "\n"


NAMES = ["lvt0", "lvt1", "lvt2", "r01", "mux", "load"]


@pytest.mark.parametrize("how", ["truncated", "nan", "word", "missing_column", "empty"])
def test_a_garbled_sweep_is_a_run_error(tmp_path, how):
    p = tmp_path / "iv_0.txt"
    good = sweep_text(NAMES)
    p.write_text(good)
    assert set(column_model._sweep(p, NAMES)) >= {"v(d)", "i(vam_load)"}
    text = {"truncated": "\n".join(good.splitlines()[:5]) + "\n",
            "nan": sweep_text(NAMES, bad=lambda l: l.replace(l.split()[4], "nan", 1)),
            "word": sweep_text(NAMES, bad=lambda l: l.replace(l.split()[2], "oops", 1)),
            "missing_column": sweep_text(NAMES[:-1]),
            "empty": ""}[how]
    p.write_text(text)
    with pytest.raises(column_model.ModelError, match="iv_0.txt"):
        column_model._sweep(p, NAMES)


# ---------------------------------------------------------------- the re-fit path
def test_the_refit_gives_back_the_models_parameters(sizes, tmp_path):
    """extract() at tt/27: the lone-device sweeps run, every group is fitted and written, the
    file loads, and the model it gives predicts every level and reference within 0.1 mV of the
    committed parameters' (the fit is deterministic; a changed sweep, mask, column or bound
    moves it by far more)."""
    if not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"):
        pytest.fail("nokit: PDK_ROOT is not set or ngspice is not on PATH")
    out = tmp_path / "params.json"
    data = column_model.extract(sizes, ["tt"], [27], tmp_path / "run", out)
    assert set(data["params"]) == {"tt/27"}
    assert set(data["params"]["tt/27"]) == {"lvt", "mux", "r01", "load"}
    for g, p in data["params"]["tt/27"].items():
        assert p["points"] >= 10 and p["rms_log_err"] < 0.15, (g, p)
    refit = column_model.load_params(sizes, out)
    committed = column_model.load_params(sizes)
    a = column_model.predict(sizes, "tt", 27, committed)
    b = column_model.predict(sizes, "tt", 27, refit)
    assert np.allclose(a["levels"], b["levels"], atol=1e-4, rtol=0), (a["levels"], b["levels"])
    assert all(abs(a["refs"][r] - b["refs"][r]) < 1e-4 for r in a["refs"]), (a["refs"], b["refs"])
    # the run's own sweep, truncated, is refused with its file named
    sweep = tmp_path / "run" / "extract_tt" / "iv_0.txt"
    assert sweep.is_file()
    rows = sweep.read_text().splitlines()
    sweep.write_text("\n".join(rows[:4]) + "\n")
    with pytest.raises(column_model.ModelError, match="iv_0.txt"):
        column_model._sweep(sweep, NAMES)
