"""Read agquar/design/sizes.yaml, the one source of truth for device sizes and bench timing.

    from agquar.design import sizes
    s = sizes.load()            # validated dict
    s["cell"]["w"][2]           # level-2 cell W (derived view of cell.w1..w3)
    s["ref"]["r12"]["w"]        # derived view of ref.r12_w / ref.r12_l

The YAML is flat (section -> key -> number). `load()` adds two derived views that the netlist
builders use: ``cell["w"] = {1: w1, 2: w2, 3: w3}`` and ``ref[name] = {"w": .., "l": ..}`` for
r01, r12, r23.  Units: um for W and L, ns for times (keys ending in ``_ff`` are fF; ``c_out`` is
in farads because the read bench writes it into the deck as is).

Validation (raises SizesError): every read-column device sits inside its ngspice model bin
(nfet_01v8_lvt L >= 0.15, pfet_01v8_lvt L >= 0.35, both < 20.2; nfet_03v3_nvt 0.5 <= L < 0.908;
W >= 0.42 for all), the cell widths rise with the level, each reference sits between its
neighbouring cells the way the architecture says (ref_r01: W = cell.w1 with a longer L; ref_r12
and ref_r23: cell L, W strictly between the neighbouring cell widths), and every timing value is
a positive number.  The comparator and decoder sections (owned elsewhere) get the generic floor
only: every w_* >= 0.42 and every l_* >= 0.15.
"""
from __future__ import annotations

import math
import os
from pathlib import Path

import yaml

SIZES_YAML = Path(__file__).resolve().parent / "sizes.yaml"

# ngspice bins of the sky130 models we use: (L min, L max exclusive, W min) in um
BINS = {
    "nfet_01v8_lvt": (0.15, 20.2, 0.42),
    "pfet_01v8_lvt": (0.35, 20.2, 0.42),
    "nfet_03v3_nvt": (0.5, 0.908, 0.42),
}
W_MAX = 1010.0
REFS = ("r01", "r12", "r23")
# section -> model of its one device (read column)
COLUMN_MODELS = {"load": "nfet_03v3_nvt", "precharge": "pfet_01v8_lvt", "mux": "nfet_01v8_lvt"}
TIMING_KEYS = ("edge", "step", "tmax", "settle", "period", "precharge", "wl_to_sae", "sae_width",
               "sense_at", "c_dl_ff", "c_bl_ff", "c_out")


class SizesError(ValueError):
    pass


def _num(sec: dict, key: str, where: str) -> float:
    try:
        v = sec[key]
    except (KeyError, TypeError):
        raise SizesError(f"sizes.yaml: missing {where}.{key}") from None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
        raise SizesError(f"sizes.yaml: {where}.{key} = {v!r} is not a positive number")
    return float(v)


def check_device(model: str, w: float, l: float, what: str = "") -> None:
    """Raise SizesError unless (w, l) lies inside the model's ngspice bin."""
    if model not in BINS:
        raise SizesError(f"{what}: unknown model {model}")
    lmin, lmax, wmin = BINS[model]
    if not (lmin - 1e-9 <= l < lmax):
        raise SizesError(f"{what}: {model} L={l:g} outside its bin [{lmin:g}, {lmax:g})")
    if not (wmin - 1e-9 <= w < W_MAX):
        raise SizesError(f"{what}: {model} W={w:g} below {wmin:g} (or above {W_MAX:g})")


def validate(s: dict) -> dict:
    """Validate a parsed sizes dict in place and add the derived views; return it."""
    if not isinstance(s, dict):
        raise SizesError("sizes.yaml: top level is not a mapping")
    cell = s.get("cell")
    l_cell = _num(cell, "l", "cell")
    w = [_num(cell, f"w{k}", "cell") for k in (1, 2, 3)]
    for k, wk in enumerate(w, 1):
        check_device("nfet_01v8_lvt", wk, l_cell, f"cell.w{k}")
    if not w[0] < w[1] < w[2]:
        raise SizesError(f"cell widths must rise with the level: {w}")
    for sec, model in COLUMN_MODELS.items():
        check_device(model, _num(s.get(sec), "w", sec), _num(s.get(sec), "l", sec), sec)
    ref = s.get("ref")
    rw = {r: _num(ref, f"{r}_w", "ref") for r in REFS}
    rl = {r: _num(ref, f"{r}_l", "ref") for r in REFS}
    for r in REFS:
        check_device("nfet_01v8_lvt", rw[r], rl[r], f"ref.{r}")
    if abs(rw["r01"] - w[0]) > 1e-9 or not rl["r01"] > l_cell:
        raise SizesError("ref.r01 must use W = cell.w1 with a longer L than the cells "
                         f"(W {rw['r01']:g} vs {w[0]:g}, L {rl['r01']:g} vs {l_cell:g})")
    for r, lo, hi in (("r12", w[0], w[1]), ("r23", w[1], w[2])):
        if abs(rl[r] - l_cell) > 1e-9 or not lo < rw[r] < hi:
            raise SizesError(f"ref.{r} must use the cell L and a W strictly between "
                             f"{lo:g} and {hi:g} (has W {rw[r]:g}, L {rl[r]:g})")
    t = s.get("timing")
    for k in TIMING_KEYS:
        _num(t, k, "timing")
    # generic floor for the sections owned elsewhere (their models are per key, not known here)
    for sec in ("cmp_lvt", "cmp_nvt", "decoder"):
        for k, v in (s.get(sec) or {}).items():
            if k.startswith("w_") and _num(s[sec], k, sec) < 0.42 - 1e-9:
                raise SizesError(f"{sec}.{k} = {v} below the 0.42 um minimum W")
            if k.startswith("l_") and _num(s[sec], k, sec) < 0.15 - 1e-9:
                raise SizesError(f"{sec}.{k} = {v} below the 0.15 um minimum L")
    _check_drivers(s)
    _check_row_decoder(s)
    # derived views used by the netlist builders
    cell["w"] = {1: w[0], 2: w[1], 3: w[2]}
    for r in REFS:
        ref[r] = {"w": rw[r], "l": rl[r]}
    return s


DRIVER_GROUPS = ("wl", "csel", "pre_b", "rwl", "sae")


def _check_drivers(s: dict) -> None:
    """Driver chains: an even, non-empty list of [wp, wn] stages per group, inside the bins; the
    16x16 array they are sized for: positive numbers."""
    drv = s.get("drivers")
    lp, ln = _num(drv, "l_p", "drivers"), _num(drv, "l_n", "drivers")
    _num(drv, "finger", "drivers")
    for g in DRIVER_GROUPS:
        stages = drv.get(g)
        if not isinstance(stages, list) or not stages or len(stages) % 2:
            raise SizesError(f"sizes.yaml: drivers.{g} needs an even number of [wp, wn] stages "
                             f"(the chain must not invert), has {stages!r}")
        for k, st in enumerate(stages):
            if not (isinstance(st, list) and len(st) == 2):
                raise SizesError(f"sizes.yaml: drivers.{g}[{k}] = {st!r} is not [wp, wn]")
            check_device("pfet_01v8_lvt", _num(dict(wp=st[0]), "wp", f"drivers.{g}[{k}]"), lp,
                          f"drivers.{g}[{k}] pfet")
            check_device("nfet_01v8_lvt", _num(dict(wn=st[1]), "wn", f"drivers.{g}[{k}]"), ln,
                          f"drivers.{g}[{k}] nfet")
    for k in ("rows", "cols", "ref_cols", "pitch", "wire_w"):
        _num(s.get("array16"), k, "array16")


# row_decoder: keys ending _w are finger widths, _nf finger counts; l_n / l_p the two lengths
ROW_DECODER_MODELS = {"l_n": "nfet_01v8_lvt", "l_p": "pfet_01v8_lvt"}


def _check_row_decoder(s: dict) -> None:
    """The row decoder's section: each finger width inside its model's bin at its L (the
    model by the key's _n_ / _p_), each finger count a whole number >= 1, the bench load a
    positive number.  That each finger fits the row pitch is the decoder's own check
    (agquar.array.row_decoder.check_sizes)."""
    sec = s.get("row_decoder")
    if not isinstance(sec, dict):
        raise SizesError("sizes.yaml: missing row_decoder section")
    ls = {k: _num(sec, k, "row_decoder") for k in ROW_DECODER_MODELS}
    for k, model in ROW_DECODER_MODELS.items():        # each L alone, at its bin's least W
        check_device(model, BINS[model][2], ls[k], f"row_decoder.{k}")
    for k, v in sec.items():
        if k.endswith("_nf"):
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise SizesError(f"sizes.yaml: row_decoder.{k} = {v!r} is not a finger count")
        elif k.endswith("_w"):
            pol = "l_p" if "_p_" in k else "l_n"
            check_device(ROW_DECODER_MODELS[pol], _num(sec, k, "row_decoder"), ls[pol],
                         f"row_decoder.{k}")
        elif k not in ROW_DECODER_MODELS:
            _num(sec, k, "row_decoder")


def load(path: str | os.PathLike | None = None) -> dict:
    """Parse and validate sizes.yaml (default: the project's); a fresh dict each call."""
    p = Path(path) if path else SIZES_YAML
    with open(p) as f:
        s = yaml.safe_load(f)
    return validate(s)


if __name__ == "__main__":
    import json
    print(json.dumps(load(), indent=1, default=str))
