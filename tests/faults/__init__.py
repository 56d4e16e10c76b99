"""Planted faults: deliberate test bugs, each applied to a copy of a built view of the current
design, never a switch or parameter of the product.

Each fault is one file here (its first lines say what it breaks and which check catches it):
`damage(out, twin, flow)` edits the copies in `out` of the run's spine.gds, spine.spice and
array_load.spice (the GDS through klayout.db, the schematic as text, or both views drawn
again from a damaged copy of the sizes), and says what it changed.  `twin=True` makes the
same damage just inside the check's limit: the check must pass it.

run(flow) is what the flow's `faults` stage (and so `make faults` and the main job) calls: it
applies every fault of the fixed list FAULTS and its twin - nothing is chosen by hash or count -
to copies in RUN/faults/<name>/ and RUN/faults/<name>_twin/, runs each one's named check
there, and returns the spec rows fault_<name>: 1 when the check failed the fault (for the
three LVS ones: with DRC clean on the same copy) and passed its twin, else 0.

The array's blocks have a fixed list of their own, BLOCK_FAULTS: (block, fault) pairs, each
fault a file of tests/faults/blocks/ applied with its twin to copies of the block's built views
(RUN/blocks/<block>/, the `blocks` stage's) in RUN/faults/<block>/<fault>[_twin]/.  run() judges
them with the slice's faults (those LVS alone must catch with DRC clean on the same copy, where
the module's DRC_CLEAN says so) and adds their figures to the rows the modules name (ROW),
stamped `on` with the block's object (cell_array, row_decoder), corner as the row's.  The
checker holds every figure of a row, so a fault that the slice's copy shows caught and a
block's copy does not fails its row.  A block whose views are missing or unreadable is a run
error (DamageError), and so is a figure the lists call for that run() did not make
(complete()): a fault that did not run is never a pass.
"""
import importlib
import json
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from agquar.spec import check

from ._gds import DamageError

FAULTS = ("level2_as_level1", "mid_ref_double_w", "bitlines_shorted", "net_open",
          "poly_spacing", "w_past_tolerance", "l_past_tolerance", "ports_swapped")
VIEWS = ("spine.gds", "spine.spice", "array_load.spice")
# The blocks' faults, in this order, every one with its twin: the default image's cell array and
# the row decoder (agquar/blocks.py names both blocks and their views).
BLOCK_FAULTS = (
    ("array_default", "wrong_level_cell"), ("array_default", "bitlines_shorted"),
    ("array_default", "net_open"), ("array_default", "poly_spacing"),
    ("array_default", "w_past_tolerance"), ("array_default", "l_past_tolerance"),
    ("array_default", "ports_swapped"),
    ("row_decoder", "w_past_tolerance"), ("row_decoder", "l_past_tolerance"),
    ("row_decoder", "ports_swapped"), ("row_decoder", "wordline_pins_swapped"))

__all__ = ["FAULTS", "BLOCK_FAULTS", "DamageError", "module", "block_module", "apply",
           "apply_block", "judge", "judge_block", "expected", "complete", "run"]


def module(name):
    if name not in FAULTS:
        raise DamageError(f"{name}: not a planted fault ({', '.join(FAULTS)})")
    return importlib.import_module(f"{__name__}.{name}")


def corner(flow, name):
    """(process, temperature) where the spec checks the fault's row."""
    return tuple(flow.spec["rows"][f"fault_{name}"]["corners"][0])


def apply(flow, name, twin):
    """Copies of the run's built views in RUN/faults/<name>[_twin], damaged; (folder, what)."""
    out = flow.path("faults", name + ("_twin" if twin else ""))
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    for view in VIEWS:
        src = flow.path(view)
        if not src.is_file():
            raise DamageError(f"no {src}: run the build stage first")
        shutil.copyfile(src, out / view)
    return out, module(name).damage(out, twin, flow)


# ---------------------------------------------------------------- the named checks
# Each returns (failed, how, named): failed = the check failed the copy at all; named = it failed
# it for the fault's own reason (its rule, its kind of LVS error).  A fault counts as caught
# only when both hold; a twin passes only when the check does not fail it for any reason.

def check_pattern(flow, name, out):
    """The read bench on the copy's extracted netlist (C only, as the Monte Carlo reads: the
    fault shows as a level, which the wire R moves little), at the fault row's corner."""
    p, t = corner(flow, name)
    flow.pex(out)
    res = flow.read_bench(flow.pex_netlist(out, kind="c"), out / "bench", p, t)[0]
    (out / "bench" / "result.json").write_text(json.dumps(res, indent=1, default=float))
    return res["errors"] > 0, f"{res['errors']} words read wrong at {p}/{t}", True


def check_margin(flow, name, out):
    """The margin row: the copy's gaps in the read path (nominal devices) with the design's
    in-situ offset statistics at the fault row's corner (from the mc stage: the fault moves a
    reference, not a comparator)."""
    from agquar.benches import insitu
    p, t = corner(flow, name)
    stats_file = flow.path("mc", f"{p}_{t}", "insitu.json")
    if not stats_file.is_file():
        raise DamageError(f"no in-situ offsets {stats_file}: run the mc stage at {p}/{t} first")
    stats = json.loads(stats_file.read_text())["stats"]
    flow.pex(out)
    b = flow.insitu_bench(flow.pex_netlist(out, kind="c"), out / "insitu", p)
    gaps = b.trips("gaps", p, t, steps=0)[0][1]
    margin = 1e3 * insitu.margin_with(gaps, stats)
    return not check.passes(flow.spec["rows"]["margin"], margin), \
        f"margin {margin:.1f} mV at {p}/{t}", True


def check_lvs(flow, name, out):
    res = flow.lvs(out)
    expect = getattr(module(name), "EXPECT", None)
    why = {"property": res.property_errors, "port_order": not res.port_order_ok,
           None: True}[expect]
    how = (f"LVS {'pass' if res.passed else 'fail'} ({res.final_result}; property errors "
           f"{'yes' if res.property_errors else 'no'}; port order "
           f"{'ok' if res.port_order_ok else 'not as the interface'})")
    return not res.passed, how, why


def check_drc(flow, name, out):
    res = flow.drc(out)
    rule = module(name).RULE
    hit = rule in res.klayout and rule in res.magic
    how = f"DRC {'clean' if res.clean else 'not clean'} (klayout {res.klayout}, magic {res.magic})"
    return not res.clean, how, hit


CHECKS = {"pattern": check_pattern, "margin": check_margin, "lvs": check_lvs, "drc": check_drc}


def judge(flow, name, twin):
    """One copy: (failed by its named check, how the check saw it, what the damage did).  A
    fault that LVS alone must catch counts as failed only when DRC passes the same copy."""
    mod = module(name)
    out, what = apply(flow, name, twin)
    failed, how, named = CHECKS[mod.CHECK](flow, name, out)
    if twin:
        return failed, how, what
    if getattr(mod, "DRC_CLEAN", False):
        drc = flow.drc(out)
        how += f"; DRC {'clean' if drc.clean else 'NOT clean'}"
        named = named and drc.clean
    return failed and named, how, what


# ---------------------------------------------------------------- the blocks' faults
@dataclass(frozen=True)
class BlockView:
    """A copy of one block's built views: its top cell, its interface and the folder."""
    block: str
    on: str
    top: str
    ports: tuple
    folder: Path

    @property
    def gds(self):
        return self.folder / f"{self.top}.gds"

    @property
    def spice(self):
        return self.folder / f"{self.top}.spice"


def block_module(name):
    known = sorted({n for _, n in BLOCK_FAULTS})
    if name not in known:
        raise DamageError(f"{name}: not a planted block fault ({', '.join(known)})")
    return importlib.import_module(f"{__name__}.blocks.{name}")


def block_interface(block):
    """(object, top cell, ports) of a block, from agquar/blocks.py."""
    from agquar import blocks
    try:
        return blocks.on_of(block), blocks.top_of(block), tuple(blocks.ports_of(block))
    except ImportError as e:
        raise DamageError(f"{block}: its generator cannot be imported ({e})") from None


def block_views(flow, block):
    """The block's built views, checked: the GDS has the one top cell, the netlist's .subckt
    line of the top cell lists the interface's ports in order.  Anything else: DamageError."""
    from agquar.signoff.kit import SignoffError
    from agquar.signoff.lvs import subckt_ports
    from . import _gds
    on, top, ports = block_interface(block)
    src = BlockView(block, on, top, ports, flow.path("blocks", block))
    for f in (src.gds, src.spice):
        if not f.is_file():
            raise DamageError(f"no {f}: run the blocks stage first")
    _gds.read(src.gds, top)
    try:
        got = subckt_ports(src.spice.read_text(errors="replace"), top, str(src.spice))
    except SignoffError as e:
        raise DamageError(str(e)) from None
    if got != list(ports):
        raise DamageError(f"{src.spice}: .subckt {top} lists {got}, not the interface "
                          f"{list(ports)}")
    return src


def apply_block(flow, block, name, twin):
    """Copies of a block's built views in RUN/faults/<block>/<name>[_twin], damaged;
    (view, what)."""
    mod = block_module(name)
    src = block_views(flow, block)
    if src.on not in mod.ON:
        raise DamageError(f"{name} applies to {mod.ON}, not to {block} ({src.on})")
    out = flow.path("faults", block, name + ("_twin" if twin else ""))
    shutil.rmtree(out, ignore_errors=True)
    out.mkdir(parents=True)
    for f in (src.gds, src.spice):
        shutil.copyfile(f, out / f.name)
    view = BlockView(block, src.on, src.top, src.ports, out)
    return view, mod.damage(view, twin, flow)


def block_lvs(view):
    from agquar.signoff.lvs import run_lvs
    return run_lvs(view.gds, view.top, view.spice, view.folder / "lvs", ports=list(view.ports))


def block_drc(view):
    from agquar.signoff.drc import run_drc
    return run_drc(view.gds, view.top, view.folder / "drc")


def _property(res, prop):
    """LVS reported a property error on `prop` (w or l): netgen's ' w circuit1: ...' line."""
    return res.property_errors and any(re.match(rf"\s*{prop} circuit1:", m) for m in res.mismatch)


# What a block fault's own reason is, by its EXPECT (None: any LVS failure).
LVS_REASONS = {
    "w": lambda r: _property(r, "w"), "l": lambda r: _property(r, "l"),
    "port_order": lambda r: not r.port_order_ok, "pins": lambda r: not r.pins_matched,
    "fewer_nets": lambda r: r.nets[0] < r.nets[1], None: lambda r: True}


def check_block_lvs(flow, mod, view):
    res = block_lvs(view)
    how = (f"LVS {'pass' if res.passed else 'fail'} ({res.final_result}; property errors "
           f"{'yes' if res.property_errors else 'no'}; pins "
           f"{'matched' if res.pins_matched else 'not matched'}; port order "
           f"{'ok' if res.port_order_ok else 'not as the interface'}; nets "
           f"{res.nets[0]}/{res.nets[1]})")
    return not res.passed, how, LVS_REASONS[getattr(mod, "EXPECT", None)](res)


def check_block_drc(flow, mod, view):
    res = block_drc(view)
    hit = mod.RULE in res.klayout and mod.RULE in res.magic
    how = f"DRC {'clean' if res.clean else 'not clean'} (klayout {res.klayout}, magic {res.magic})"
    return not res.clean, how, hit


BLOCK_CHECKS = {"lvs": check_block_lvs, "drc": check_block_drc}


def judge_block(flow, block, name, twin):
    """One copy of a block: (failed by its named check, how, what), as judge()."""
    mod = block_module(name)
    view, what = apply_block(flow, block, name, twin)
    failed, how, named = BLOCK_CHECKS[mod.CHECK](flow, mod, view)
    if twin:
        return failed, how, what
    if drc_clean(mod, view.on):
        drc = block_drc(view)
        how += f"; DRC {'clean' if drc.clean else 'NOT clean'}"
        named = named and drc.clean
    return failed and named, how, what


def drc_clean(mod, on):
    """Must DRC pass the fault's copy for the fault to count (LVS alone must catch it)?  A
    module's DRC_CLEAN is True, False, or one of them by block object."""
    need = getattr(mod, "DRC_CLEAN", False)
    return need[on] if isinstance(need, dict) else need


def expected():
    """Every (row, on) the fixed lists give a figure for."""
    from agquar import blocks
    return ({(f"fault_{n}", "slice") for n in FAULTS}
            | {(block_module(n).ROW, blocks.on_of(b)) for b, n in BLOCK_FAULTS})


def complete(rows):
    """rows unchanged when every figure of expected() is among them; else DamageError."""
    got = {(r["row"], r.get("on", "slice")) for r in rows}
    missing = sorted(expected() - got)
    if missing:
        raise DamageError(f"no figure for {', '.join(f'{r} on {o}' for r, o in missing)}: "
                          f"a planted fault that did not run is never a pass")
    return rows


# ---------------------------------------------------------------- the stage
def run(flow):
    """Every fault of FAULTS and BLOCK_FAULTS, each with its twin, on the run's built views; the
    faults stage's rows."""
    from agquar import blocks
    order = sorted(FAULTS, key=lambda n: module(n).CHECK not in ("pattern", "margin"))
    jobs = [(None, n, twin) for n in order for twin in (False, True)]
    jobs += [(b, n, twin) for b, n in BLOCK_FAULTS for twin in (False, True)]
    got = dict(zip(jobs, flow.parallel(
        lambda j: judge(flow, j[1], j[2]) if j[0] is None else judge_block(flow, *j), jobs)))
    rows, summary = [], {}
    for block, name in [(None, n) for n in FAULTS] + list(BLOCK_FAULTS):
        (caught, how, what), (twin_failed, twin_how, twin_what) = got[(block, name, False)], \
            got[(block, name, True)]
        ok = caught and not twin_failed
        key = name if block is None else f"{block}/{name}"
        print(f"fault {key}: {'caught' if caught else 'NOT CAUGHT'}: {how} ({what}); twin "
              f"{'FAILED' if twin_failed else 'passed'}: {twin_how} ({twin_what})")
        mod = module(name) if block is None else block_module(name)
        row = f"fault_{name}" if block is None else mod.ROW
        summary[key] = dict(check=mod.CHECK, caught=caught, how=how, what=what,
                            twin_passed=not twin_failed, twin_how=twin_how, twin_what=twin_what)
        # the source starts with the check's own words (a test reads the margin from it)
        fig = dict(row=row, corner=check.corner_key(flow.spec["rows"][row]["corners"][0]),
                   value=int(ok), source=f"{how} ({what}); twin {twin_how} ({twin_what})")
        if block is not None:
            summary[key]["row"] = row
            fig["on"] = blocks.on_of(block)
        rows.append(fig)
    flow.path("faults", "summary.json").write_text(json.dumps(summary, indent=1))
    return complete(rows)
