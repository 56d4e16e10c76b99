"""Hold measured figures against the specification table and print the one not-yet-met list.

Figures are JSON files, each a list of {"row": id, "corner": "tt/27" | "layout", "value": x,
"source": "bench"}.  Exit status: 0 when every binding row passes at its required corners or
stands on the not-yet-met list; 1 otherwise (and always 1 once released with a row on the list).
"""
import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

HERE = Path(__file__).resolve().parent
SPEC = HERE / "spec.yaml"
NOT_YET_MET = HERE / "not_yet_met.yaml"


class SpecError(Exception):
    pass


def load_spec(path=SPEC):
    spec = yaml.safe_load(Path(path).read_text())
    for rid, row in spec["rows"].items():
        _check_revision(rid, row)
    return spec


def _check_revision(rid, row):
    """A limit may differ from the brief once, by a factor of 2 at most, with a written reason."""
    brief, limit = row.get("brief"), row.get("limit")
    if brief in (None, 0) or limit == brief:
        return
    if not row.get("revised_because"):
        raise SpecError(f"{rid}: limit {limit} differs from brief {brief} with no revised_because")
    if limit == 0 or abs(math.log2(limit / brief)) > 1.0 + 1e-9:
        raise SpecError(f"{rid}: limit {limit} is more than a factor of 2 from brief {brief}")


def load_not_yet_met(path=NOT_YET_MET):
    entries = yaml.safe_load(Path(path).read_text()) or []
    return {e["row"]: e.get("why", "") for e in entries}


def corner_key(c):
    """[tt, 27] -> 'tt/27'; [layout, layout] -> 'layout'."""
    return "layout" if c[0] == "layout" else f"{c[0]}/{c[1]}"


def required_corners(spec, row):
    """Corners a row must be measured at.  'pvt' rows need the short form at least."""
    if row["corners"] == "pvt":
        return [corner_key(c) for c in spec["short_corners"]]
    return [corner_key(c) for c in row["corners"]]


def passes(row, value):
    if row["limit"] is None or value is None:
        return True
    if row["sense"] == "max":
        return value <= row["limit"]
    return value >= row["limit"]


def margin(row, value):
    if row["limit"] is None or value is None:
        return None
    return row["limit"] - value if row["sense"] == "max" else value - row["limit"]


def load_figures(paths):
    figs = []
    for p in paths:
        for f in json.loads(Path(p).read_text()):
            figs.append(f)
    return figs


@dataclass
class RowResult:
    rid: str
    status: str                       # pass | miss | missing | stretch
    lines: list = field(default_factory=list)   # (corner, value, source)


def evaluate(spec, figures):
    by_row = {}
    for f in figures:
        if f["row"] not in spec["rows"]:
            raise SpecError(f"figure for unknown row {f['row']!r} from {f.get('source')}")
        by_row.setdefault(f["row"], []).append(f)
    results = []
    for rid, row in spec["rows"].items():
        got = by_row.get(rid, [])
        lines = [(f["corner"], f["value"], f.get("source", "")) for f in got]
        if row["kind"] == "stretch":
            results.append(RowResult(rid, "stretch", lines))
            continue
        seen = {f["corner"] for f in got if f["value"] is not None}   # None: not measured
        if any(not passes(row, f["value"]) for f in got):
            status = "miss"
        elif not set(required_corners(spec, row)) <= seen:
            status = "missing"
        else:
            status = "pass"
        results.append(RowResult(rid, status, lines))
    return results


def _fmt(x):
    if x is None:
        return "-"
    if isinstance(x, float):
        return f"{x:.4g}"
    return str(x)


def report(spec, results, nym):
    out = ["| row | corner | measured | limit | brief | unit | margin | status |",
           "|---|---|---|---|---|---|---|---|"]
    for r in results:
        row = spec["rows"][r.rid]
        lines = r.lines or [("-", None, "")]
        for corner, value, _src in sorted(lines, key=lambda t: str(t[0])):
            st = r.status if value is None else (
                "stretch" if r.status == "stretch" else ("ok" if passes(row, value) else "MISS"))
            out.append(f"| {r.rid} | {corner} | {_fmt(value)} | {row['sense']} {_fmt(row['limit'])} "
                       f"| {_fmt(row['brief'])} | {row['unit']} | {_fmt(margin(row, value))} | {st} |")
    return "\n".join(out)


def verdict(spec, results, nym):
    """Return (ok, messages, not_yet_met_rows)."""
    ok, msgs, open_rows = True, [], []
    for r in results:
        if r.status == "stretch":
            continue
        listed = r.rid in nym
        if r.status == "pass" and listed:
            msgs.append(f"now met, take it off the not-yet-met list: {r.rid}")
        if r.status != "pass":
            if listed:
                open_rows.append((r.rid, r.status, nym[r.rid]))
            else:
                ok = False
                msgs.append(f"FAIL {r.rid}: {r.status} and not on the not-yet-met list")
    for rid in nym:
        if rid not in spec["rows"]:
            ok = False
            msgs.append(f"FAIL not-yet-met list names unknown row {rid}")
    if spec.get("released") and open_rows:
        ok = False
        msgs.append("FAIL released, but the not-yet-met list holds rows")
    return ok, msgs, open_rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("figures", nargs="+", help="figures JSON files")
    ap.add_argument("--out", help="write the Markdown report here too")
    a = ap.parse_args(argv)
    spec, nym = load_spec(), load_not_yet_met()
    results = evaluate(spec, load_figures(a.figures))
    text = report(spec, results, nym)
    ok, msgs, open_rows = verdict(spec, results, nym)
    text += "\n\nNot yet met (binding rows measured short of their limit, or not measured yet):\n"
    text += "\n".join(f"- {rid} ({st}): {why}" for rid, st, why in open_rows) or "- (none)"
    if msgs:
        text += "\n\n" + "\n".join(msgs)
    print(text)
    if a.out:
        Path(a.out).write_text(text + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
