"""DRC sign-off: the kit's KLayout deck AND Magic's drc(full) style; clean only if both say 0.

    python3 -m agquar.signoff.drc GDS TOP RUNDIR      # exit 0 clean, 1 violations, 2 run error

Why both: the KLayout deck (sky130A_mr.drc) checks nothing unless its switches are given, and
even with all of them it has no poly.4/7/8, licon-enclosure, nwell- or implant-enclosure
checks; Magic's drc(full) has those but misses some the deck has (nsdm.1 spacing, for one).

Scope: density and fill rules are checked on a finished tile, not on a block. Neither deck run
here contains them (sky130A_mr.drc has no density rules; Magic's density check is the separate
check_density.py), so nothing is waived: every rule the two decks report counts.

Run folder: klayout_drc.log, <top>_klayout.lyrdb, magic_drc.tcl/.log, drc_result.json (written
last, atomically; deleted at the start of every run).
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .kit import (SignoffError, ToolError, check_input, kit_paths, magic_load, prepare_rundir,
                  run_magic, run_tool, write_result, MAGIC_DONE)

RESULT = "drc_result.json"
# The deck defines ~240 categories when its switches are on; far fewer means they were ignored.
MIN_KLAYOUT_CATEGORIES = 100


@dataclass
class DrcResult:
    clean: bool
    klayout: dict = field(default_factory=dict)     # rule -> violation count (non-zero only)
    magic: dict = field(default_factory=dict)       # rule -> error-box count (non-zero only)
    klayout_total: int = 0
    magic_total: int = 0                            # Magic error boxes (drc listall why)
    klayout_categories: int = 0                     # rules the deck ran (sanity check)
    runtime_s: dict = field(default_factory=dict)
    rundir: str = ""
    result_file: str = ""

    def summary(self) -> str:
        lines = [f"DRC {'CLEAN' if self.clean else 'FAIL'}: klayout {self.klayout_total}, "
                 f"magic {self.magic_total}"]
        for tool, rules in (("klayout", self.klayout), ("magic", self.magic)):
            for rule, n in sorted(rules.items()):
                lines.append(f"  {tool:8s} {rule}: {n}")
        return "\n".join(lines)


def _klayout(gds: Path, top: str, rundir: Path, kit: dict, threads: int):
    try:
        import klayout.rdb as rdb
    except ImportError as exc:
        raise ToolError(f"klayout: python module klayout.rdb not importable ({exc}); "
                        f"run folder {rundir}") from None

    report = rundir / f"{top}_klayout.lyrdb"
    if report.exists():
        report.unlink()
    argv = ["klayout", "-b", "-r", str(kit["klayout_drc"]),
            "-rd", f"input={gds}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
            "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1",
            "-rd", f"thr={threads}"]
    log, dt = run_tool("klayout", argv, rundir, "klayout_drc.log")
    logp = rundir / "klayout_drc.log"
    if "ERROR" in log or not report.is_file():
        raise ToolError(f"klayout: DRC deck did not finish (no report or ERROR in log); "
                           f"log {logp}")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(report))
    except Exception as exc:          # klayout raises its own RuntimeError on a bad file
        raise ToolError(f"klayout: DRC report {report} unreadable ({exc}); log {logp}") from None
    ncat = sum(1 for _ in db.each_category())
    if ncat < MIN_KLAYOUT_CATEGORIES:
        raise ToolError(f"klayout: the deck ran only {ncat} rule categories (switches "
                           f"ignored?) - it checked nothing; log {logp}")
    counts: dict[str, int] = {}
    for item in db.each_item():
        cat = db.category_by_id(item.category_id())
        name = cat.name() if cat is not None else "?"
        counts[name] = counts.get(name, 0) + 1
    return counts, ncat, dt


_RULE = re.compile(r"\(([^()]+)\)\s*$")


def _magic(gds: Path, top: str, rundir: Path, kit: dict):
    script = magic_load(gds, top) + f"""\
drc euclidean on
drc style drc(full)
if {{[drc list style] != "drc(full)"}} {{ puts "AGQUAR_ERROR drc style drc(full) not set"; quit -noprompt }}
drc check
drc catchup
foreach {{rule boxes}} [drc listall why] {{
    puts "AGQUAR_DRC_RULE\t[llength $boxes]\t$rule"
}}
puts "AGQUAR_DRC_TOTAL\t[drc listall count total]"
puts "{MAGIC_DONE}"
quit -noprompt
"""
    log, dt = run_magic(script, rundir, "magic_drc", kit)
    rules, total = parse_magic_log(log, rundir / "magic_drc.log")
    return rules, total, dt


def parse_magic_log(log: str, logp) -> tuple[dict, int]:
    """(rule -> error-box count, Magic's listall total) from the script's AGQUAR_DRC_ lines.
    A rule line that does not parse, or a total that is missing, empty, not a whole number
    or given twice, is a run error (ToolError naming the log and line): never a count of 0."""
    rules: dict[str, int] = {}
    total = None
    for no, line in enumerate(log.splitlines(), 1):
        if line.startswith("AGQUAR_DRC_RULE"):
            parts = line.split("\t", 2)
            if len(parts) != 3 or not parts[1].strip().isdigit() or not parts[2].strip():
                raise ToolError(f"magic: unparsed DRC rule line {logp}:{no}: {line!r}")
            m = _RULE.search(parts[2])
            key = m.group(1) if m else parts[2].strip()
            rules[key] = rules.get(key, 0) + int(parts[1])
        elif line.startswith("AGQUAR_DRC_TOTAL"):
            val = line.split("\t", 1)[1].strip() if "\t" in line else ""
            if not val.isdigit():
                raise ToolError(f"magic: DRC total {val!r} is not a count, {logp}:{no}")
            if total is not None:
                raise ToolError(f"magic: two DRC totals in the log, {logp}:{no}")
            total = int(val)
    if total is None:
        raise ToolError(f"magic: no DRC total in log {logp}")
    if (total > 0) != (sum(rules.values()) > 0):
        # the figure is the box count: a total with no box listed (or boxes under a total of 0)
        # means the listing is incomplete, and a 0 figure would pass what Magic found
        raise ToolError(f"magic: DRC total {total} but {sum(rules.values())} error boxes "
                        f"listed; log {logp}")
    return rules, total


def is_clean(klayout: dict, magic: dict, magic_total: int) -> bool:
    """Clean only when each deck on its own says 0: a violation in either fails the block."""
    return sum(klayout.values()) == 0 and sum(magic.values()) == 0 and magic_total == 0


def run_drc(gds, top: str, rundir, threads: int = 1) -> DrcResult:
    """Run both decks on cell `top` of `gds`; results in rundir/drc_result.json."""
    rundir = prepare_rundir(rundir, RESULT)
    kit = kit_paths(("klayout_drc", "magicrc", "magic_tech"))
    gds = check_input(gds, rundir)
    kl, ncat, t_kl = _klayout(gds, top, rundir, kit, threads)
    mg, mg_total, t_mg = _magic(gds, top, rundir, kit)
    kl_total = sum(kl.values())
    # Magic's own total counts an error in a subcell once per level of hierarchy; its error
    # boxes (drc listall why) count it once: the figure is the box count, and either count
    # above zero fails.
    mg_boxes = sum(mg.values())
    res = DrcResult(clean=is_clean(kl, mg, mg_total),
                    klayout=kl, magic=mg, klayout_total=kl_total, magic_total=mg_boxes,
                    klayout_categories=ncat,
                    runtime_s={"klayout": round(t_kl, 2), "magic": round(t_mg, 2)},
                    rundir=str(rundir), result_file=str(rundir / RESULT))
    write_result(rundir, RESULT, {
        "check": "drc", "status": "clean" if res.clean else "fail",
        "gds": str(gds), "top": top, "kit": str(kit["pdk_root"]),
        "klayout_total": kl_total, "magic_total": mg_boxes, "magic_listall_total": mg_total,
        "klayout": kl, "magic": mg, "klayout_categories": ncat,
        "runtime_s": res.runtime_s,
        "scope": "density/fill not checked on a block (tile sign-off); nothing else waived",
    })
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m agquar.signoff.drc", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("rundir")
    ap.add_argument("--threads", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        res = run_drc(a.gds, a.top, a.rundir, threads=a.threads)
    except SignoffError as exc:
        print(f"DRC ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
