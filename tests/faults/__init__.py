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
"""
import importlib
import json
import shutil

from agquar.spec import check

from ._gds import DamageError

FAULTS = ("level2_as_level1", "mid_ref_double_w", "bitlines_shorted", "net_open",
          "poly_spacing", "w_past_tolerance", "l_past_tolerance", "ports_swapped")
VIEWS = ("spine.gds", "spine.spice", "array_load.spice")

__all__ = ["FAULTS", "DamageError", "module", "apply", "judge", "run"]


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


def run(flow):
    """Every fault of FAULTS and its twin on the run's built views; the faults stage's rows."""
    order = sorted(FAULTS, key=lambda n: module(n).CHECK not in ("pattern", "margin"))
    jobs = [(n, twin) for n in order for twin in (False, True)]
    got = dict(zip(jobs, flow.parallel(lambda j: judge(flow, *j), jobs)))
    rows, summary = [], {}
    for name in FAULTS:
        (caught, how, what), (twin_failed, twin_how, twin_what) = got[(name, False)], \
            got[(name, True)]
        ok = caught and not twin_failed
        print(f"fault {name}: {'caught' if caught else 'NOT CAUGHT'}: {how} ({what}); twin "
              f"{'FAILED' if twin_failed else 'passed'}: {twin_how} ({twin_what})")
        summary[name] = dict(check=module(name).CHECK, caught=caught, how=how, what=what,
                             twin_passed=not twin_failed, twin_how=twin_how, twin_what=twin_what)
        # the source starts with the check's own words (a test reads the margin from it)
        rows.append(dict(row=f"fault_{name}", corner=check.corner_key(corner(flow, name)),
                         value=int(ok), source=f"{how} ({what}); twin {twin_how} ({twin_what})"))
    flow.path("faults", "summary.json").write_text(json.dumps(summary, indent=1))
    return rows
