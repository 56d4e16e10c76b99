"""Hold measured figures against the specification table and print the one not-yet-met list.

    python3 -m agquar.spec.check --manifest RUN/manifest.json [--out report.md] FIGURES.json ...

A figures file is {"run_id", "image_sha256", "form", "figures": [{"row", "corner", "value",
"on", "source"}]}, written by one flow run (agquar/flow.py); the manifest names the run the check
is for, and a file from another run or another image is refused.

Rules (the client's statement of work and the project's):
- every limit equals the specification's figure (the row's `spec`); a limit that differs is
  refused, whatever reason it gives;
- a binding row passes only when every required corner has a figure, measured on an object the row
  accepts, inside its limit; a figure of None is "not measured" and never passes;
- a binding row that does not pass must stand on the not-yet-met list, and one that passes must
  not (take it off); a stretch row stands there until it is measured;
- every block, bench, deliverable and image of the specification (`inventory`) whose files do not
  exist stands on the list.
Exit status: 0 when all of that holds, 1 when it does not, 2 when the input is unusable (a bad
spec, list or figures file, or figures from another run or image).
"""
import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
REPO = HERE.parents[1]
SPEC = HERE / "spec.yaml"
NOT_YET_MET = HERE / "not_yet_met.yaml"
SENSES = ("max", "min")
KINDS = ("binding", "stretch", "design")
# The keys a row may carry (spec.yaml's header says what each means); `spec` is the
# specification's figure, which every limit equals.
ROW_KEYS = {"what", "spec", "limit", "derive", "unit", "sense", "corners", "short", "kind",
            "measured_on"}


class SpecError(Exception):
    """The spec, the list or a figures file cannot be used: a run error, not a failed check."""


# ------------------------------------------------------------------ spec and list
def load_spec(path=SPEC, sizes=None):
    spec = yaml.safe_load(Path(path).read_text())
    for rid, row in spec["rows"].items():
        if row.get("kind") == "design":
            row["limit"] = design_limit(spec, rid, row, sizes)
        check_row(spec, rid, row)
    return spec


def design_limit(spec, rid, row, sizes=None):
    """A design row's limit, derived where its `derive` says: {sizes: [section, key], divide: n}
    (a design size over n) or {spec: [section, key]} (a bench value of the spec).  It is not the
    specification's: such a row holds a block to the figure its design rests on (spec: null)."""
    d = row.get("derive") or {}
    try:
        if "sizes" in d:
            if sizes is None:
                from ..design import sizes as sizes_mod
                sizes = sizes_mod.load()
            sec, key = d["sizes"]
            return float(sizes[sec][key]) / float(d.get("divide", 1))
        if "spec" in d:
            sec, key = d["spec"]
            return float(spec[sec][key])
    except (KeyError, TypeError, ValueError):
        pass
    raise SpecError(f"{rid}: a design row needs derive: {{sizes: [section, key], divide: n}} "
                    f"or {{spec: [section, key]}} naming a number, has {d!r}")


def check_row(spec, rid, row):
    """A limit never changes: it equals the specification's figure (a design row has none: its
    limit is derived, design_limit).  Sense, kind and objects are known, and every key is one
    of ROW_KEYS, `spec` among them."""
    if row.get("kind") == "design":
        if row.get("spec") is not None:
            raise SpecError(f"{rid}: a design row has no specification figure (spec: null)")
    elif row.get("limit") != row.get("spec"):
        raise SpecError(f"{rid}: limit {row.get('limit')} differs from the specification's "
                        f"figure {row.get('spec')} (spec): every limit equals the "
                        f"specification's figure")
    unknown = sorted(set(row) - ROW_KEYS)
    if unknown or "spec" not in row:
        what = f"unknown keys {unknown}" if unknown else "no `spec` key"
        raise SpecError(f"{rid}: {what}; a row holds only {sorted(ROW_KEYS)}, the "
                        f"specification's figure under `spec`")
    if row.get("sense") not in SENSES or row.get("kind") not in KINDS:
        raise SpecError(f"{rid}: sense {row.get('sense')!r} / kind {row.get('kind')!r} unknown")
    unknown = set(accepted_objects(spec, row)) - set(spec["objects"])
    if unknown:
        raise SpecError(f"{rid}: measured_on names unknown objects {sorted(unknown)}")


def accepted_objects(spec, row):
    return row.get("measured_on") or list(spec["objects"])


def load_not_yet_met(path=NOT_YET_MET):
    """name -> (what, why): what is 'row' (a spec row) or 'item' (an inventory item)."""
    entries = yaml.safe_load(Path(path).read_text()) or []
    out = {}
    for e in entries:
        what = "row" if "row" in e else "item" if "item" in e else None
        if what is None or not e.get("why"):
            raise SpecError(f"{path}: entry {e} needs a row or an item and a why")
        name = e[what]
        if name in out:
            raise SpecError(f"{path}: {name} stands on the list twice")
        out[name] = (what, e["why"])
    return out


def evidence_files(spec, item, repo=REPO):
    """The files that show an inventory item exists ({process}, {temp} over every corner)."""
    files = []
    for pattern in spec["inventory"][item]["evidence"]:
        if "{" in pattern:
            files += [repo / pattern.format(process=p, temp=t)
                      for p in spec["processes"] for t in spec["temperatures_c"]]
        else:
            files.append(repo / pattern)
    return files


def item_built(spec, item, repo=REPO):
    return all(f.is_file() for f in evidence_files(spec, item, repo))


# ------------------------------------------------------------------ corners
def corner_key(c):
    """[tt, 27] -> 'tt/27'; [layout, layout] -> 'layout'."""
    return "layout" if c[0] == "layout" else f"{c[0]}/{c[1]}"


def pvt_keys(spec):
    return [f"{p}/{t}" for p in spec["processes"] for t in spec["temperatures_c"]]


def required_corners(spec, row, form="short"):
    """Corners a row must be measured at: every corner in the long form, the short corners in
    the short form (the Monte Carlo rows: the spec's mc_short_corners; the nominal in-situ
    comparator rows: cmp_short_corners), for 'pvt' rows; the listed corners otherwise."""
    if row["corners"] == "pvt":
        if form == "long":
            return pvt_keys(spec)
        short = spec.get(f"{row['short']}_short_corners") if row.get("short") else \
            spec["short_corners"]
        if short is None:
            raise SpecError(f"row marked short: {row['short']} but the spec has no "
                            f"{row['short']}_short_corners")
        return [corner_key(c) for c in short]
    return [corner_key(c) for c in row["corners"]]


# ------------------------------------------------------------------ figures
def passes(row, value):
    """Inside the limit.  None (not measured) never passes."""
    if value is None:
        return False
    if row["limit"] is None:            # a stretch row with no figure to meet: printed only
        return True
    return value <= row["limit"] if row["sense"] == "max" else value >= row["limit"]


def margin(row, value):
    if row["limit"] is None or value is None:
        return None
    return row["limit"] - value if row["sense"] == "max" else value - row["limit"]


def load_figures(paths, manifest):
    """Every figure of the files, refusing a file from another run or image than the manifest's."""
    figs = []
    for p in paths:
        try:
            data = json.loads(Path(p).read_text())
        except (OSError, json.JSONDecodeError) as e:
            raise SpecError(f"{p}: unreadable figures file ({e})") from None
        if not isinstance(data, dict) or "figures" not in data:
            raise SpecError(f"{p}: not a figures file of a flow run (no run_id / figures)")
        for key in ("run_id", "image_sha256", "form"):
            if data.get(key) != manifest.get(key):
                raise SpecError(f"{p}: {key} {data.get(key)!r} is not this run's "
                                f"({manifest.get(key)!r}): figures from another run or image")
        if not isinstance(data["figures"], list):
            raise SpecError(f"{p}: figures is not a list")
        figs += data["figures"]
    return figs


@dataclass
class RowResult:
    rid: str
    status: str        # pass | miss | missing | stretch | unmeasured (stretch, no figure)
    lines: list = field(default_factory=list)   # (corner, value, on, counted)


def check_figure(spec, f):
    """A figure the checker can judge: a known row, a corner, an `on` stamp naming one of the
    spec's objects, and a value that is a number or None (not measured).  Anything else is a run
    error (SpecError): a figure whose object is lost would count or not count by accident (the
    pattern row counts only on array16), and NaN compares false both ways."""
    if not isinstance(f, dict):
        raise SpecError(f"figure {f!r} is not a record")
    src = f.get("source")
    if f.get("row") not in spec["rows"]:
        raise SpecError(f"figure for unknown row {f.get('row')!r} from {src}")
    if not isinstance(f.get("corner"), str) or not f["corner"]:
        raise SpecError(f"{f['row']}: figure from {src} names no corner ({f.get('corner')!r})")
    if f.get("on") not in spec["objects"]:
        raise SpecError(f"{f['row']} at {f['corner']}: figure from {src} is measured on "
                        f"{f.get('on')!r}, not one of the spec's objects {sorted(spec['objects'])}")
    v = f.get("value", "absent")
    if v is None:
        return
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v != v:
        raise SpecError(f"{f['row']} at {f['corner']}: figure from {src} has value {v!r}, "
                        f"not a number or null (not measured)")
    row = spec["rows"][f["row"]]
    # an infinite figure is allowed only on the failing side (a latch that never turns has an
    # infinite decision time); one on the passing side says a measurement went wrong
    if v in (float("inf"), float("-inf")) and (v > 0) == (row["sense"] == "min"):
        raise SpecError(f"{f['row']} at {f['corner']}: figure from {src} is {v} on the "
                        f"passing side of a {row['sense']} row: no measurement gives that")


def evaluate(spec, figures, form="short"):
    by_row = {}
    for f in figures:
        check_figure(spec, f)
        by_row.setdefault(f["row"], []).append(f)
    return [row_result(spec, rid, row, by_row.get(rid, []), form)
            for rid, row in spec["rows"].items()]


def row_result(spec, rid, row, got, form):
    objects = accepted_objects(spec, row)
    counted = [f for f in got if f.get("on") in objects and f["value"] is not None]
    lines = [(f["corner"], f["value"], f.get("on"), f in counted) for f in got]
    if row["kind"] == "stretch":
        return RowResult(rid, "stretch" if counted else "unmeasured", lines)
    if any(not passes(row, f["value"]) for f in counted):
        status = "miss"
    elif not set(required_corners(spec, row, form)) <= {f["corner"] for f in counted}:
        status = "missing"
    else:
        status = "pass"
    return RowResult(rid, status, lines)


# ------------------------------------------------------------------ verdict and report
def verdict(spec, results, nym, repo=REPO):
    """(ok, messages, open entries).  Open entries: (name, status, why) of the list."""
    ok, msgs, open_ = True, [], []

    def fail(text):
        nonlocal ok
        ok = False
        msgs.append("FAIL " + text)
    for r in results:
        listed = nym.get(r.rid, (None, None))[0] == "row"
        if r.status in ("pass", "stretch"):
            if listed:
                fail(f"{r.rid}: {'met' if r.status == 'pass' else 'measured'} now, "
                     f"take it off the not-yet-met list")
        elif listed:
            open_.append((r.rid, r.status + worst_text(spec["rows"][r.rid], r.lines),
                          nym[r.rid][1]))
        else:
            fail(f"{r.rid}: {r.status} and not on the not-yet-met list")
    for item in spec["inventory"]:
        built = item_built(spec, item, repo)
        listed = nym.get(item, (None, None))[0] == "item"
        if listed:
            open_.append((item, "built?" if built else "not built", nym[item][1]))
        elif not built:
            gone = [f for f in evidence_files(spec, item, repo) if not f.is_file()]
            fail(f"{item}: not built ({gone[0].relative_to(repo)}"
                 f"{f' and {len(gone) - 1} more' if len(gone) > 1 else ''} missing) "
                 f"and not on the not-yet-met list")
    for name, (what, _why) in nym.items():
        known = spec["rows"] if what == "row" else spec["inventory"]
        if name not in known:
            fail(f"the not-yet-met list names an unknown {what} {name}")
    if spec.get("released") and nym:
        fail("released, but the not-yet-met list is not empty")
    return ok, msgs, open_


def worst_text(row, lines):
    """', worst 10.35 pJ at ff/-40 on slice' for the least favourable figure measured, if any."""
    got = [(v, c, on) for c, v, on, _counted in lines if v is not None]
    if not got:
        return ""
    sign = 1 if row["sense"] == "max" else -1
    v, c, on = max(got, key=lambda g: sign * g[0])
    return f", worst {_fmt(v)} {row['unit']} at {c} on {on}"


def _fmt(x):
    if x is None:
        return "-"
    if isinstance(x, float):
        return f"{x:.4g}"
    return str(x)


def report(spec, results):
    out = ["| row | corner | on | measured | limit | spec | unit | margin | status |",
           "|---|---|---|---|---|---|---|---|---|"]
    for r in results:
        row = spec["rows"][r.rid]
        for corner, value, on, counted in sorted(r.lines or [("-", None, "-", False)],
                                                 key=lambda t: (str(t[0]), str(t[2]))):
            if r.status in ("stretch", "unmeasured"):
                st = r.status
            elif not counted:
                st = "not counted" if value is not None else "not measured"
            else:
                st = "ok" if passes(row, value) else "MISS"
            out.append(f"| {r.rid} | {corner} | {on or '-'} | {_fmt(value)} | {row['sense']} "
                       f"{_fmt(row['limit'])} | {_fmt(row['spec'])} | {row['unit']} | "
                       f"{_fmt(margin(row, value))} | {st} |")
    return "\n".join(out)


def not_yet_met_text(open_):
    lines = [f"- {name} ({status}): {why}" for name, status, why in open_]
    return "Not yet met (the one list; no release while it holds an entry):\n" + \
        ("\n".join(lines) or "- (none)")


def worst_corners(spec, figures):
    """row -> (worst corner, value) over the pvt corners of each pvt row; None where every corner
    gives the same value.  Ties go to the first corner in long-form order."""
    out = {}
    order = {k: i for i, k in enumerate(pvt_keys(spec))}
    for rid, row in spec["rows"].items():
        vals = {f["corner"]: f["value"] for f in figures
                if f["row"] == rid and f["corner"] in order and f["value"] is not None}
        if row["corners"] != "pvt" or not vals:
            continue
        sign = -1 if row["sense"] == "max" else 1
        best = min(vals, key=lambda c: (sign * vals[c], order[c]))
        out[rid] = None if len(set(vals.values())) == 1 else (best, vals[best])
    return out


def corner_matrix(spec, figures):
    """Markdown: one line a pvt row, one column a corner, and the worst corner named."""
    keys = pvt_keys(spec)
    worst = worst_corners(spec, figures)
    out = ["| row | limit | " + " | ".join(keys) + " | worst |",
           "|---|---|" + "---|" * len(keys) + "---|"]
    for rid, row in spec["rows"].items():
        if row["corners"] != "pvt":
            continue
        vals = {f["corner"]: f["value"] for f in figures if f["row"] == rid}
        cells = []
        for k in keys:
            v = vals.get(k)
            cells.append(_fmt(v) + (" MISS" if v is not None and not passes(row, v) else ""))
        w = worst.get(rid)
        out.append(f"| {rid} | {row['sense']} {_fmt(row['limit'])} | " + " | ".join(cells) +
                   f" | {w[0] if w else '-'} |")
    return "\n".join(out)


def parse_worst(md_text):
    """row -> worst corner from a corner matrix (reports/long.md); rows with '-' are left out."""
    out, header = {}, None
    for line in md_text.splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if cells and cells[0] == "row" and cells[-1] == "worst":
            header = cells
            continue
        if header and len(cells) == len(header) and not set(cells[0]) <= set("-"):
            if cells[-1] != "-":
                out[cells[0]] = cells[-1]
        elif header and not line.strip():
            header = None
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("figures", nargs="*", help="figures JSON files of one run")
    ap.add_argument("--manifest", required=True, help="the run's manifest.json")
    ap.add_argument("--out", help="write the Markdown report here too")
    a = ap.parse_args(argv)
    try:
        manifest = json.loads(Path(a.manifest).read_text())
        spec, nym = load_spec(), load_not_yet_met()
        figures = load_figures(a.figures, manifest)
        results = evaluate(spec, figures, manifest["form"])
    except (SpecError, OSError, KeyError, json.JSONDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    ok, msgs, open_ = verdict(spec, results, nym)
    text = (f"Run {manifest['run_id']} ({manifest['form']} form), image {manifest['image']} "
            f"(sha256 {manifest['image_sha256'][:12]})\n\n" + report(spec, results) + "\n\n" +
            not_yet_met_text(open_))
    if msgs:
        text += "\n\n" + "\n".join(msgs)
    print(text)
    if a.out:
        Path(a.out).write_text(text + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
