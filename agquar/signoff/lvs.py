"""LVS sign-off: Magic extraction, then netgen against the schematic netlist.

    python3 -m agquar.signoff.lvs GDS TOP SCHEMATIC RUNDIR --ports P1,P2,... [--schematic-top NAME]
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
    placeholders; those are compared by their W/L properties), and no own cell defined
    empty in either netlist (netgen compares it by its pins alone, silently);
  - the ports in the interface's order: the schematic's .subckt line lists exactly `ports`,
    in that order, and the layout has exactly those ports.

Port order.  netgen matches pins by name, so two ports swapped on the .subckt line pass it;
yet every user of the subcircuit (a bench, the array above it) connects by position.  The
order is the interface's, which the caller gives (`ports`: for the slice, slice.PORTS, the
list the generator writes the .subckt line from): neither netlist under test can vouch for
its own order, and a layout has none (Magic lists its ports as the labels come).

A run error (SignoffError), never a verdict: no report, a report without a final result, a
missing or unreadable lvs_report.json or one without the top cell's comparison (device and
net counts are read from it only), no .subckt line for the schematic's top cell.

Run folder: the extraction files (see agquar.signoff.extract, LVS netlist only), netgen.log,
lvs_report.out, lvs_report.json, lvs_result.json (written last).  Every one of them is
deleted before anything runs, so a tool that writes nothing cannot leave an earlier verdict.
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
    port_order_ok: bool = False                         # .subckt line and layout ports = `ports`
    schematic_ports: list = field(default_factory=list)  # the .subckt line's ports, in order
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
                f"port order {'as the interface' if self.port_order_ok else 'NOT as the interface'}; "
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


def _top_counts(json_data, top, sch_top, json_name):
    """((layout, schematic) devices, (layout, schematic) nets) of the top cell's comparison:
    the json's last entry named [top, sch_top]."""
    if json_data is None:
        raise ToolError(f"netgen: no readable {json_name}")
    if not isinstance(json_data, list):
        raise ToolError(f"netgen: {json_name} is not a list of comparisons")
    tops = [e for e in json_data if isinstance(e, dict) and e.get("name") == [top, sch_top]]
    if not tops:
        raise ToolError(f"netgen: {json_name} has no comparison of {top} / {sch_top}")
    e = tops[-1]
    try:
        devices = tuple(sum(int(n) for _, n in side) for side in e["devices"])
        nets = tuple(int(n) for n in e["nets"])
    except (KeyError, TypeError, ValueError) as exc:
        raise ToolError(f"netgen: {json_name}: the {top} comparison's devices/nets do not "
                        f"parse ({exc!r})") from None
    if len(devices) != 2 or len(nets) != 2:
        raise ToolError(f"netgen: {json_name}: the {top} comparison has not two circuits")
    return devices, nets


def _joined(text: str) -> list[list[str]]:
    """The netlist's lines as token lists, continuation lines joined, comments dropped."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [l.split() for l in lines if l.split() and not l.lstrip().startswith("*")]


def subckt_ports(text: str, name: str, where="netlist") -> list[str]:
    """The ports of `.subckt name` in order (continuation lines joined; parameters from the
    first `key=value` on dropped).  No such line, or two, is a run error."""
    heads = [toks for toks in _joined(text)
             if len(toks) > 1 and toks[0].lower() == ".subckt" and toks[1] == name]
    if len(heads) != 1:
        raise SignoffError(f"{where}: {len(heads)} .subckt {name} lines, one expected")
    ports = []
    for tok in heads[0][2:]:
        if "=" in tok:
            break
        ports.append(tok)
    return ports


def empty_cells(text: str) -> list[str]:
    """Own subcircuits (the top among them) defined with no element inside.  netgen compares
    such a cell by its pins alone and says nothing of it, as of a black box: whatever it
    should hold goes unchecked.  The kit's device cells are not own cells."""
    out, cur, n = [], None, 0
    for toks in _joined(text):
        head = toks[0].lower()
        if head == ".subckt" and len(toks) > 1:
            cur, n = toks[1], 0
        elif head == ".ends":
            if cur is not None and n == 0 and not cur.startswith(KIT_DEVICE_PREFIX):
                out.append(cur)
            cur = None
        elif cur is not None and not head.startswith("."):
            n += 1
    return out


def port_order(sch_ports, layout_ports, ports) -> list[str]:
    """Mismatch lines of the port check: the schematic's .subckt order against the interface
    `ports`, and the layout's port names against the same set (empty: the check passes)."""
    out = []
    if list(sch_ports) != list(ports):
        diff = [f"{i}: {a} (interface {b})" for i, (a, b) in enumerate(zip(sch_ports, ports))
                if a != b]
        out.append(f"port order: schematic .subckt lists {len(sch_ports)} ports, the "
                   f"interface {len(ports)}; differ at " + (", ".join(diff[:6]) or "the end"))
    if set(layout_ports) != set(ports):
        out.append(f"ports: layout lacks {sorted(set(ports) - set(layout_ports))}, has extra "
                   f"{sorted(set(layout_ports) - set(ports))}")
    return out


_MISMATCH = re.compile(r"\*\*Mismatch\*\*|no matching|\(no pin|delta=|disagree|failed|"
                       r"do not match|Property errors|MISMATCH|black box|placeholder")


def parse_netgen(report: str, log: str, top: str, json_data, sch_top: str | None = None,
                 json_name: str = "lvs_report.json") -> dict:
    """The verdict's parts from netgen's report, log and json.  Device and net counts come from
    the json's comparison of the top cell only; a json that is missing (None), not a list, or
    without a well-formed entry for [top, sch_top] is a run error, never counts of (0, 0)."""
    sch_top = sch_top or top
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
    }
    out["devices"], out["nets"] = _top_counts(json_data, top, sch_top, json_name)
    # first lines of any mismatch: the top cell's comparison block
    idx = report.rfind("Subcircuit summary:")
    block = report[idx:] if idx >= 0 else report
    mism = [l.rstrip() for l in block.splitlines() if _MISMATCH.search(l)]
    mism += [l for l in bad_pin_rows if l not in mism]
    out["mismatch"] = mism[:25]
    return out


OUTPUTS = ("lvs_report.out", "lvs_report.json", "netgen.log")


def run_lvs(gds, top: str, schematic_spice, rundir, schematic_top: str | None = None, *,
            ports) -> LvsResult:
    """Extract `top` from `gds` and compare it with subckt `schematic_top` (default `top`) of
    `schematic_spice`; `ports` is the interface, in order (module doc: Port order).  Results
    in rundir/lvs_result.json."""
    rundir = prepare_rundir(rundir, RESULT)
    for name in OUTPUTS:                 # no earlier report may stand for this run
        (rundir / name).unlink(missing_ok=True)
    ports = list(ports)
    if not ports:
        raise SignoffError(f"LVS of {top}: no interface ports given (run folder {rundir})")
    kit = kit_paths(("magicrc", "magic_tech", "netgen_setup"))
    sch = Path(schematic_spice).resolve()
    if not sch.is_file():
        raise SignoffError(f"no schematic netlist {sch} (run folder {rundir})")
    sch_top = schematic_top or top
    sch_ports = subckt_ports(sch.read_text(errors="replace"), sch_top, str(sch))
    ext = run_extract(gds, top, rundir, pex=False)
    report_p = rundir / "lvs_report.out"
    json_p = rundir / "lvs_report.json"
    argv = ["netgen", "-batch", "lvs", f"{ext.lvs_spice} {top}", f"{sch} {sch_top}",
            str(kit["netgen_setup"]), report_p.name, "-json"]
    log, dt = run_tool("netgen", argv, rundir, "netgen.log")
    if not report_p.is_file() or "Final result" not in (report_p.read_text() + log):
        raise ToolError(f"netgen: no comparison result (cell {top} / {sch_top} not "
                           f"found or netlist unreadable?); log {rundir / 'netgen.log'}")
    report = report_p.read_text(errors="replace")
    try:
        jdata = json.loads(json_p.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise ToolError(f"netgen: {json_p} missing or unreadable ({exc}); log "
                        f"{rundir / 'netgen.log'}") from None
    p = parse_netgen(report, log, top, jdata, sch_top, str(json_p))
    black = sorted(set(p["black_boxes"]) | set(empty_cells(Path(ext.lvs_spice).read_text()))
                   | set(empty_cells(sch.read_text(errors="replace"))))
    ports_bad = port_order(sch_ports, ext.ports, ports)
    passed = (p["circuits_match"] and not p["property_errors"] and p["pins_matched"]
              and not black and not ports_bad)
    res = LvsResult(passed=passed, final_result=p["final_result"],
                    circuits_match=p["circuits_match"], property_errors=p["property_errors"],
                    pins_matched=p["pins_matched"], black_boxes=black,
                    port_order_ok=not ports_bad, schematic_ports=sch_ports,
                    devices=p["devices"], nets=p["nets"], mismatch=ports_bad + p["mismatch"],
                    layout_spice=ext.lvs_spice, report=str(report_p),
                    runtime_s={"extract": ext.runtime_s, "netgen": round(dt, 2)},
                    rundir=str(rundir), result_file=str(rundir / RESULT))
    write_result(rundir, RESULT, {
        "check": "lvs", "status": "pass" if passed else "fail",
        "gds": str(Path(gds).resolve()), "top": top, "schematic": str(sch),
        "schematic_top": sch_top, "kit": str(kit["pdk_root"]),
        "final_result": res.final_result, "circuits_match": res.circuits_match,
        "property_errors": res.property_errors, "pins_matched": res.pins_matched,
        "black_boxes": res.black_boxes, "port_order_ok": res.port_order_ok,
        "devices_layout": res.devices[0], "devices_schematic": res.devices[1],
        "nets_layout": res.nets[0], "nets_schematic": res.nets[1],
        "ports": ports, "ports_schematic": sch_ports,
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
    ap.add_argument("--ports", required=True,
                    help="the interface's ports in order, comma-separated")
    ap.add_argument("--schematic-top", default=None)
    a = ap.parse_args(argv)
    try:
        res = run_lvs(a.gds, a.top, a.schematic, a.rundir, schematic_top=a.schematic_top,
                      ports=[p for p in a.ports.split(",") if p])
    except SignoffError as exc:
        print(f"LVS ERROR: {exc}", file=sys.stderr)
        return 2
    print(res.summary())
    return 0 if res.passed else 1


if __name__ == "__main__":
    sys.exit(main())
