"""LVS sign-off: Magic extraction, then netgen against the schematic netlist.

    python3 -m agquar.signoff.lvs GDS TOP SCHEMATIC RUNDIR [--schematic-top NAME]
    # exit 0 match, 1 mismatch, 2 run error

netgen exits 0 on a mismatch, so the verdict is read from its report. Pass needs ALL of:
  - the last "Final result:" says "Circuits match uniquely.";
  - no "Property errors were found." anywhere (a W or L off by more than the kit's
    tolerance shows only there; the topology still "matches uniquely"), nor a
    "cells had property errors" list or a "(delta=.., cutoff=..)" line;
  - pins matched: no "failed pin matching" anywhere and the top cell's pin table has no
    "**Mismatch**", "(no matching pin)" or "(no pin, ...)" row (an open can print
    "match uniquely with port and property errors" in the body);
  - no own cell treated as a black box (only the kit's sky130_fd_pr__ devices may be
    placeholders; those are compared by their W/L properties).

Run folder: the extraction files (see agquar.signoff.extract, LVS netlist only), netgen.log,
lvs_report.out, lvs_report.json, lvs_result.json (written last; deleted at the start).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .extract import run_extract
from .kit import SignoffError, ToolError, kit_paths, prepare_rundir, run_tool, write_result

RESULT = "lvs_result.json"
KIT_DEVICE_PREFIX = "sky130_fd_pr__"


@dataclass
class LvsResult:
    passed: bool
    final_result: str = ""
    circuits_match: bool = False
    property_errors: bool = False
    pins_matched: bool = False
    black_boxes: list = field(default_factory=list)     # own cells netgen could not compare
    devices: tuple = (0, 0)                             # (layout, schematic), top cell
    nets: tuple = (0, 0)
    mismatch: list = field(default_factory=list)        # first lines of any mismatch
    layout_spice: str = ""
    report: str = ""
    runtime_s: dict = field(default_factory=dict)
    rundir: str = ""
    result_file: str = ""

    def summary(self) -> str:
        head = (f"LVS {'PASS' if self.passed else 'FAIL'}: {self.final_result!r}; "
                f"property errors {'yes' if self.property_errors else 'no'}; "
                f"pins {'matched' if self.pins_matched else 'NOT matched'}; "
                f"devices {self.devices[0]}/{self.devices[1]}, nets {self.nets[0]}/{self.nets[1]}"
                f" (layout/schematic)")
        if self.black_boxes:
            head += f"; black boxes: {', '.join(self.black_boxes)}"
        return "\n".join([head] + ["  " + m for m in self.mismatch])


def _final_result(report: str) -> str:
    idx = report.rfind("Final result:")
    if idx < 0:
        return ""
    tail = report[idx + len("Final result:"):].strip().splitlines()
    return tail[0].strip() if tail else ""


def _top_pin_table(report: str) -> list[str]:
    """Rows of the last 'Subcircuit pins:' table (netgen compares the top cell last)."""
    idx = report.rfind("Subcircuit pins:")
    if idx < 0:
        return []
    rows = []
    for line in report[idx:].splitlines()[1:]:
        if line.startswith("Cell pin lists") or line.startswith("Device classes") \
                or line.startswith("Final result"):
            break
        if line.startswith("Circuit 1:") or set(line.strip()) <= set("-|"):
            continue
        rows.append(line.rstrip())
    return rows


_MISMATCH = re.compile(r"\*\*Mismatch\*\*|no matching|\(no pin|delta=|disagree|failed|"
                       r"do not match|Property errors|MISMATCH|black box|placeholder")


def parse_netgen(report: str, log: str, top: str, json_data=None) -> dict:
    text = report + "\n" + log
    final = _final_result(report) or _final_result(log)
    pin_rows = _top_pin_table(report)
    bad_pin_rows = [r for r in pin_rows if "**Mismatch**" in r or "(no matching pin)" in r
                    or "(no pin" in r]
    black = sorted({m.group(1) for m in re.finditer(
        r"cell (\S+) is a (?:placeholder, treated as a )?black box", text)
        if not m.group(1).startswith(KIT_DEVICE_PREFIX)})
    black += sorted({c for m in re.finditer(
        r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", text)
        for c in m.groups() if not c.startswith(KIT_DEVICE_PREFIX)} - set(black))
    out = {
        "final_result": final,
        "circuits_match": final.startswith("Circuits match uniquely"),
        "property_errors": ("Property errors were found." in text
                            or "had property errors" in text
                            or re.search(r"\(delta=[^)]*cutoff", text) is not None),
        "pins_matched": ("failed pin matching" not in text and not bad_pin_rows
                         and bool(pin_rows)),
        "black_boxes": black,
        "devices": (0, 0), "nets": (0, 0),
    }
    # device/net counts of the top cell: the json's last comparison of it, else the log
    if json_data:
        tops = [e for e in json_data if isinstance(e, dict) and e.get("name") == [top, top]]
        tops = tops or [e for e in json_data if isinstance(e, dict) and "devices" in e]
        if tops:
            e = tops[-1]
            out["devices"] = tuple(sum(n for _, n in side) for side in e["devices"])
            out["nets"] = tuple(e["nets"])
    if out["devices"] == (0, 0):
        d = re.findall(r"Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices", text)
        n = re.findall(r"Circuit 1 contains (\d+) nets,\s+Circuit 2 contains (\d+) nets", text)
        if d:
            out["devices"] = tuple(int(x) for x in d[-1])
        if n:
            out["nets"] = tuple(int(x) for x in n[-1])
    # first lines of any mismatch: the top cell's comparison block
    idx = report.rfind("Subcircuit summary:")
    block = report[idx:] if idx >= 0 else report
    mism = [l.rstrip() for l in block.splitlines() if _MISMATCH.search(l)]
    mism += [l for l in bad_pin_rows if l not in mism]
    out["mismatch"] = mism[:25]
    return out


def run_lvs(gds, top: str, schematic_spice, rundir,
            schematic_top: str | None = None) -> LvsResult:
    """Extract `top` from `gds` and compare it with subckt `schematic_top` (default `top`) of
    `schematic_spice`. Results in rundir/lvs_result.json."""
    rundir = prepare_rundir(rundir, RESULT)
    kit = kit_paths(("magicrc", "magic_tech", "netgen_setup"))
    sch = Path(schematic_spice).resolve()
    if not sch.is_file():
        raise SignoffError(f"no schematic netlist {sch} (run folder {rundir})")
    sch_top = schematic_top or top
    ext = run_extract(gds, top, rundir, pex=False)
    report_p = rundir / "lvs_report.out"
    json_p = rundir / "lvs_report.json"
    for p in (report_p, json_p):
        if p.exists():
            p.unlink()
    argv = ["netgen", "-batch", "lvs", f"{ext.lvs_spice} {top}", f"{sch} {sch_top}",
            str(kit["netgen_setup"]), report_p.name, "-json"]
    log, dt = run_tool("netgen", argv, rundir, "netgen.log")
    if not report_p.is_file() or "Final result" not in (report_p.read_text() + log):
        raise ToolError(f"netgen: no comparison result (cell {top} / {sch_top} not "
                           f"found or netlist unreadable?); log {rundir / 'netgen.log'}")
    report = report_p.read_text(errors="replace")
    jdata = None
    if json_p.is_file():
        try:
            jdata = json.loads(json_p.read_text())
        except json.JSONDecodeError:
            jdata = None
    p = parse_netgen(report, log, top, jdata)
    passed = (p["circuits_match"] and not p["property_errors"] and p["pins_matched"]
              and not p["black_boxes"])
    res = LvsResult(passed=passed, final_result=p["final_result"],
                    circuits_match=p["circuits_match"], property_errors=p["property_errors"],
                    pins_matched=p["pins_matched"], black_boxes=p["black_boxes"],
                    devices=p["devices"], nets=p["nets"], mismatch=p["mismatch"],
                    layout_spice=ext.lvs_spice, report=str(report_p),
                    runtime_s={"extract": ext.runtime_s, "netgen": round(dt, 2)},
                    rundir=str(rundir), result_file=str(rundir / RESULT))
    write_result(rundir, RESULT, {
        "check": "lvs", "status": "pass" if passed else "fail",
        "gds": str(Path(gds).resolve()), "top": top, "schematic": str(sch),
        "schematic_top": sch_top, "kit": str(kit["pdk_root"]),
        "final_result": res.final_result, "circuits_match": res.circuits_match,
        "property_errors": res.property_errors, "pins_matched": res.pins_matched,
        "black_boxes": res.black_boxes,
        "devices_layout": res.devices[0], "devices_schematic": res.devices[1],
        "nets_layout": res.nets[0], "nets_schematic": res.nets[1],
        "ports_layout": ext.ports, "mismatch": res.mismatch, "runtime_s": res.runtime_s,
    })
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m agquar.signoff.lvs", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("schematic")
    ap.add_argument("rundir")
    ap.add_argument("--schematic-top", default=None)
    a = ap.parse_args(argv)
    try:
        res = run_lvs(a.gds, a.top, a.schematic, a.rundir, schematic_top=a.schematic_top)
    except SignoffError as exc:
        print(f"LVS ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
