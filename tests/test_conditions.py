"""One source of truth for the operating conditions: supply, process corners, temperatures and
Monte Carlo seeds live in agquar/spec/spec.yaml and reach the benches through
agquar/spec/conditions.py.

1. A checker reads the source of every bench module (and the flow and the array generator) with
   Python's ``ast`` and flags any literal that would be a second source: the supply (1.2) as a
   number or inside a deck string, the three process names together, a temperature list, a seed
   range or seed count; in bench modules also a fixed corner selection (a process name as a
   default, a comparison or a (process, temperature) pair).  Comments and docstrings never
   count.  Small in-test examples show the checker flags what it must and passes what it may.
2. The benches render their decks from the spec: the corner and temperature they are given and
   the spec's supply, and a changed supply (conditions.VDD monkeypatched) shows in the deck.
   Decks only; nothing is simulated.
"""
from __future__ import annotations

import ast
import re
from pathlib import Path

import pytest

from agquar.benches import cmp_offset, column_dc, column_model, rc
from agquar.design import sizes as sizes_mod
from agquar.spec import check, conditions

REPO = Path(__file__).resolve().parents[1]
PKG = REPO / "agquar"
BENCHES = sorted((PKG / "benches").glob("*.py"))
SCANNED = BENCHES + [PKG / "flow.py"] + sorted((PKG / "array").glob("*.py"))

SUPPLY = 1.2                     # the spec's figure the checker hunts for (never a bench's value)
PROCESS_NAMES = {"tt", "ss", "ff"}
COLD, HOT = -40, 125             # the specification's temperature extremes
SEED_RANGES = {(1, 9), (1, 41)}  # range(1, 9) / range(1, 41): the spec's 8 and 40 seeds
# a name that says the number is a length, not a voltage (e.g. channel.draw(power_width=1.2))
GEOMETRY = re.compile(r"(^|_)(w|l|width|length|pitch|space|spacing|um|nm)(_|$)", re.I)
SEEDISH = re.compile(r"seed", re.I)
TEMPISH = re.compile(r"^(temp|temps|temperature|temperatures|t_c)$", re.I)
SUPPLY_IN_TEXT = re.compile(r"(?<![\w.])(?<![wWlL]=)1\.20*[vV]?(?![\w.])")
TEMP_IN_TEXT = (re.compile(r"(?<![\w.])-40(?![\w.])"), re.compile(r"(?<![\w.])125(?![\w.])"))
PROCESS_IN_TEXT = re.compile(r"(?<![A-Za-z0-9])(tt|ss|ff)(?![A-Za-z0-9])")


# ------------------------------------------------------------------------------------ checker
def _number(node):
    """The value of a numeric literal (with a unary minus), else None."""
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        v = _number(node.operand)
        return None if v is None else (-v if isinstance(node.op, ast.USub) else v)
    if isinstance(node, ast.Constant) and type(node.value) in (int, float):
        return node.value
    return None


def _docstrings(tree):
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            body = node.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant) \
                    and isinstance(body[0].value.value, str):
                out.add(id(body[0].value))
    return out


def _names(node):
    """Names a value is bound to: assignment targets, keyword, parameter, dict key."""
    if isinstance(node, ast.Name):
        return [node.id]
    if isinstance(node, ast.Attribute):
        return [node.attr]
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return [node.value]
    if isinstance(node, (ast.Tuple, ast.List)):
        return [n for e in node.elts for n in _names(e)]
    return []


def _contexts(tree):
    """id(value node) -> the names it is bound to, for every value bound to a name."""
    ctx = {}

    def bind(value, names):
        if value is not None:
            ctx.setdefault(id(value), []).extend(names)

    for node in ast.walk(tree):
        if isinstance(node, ast.Assign):
            bind(node.value, [n for t in node.targets for n in _names(t)])
        elif isinstance(node, (ast.AnnAssign, ast.AugAssign)):
            bind(node.value, _names(node.target))
        elif isinstance(node, ast.keyword) and node.arg:
            bind(node.value, [node.arg])
        elif isinstance(node, ast.Dict):
            for k, v in zip(node.keys, node.values):
                bind(v, _names(k) if k is not None else [])
        elif isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            a = node.args
            pos = a.posonlyargs + a.args
            for arg, d in zip(pos[len(pos) - len(a.defaults):], a.defaults):
                bind(d, [arg.arg])
            for arg, d in zip(a.kwonlyargs, a.kw_defaults):
                bind(d, [arg.arg])
    return ctx


def _is_int_literal(node):
    v = _number(node)
    return isinstance(v, int) and not isinstance(v, bool)


def _seed_value(node):
    """A literal seed count or seed list: an int, a list/tuple of ints, range(...) of ints."""
    if _is_int_literal(node):
        return True
    if isinstance(node, (ast.List, ast.Tuple, ast.Set)) and node.elts:
        return all(_is_int_literal(e) for e in node.elts)
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "range":
        return bool(node.args) and all(_is_int_literal(a) for a in node.args)
    return False


def second_sources(source: str, bench: bool = True) -> list[str]:
    """Literals in `source` that restate the spec's conditions; one 'line: what' string each.
    `bench` adds the corner-selection checks (bench modules pick corners only from conditions)."""
    tree = ast.parse(source)
    docs, ctx = _docstrings(tree), _contexts(tree)
    hits = []

    def hit(node, what):
        hits.append(f"{node.lineno}: {what}")

    for node in ast.walk(tree):
        # -- the supply
        v = _number(node)
        if isinstance(node, ast.Constant) and isinstance(v, float) and abs(v - SUPPLY) < 1e-12:
            names = ctx.get(id(node), [])
            if not (names and all(GEOMETRY.search(n) for n in names)):
                hit(node, f"supply {v} as a number (bound to {names or 'nothing'})")
        if isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docs:
            text = node.value
            if SUPPLY_IN_TEXT.search(text):
                hit(node, f"supply in text {text[:60]!r}")
            if PROCESS_NAMES <= set(PROCESS_IN_TEXT.findall(text)):
                hit(node, f"process list in text {text[:60]!r}")
            if all(p.search(text) for p in TEMP_IN_TEXT):
                hit(node, f"temperature list in text {text[:60]!r}")
        # -- corner and temperature lists
        if isinstance(node, (ast.Tuple, ast.List, ast.Set)):
            strs = {e.value for e in node.elts if isinstance(e, ast.Constant)
                    and isinstance(e.value, str)}
            nums = {_number(e) for e in node.elts}
            if PROCESS_NAMES <= strs:
                hit(node, "process list")
            if COLD in nums and HOT in nums:
                hit(node, "temperature list")
            if bench and len(node.elts) == 2 and isinstance(node.elts[0], ast.Constant) \
                    and node.elts[0].value in PROCESS_NAMES and _number(node.elts[1]) is not None:
                hit(node, f"fixed corner ({node.elts[0].value!r}, {_number(node.elts[1])})")
        # -- seeds
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "range" \
                and len(node.args) == 2 and all(_is_int_literal(a) for a in node.args):
            if (_number(node.args[0]), _number(node.args[1])) in SEED_RANGES:
                hit(node, f"seed range range({_number(node.args[0])}, {_number(node.args[1])})")
        if any(SEEDISH.search(n) for n in ctx.get(id(node), [])) and _seed_value(node):
            hit(node, f"seed count or list bound to {ctx[id(node)]}")
        if isinstance(node, ast.Call) and any(isinstance(a, ast.Constant) and isinstance(a.value, str)
                                              and SEEDISH.search(a.value) for a in node.args):
            for kw in node.keywords:     # add_argument("--seeds", default=40)
                if kw.arg == "default" and _seed_value(kw.value):
                    hit(kw.value, "seed count as an argparse default")
        # -- a fixed corner or temperature chosen in a bench
        if bench:
            names = ctx.get(id(node), [])
            if isinstance(node, ast.Constant) and node.value in PROCESS_NAMES and names:
                hit(node, f"process {node.value!r} bound to {names}")
            if any(TEMPISH.match(n) for n in names) and (_is_int_literal(node) or (
                    isinstance(node, (ast.Tuple, ast.List)) and node.elts
                    and all(_is_int_literal(e) for e in node.elts))):
                hit(node, f"temperature {ast.unparse(node)} bound to {names}")
            if isinstance(node, ast.Call) and any(isinstance(a, ast.Constant) and
                                                  a.value in PROCESS_NAMES for a in node.args):
                hit(node, f"process name passed in a call: {ast.unparse(node)[:60]}")
            if isinstance(node, ast.Compare):
                for c in [node.left] + node.comparators:
                    if isinstance(c, ast.Constant) and c.value in PROCESS_NAMES:
                        hit(c, f"comparison with process {c.value!r}")
    return sorted(set(hits), key=lambda h: int(h.split(":")[0]))


# ------------------------------------------------------------------------------------ 1. checker
@pytest.mark.parametrize("path", SCANNED, ids=lambda p: str(p.relative_to(REPO)))
def test_no_second_source_of_conditions(path):
    bench = path.parent.name == "benches"
    hits = second_sources(path.read_text(), bench=bench)
    assert not hits, f"{path.relative_to(REPO)} restates the spec; use agquar.spec.conditions:\n" \
                     + "\n".join(hits)


def test_scan_covers_the_bench_modules():
    names = {p.name for p in SCANNED}
    assert {"cmp_offset.py", "column_dc.py", "column_model.py", "read.py", "rc.py", "ngspice.py",
            "flow.py"} <= names


FLAGGED = {
    "supply": "VDD = 1.2\n",
    "supply unnamed": "def f(x):\n    return 0.5 * 1.2 * x\n",
    "supply keyword": "deck = render(vdd=1.20)\n",
    "supply in a deck": 'lines = ["Vg g 0 1.2", "Vd d 0 0.6"]\n',
    "supply in an f-string": 'x = f"dc vd 0 1.2 {step}"\n',
    "processes": 'CORNERS = ("tt", "ss", "ff")\n',
    "processes in a loop": 'PVT = [(c, t) for c in ["ff", "tt", "ss", "sf"] for t in T]\n',
    "processes as text": 'ap.add_argument("--corners", default="tt,ss,ff")\n',
    "temperatures": "TEMPS = (-40, 27, 125)\n",
    "temperatures as text": 'ap.add_argument("--temps", default="-40,27,125")\n',
    "short seeds": "run(rd, range(1, 9))\n",
    "long seeds": "seeds = list(range(1, 41))\n",
    "seed count": 'ap.add_argument("--seeds", type=int, default=40)\n',
    "seed list": "SEEDS = [1, 2, 3, 4]\n",
    "seed parameter": "def mc(seeds=8):\n    pass\n",
    "corner default": 'def run(corner="tt", temp=27):\n    pass\n',
    "temperature default": 'def run(corner=None, temps=(27,)):\n    pass\n',
    "corner in a call": 'res = predict(sizes, "tt", 27)\n',
    "corner pair": "MC = [(\"ss\", -40), ('ff', 125)]\n",
    "corner comparison": 'sm = [t for t in ts if t["corner"] == "ss"]\n',
}
PASSED = {
    "from the spec": "from ..spec import conditions\nVDD = conditions.VDD\n"
                     "x = [c for c in conditions.PROCESSES]\nseeds = conditions.seeds(long=True)\n",
    "docstring": '"""Runs at 1.2 V over tt, ss, ff and -40, 27, 125 C with range(1, 9)."""\n'
                'def f():\n    """VDD = 1.2 and ("tt", "ss", "ff")."""\n    return 0\n',
    "comment": "x = 3  # VDD = 1.2, corners tt ss ff, temps -40 27 125, range(1, 9)\n",
    "a length": "def draw(devices, power_width: float = 1.2):\n    pass\nL = dict(w=1.2)\n",
    "a length in a deck": 'line = "X1 d g s b nfet W=1.2 L=0.15"\n',
    "other numbers": "a = 1.25\nb = 11.2\nc = range(1, rows)\nd = (-40e-3, 12.5)\n"
                     "e = 'sky130 1.2u'\n",
    "one process": 'section = f"{corner}_mm"\nx = ("tt_mm",)\n',
}


@pytest.mark.parametrize("name", sorted(FLAGGED))
def test_checker_flags_a_second_source(name):
    assert second_sources(FLAGGED[name]), f"the checker missed: {FLAGGED[name]!r}"


@pytest.mark.parametrize("name", sorted(PASSED))
def test_checker_passes_comments_docstrings_and_spec_reads(name):
    assert second_sources(PASSED[name]) == []


def test_checker_bites_on_a_bench_module_with_vdd_written_back():
    """The real cmp_offset source with `VDD = 1.2` put back fails; as it is, it passes."""
    src = (PKG / "benches" / "cmp_offset.py").read_text()
    assert second_sources(src) == []
    back = src.replace("from ..spec import conditions\n",
                       "from ..spec import conditions\nVDD = 1.2\n", 1)
    assert back != src
    assert any("supply" in h for h in second_sources(back))


def test_corner_selection_checks_apply_to_benches_only():
    src = 'def run(corner="tt"):\n    pass\n'
    assert second_sources(src, bench=True) and not second_sources(src, bench=False)


# ------------------------------------------------------------------------------------ 2. decks
SUB = ".subckt {cell} vdd vss sae inp inn t tb\n.ends\n"
LIB = "/kit/sky130.lib.spice"


@pytest.fixture(scope="module")
def sizes():
    return sizes_mod.load()


def _supply_line(deck, node="vdd"):
    m = re.search(rf"^V\w* {node} 0 (?:DC )?(\S+)\s*$", deck, re.M | re.I)
    assert m, f"no supply source on {node}"
    return float(m.group(1))


def _cmp_decks(corner, temp):
    cell = "cmp_lvt"
    sub = SUB.format(cell=cell)
    vcm = cmp_offset.REFS["r12"][1]
    return {
        "offset": cmp_offset.offset_deck(cell, vcm, corner, temp, conditions.seeds(), subckt=sub,
                                         lib=LIB),
        "tran": cmp_offset.tran_deck(cell, [vcm], corner, temp, subckt=sub, lib=LIB),
        "sae": cmp_offset.sae_deck(cell, vcm, corner, temp, subckt=sub, lib=LIB),
        "dec": cmp_offset.decoder_deck(corner, temp, subckt=".subckt gray_dec a\n.ends\n", lib=LIB),
    }


@pytest.mark.parametrize("corner, temp", conditions.corners(long=True))
def test_comparator_decks_run_the_corner_and_the_specs_supply(corner, temp):
    for kind, deck in _cmp_decks(corner, temp).items():
        assert re.search(rf"^\.temp {temp}\s*$", deck, re.M), kind
        section = f"{corner}_mm" if kind == "offset" else corner
        assert re.search(rf"^\.lib \S+ {section}\s*$", deck, re.M), kind
        assert _supply_line(deck) == conditions.VDD, kind


@pytest.mark.parametrize("corner, temp", conditions.corners(long=False))
def test_column_decks_run_the_corner_and_the_specs_supply(sizes, corner, temp):
    others = [t for t in conditions.TEMPS if t != temp]
    dc = column_dc.dc_deck(sizes, corner, [temp] + others, lib=LIB)
    assert re.search(rf"^\.lib \S+ {corner}\s*$", dc, re.M)
    for t in [temp] + others:                          # every temperature swept inside the run
        assert re.search(rf"^\s*option temp={t}\s*$", dc, re.M), t
    assert _supply_line(dc) == conditions.VDD
    mc = column_dc.dc_deck(sizes, corner, [temp], seeds=conditions.seeds(), lib=LIB)
    assert re.search(rf"^\.lib \S+ {corner}_mm\s*$", mc, re.M)
    assert re.search(r"^foreach s " + " ".join(map(str, conditions.seeds())) + r"\s*$", mc, re.M)
    tran, _ = column_dc.tran_deck(sizes, corner, temp, lib=LIB)
    assert re.search(rf"^\.temp {temp}\s*$", tran, re.M) and _supply_line(tran) == conditions.VDD
    ext, _ = column_model._extract_deck(sizes, corner, [temp], LIB)
    assert re.search(rf"^option temp={temp}$", ext, re.M)
    assert _supply_line(ext) == conditions.VDD


def test_a_changed_spec_supply_shows_in_every_deck(sizes, monkeypatch):
    vdd = 1.05                                        # any supply but the spec's
    assert vdd != conditions.VDD
    monkeypatch.setattr(conditions, "VDD", vdd)
    corner, temp = conditions.TYPICAL
    for kind, deck in _cmp_decks(corner, temp).items():
        assert _supply_line(deck) == vdd, kind
    dec = _cmp_decks(corner, temp)["dec"]
    assert f"={vdd / 2} " in dec                      # the decoder's 50 % measurement level
    dc = column_dc.dc_deck(sizes, corner, [temp], lib=LIB)
    assert _supply_line(dc) == vdd and re.search(rf"^Vwl wl 0 {vdd}\s*$", dc, re.M)
    tran, _ = column_dc.tran_deck(sizes, corner, temp, lib=LIB)
    assert _supply_line(tran) == vdd
    assert re.search(rf"^Vwl wl 0 PWL\(.* {vdd:g}\)\s*$", tran, re.M)   # the word line's high level
    ext, _ = column_model._extract_deck(sizes, corner, [temp], LIB)
    assert _supply_line(ext) == vdd and f"Vg g 0 {vdd:g}" in ext
    assert f"dc vd 0 {vdd:g} " in ext and f"vs 0 {vdd:g} " in ext


def test_defaults_are_the_specs(sizes, monkeypatch, tmp_path):
    """Default corners, temperatures and seeds (functions and CLIs) come from conditions."""
    seen = []
    monkeypatch.setattr(column_dc, "run_dc",
                        lambda sizes_, corner, temps, *a, **k: seen.append((corner, tuple(temps))) or [])
    column_dc.dc_corners(sizes)
    assert sorted(seen) == sorted((p, tuple(conditions.TEMPS)) for p in conditions.PROCESSES)

    got = {}

    def fake_run_all(rundir, seeds, mc_corners, pvt, *a, **k):
        got.update(seeds=list(seeds), mc=list(mc_corners), pvt=list(pvt))
        return {"summary": {}, "offset": [], "sae_min": [], "decoder": [], "transient": [],
                "errors": []}
    monkeypatch.setattr(cmp_offset, "run_all", fake_run_all)
    assert cmp_offset.main(["--short", "--rundir", str(tmp_path)]) == 0
    assert got == dict(seeds=conditions.seeds(long=False), mc=conditions.corners(),
                       pvt=conditions.corners())
    assert cmp_offset.main(["--rundir", str(tmp_path)]) == 0
    assert got == dict(seeds=conditions.seeds(long=True), mc=conditions.corners(),
                       pvt=conditions.corners(long=True))


def test_rc_corner_defaults_to_the_specs_pairs(tmp_path):
    pex = tmp_path / "x_pex.spice"
    pex.write_text(".subckt x a b\nC1 a b 10f\nR1 a b 100\n.ends x\n")
    spec = check.load_spec()
    for process in conditions.PROCESSES:
        f = conditions.RC_SCALE[conditions.RC_CORNERS[process]]
        for got in (rc.corner_netlist(pex, tmp_path, process=process),
                    rc.corner_netlist(pex, tmp_path, process),
                    rc.corner_netlist(pex, tmp_path, spec, process)):
            text = Path(got).read_text()
            assert f"C1 a b {10 * f['c']:g}f" in text and f"R1 a b {100 * f['r']:g}" in text
    with pytest.raises(TypeError):
        rc.corner_netlist(pex, tmp_path)


def test_cmp_offset_shares_the_ngspice_error_and_library():
    from agquar.benches import ngspice
    assert cmp_offset.BenchError is ngspice.BenchError
    assert cmp_offset.model_lib is ngspice.model_lib
    import inspect
    assert "timeout" not in inspect.signature(cmp_offset.run_ngspice).parameters
