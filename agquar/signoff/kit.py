"""Shared plumbing for the sign-off runners (drc, extract, lvs).

Kit look-up (a missing kit raises NoKitError, whose message starts with "nokit"), tool
look-up and execution (a missing or crashing tool raises ToolError naming the tool and the
log in the run folder), and result files that are deleted at the start of a run and written
atomically at its end, so a failed run never leaves a file that looks like a pass.

What bounds each tool run.  No run is limited by wall-clock seconds: a time limit makes the
result depend on the machine's load, so the same design could pass on an idle machine and fail
on a busy one.  Every tool call is bounded by count instead, and every call gets stdin from
/dev/null so that no tool can wait for a keyboard:
- Magic (DRC, extraction): one fixed layout, one pass of a fixed script (gds read, one
  `drc check`/`drc catchup`, one extract) that ends in `quit -noprompt`; the end marker
  MAGIC_DONE tells a finished script from one that stopped early.
- KLayout (DRC): one pass of the kit's fixed list of rules over one fixed layout (thr=1
  thread unless asked).
- netgen (LVS): one comparison of two fixed netlists in batch mode; its matching refines a
  partition of the devices and nets and stops when a pass splits no class, so the passes
  are bounded by the number of devices and nets.
- xschem: one netlist of one schematic (-n -s -q -x: netlist, then quit), no GUI.
- ngspice: benches/ngspice.count_limits() puts the Newton iteration caps on the deck (ITL1 for
  the operating point, ITL2 for each gmin/source step and DC sweep point, ITL4 per transient
  time point; ngspice raises any cap below 100 to 100) and the gmin/source step counts; a
  transient has a fixed tstop and maximum step, and benches/ngspice.point_cap() stops an
  analysis after a fixed number of time points (ngspice-45 ignores ITL5, the old total
  transient limit: it warns "option itl5 is currently unsupported").  Searches are bounded
  the same way: comparator offset by a fixed number of bisection steps, Monte Carlo by a
  fixed list of seeds, corners by a fixed list.
"""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

KIT = "sky130A"

# Kit files the runners read, relative to $PDK_ROOT.
KIT_FILES = {
    "klayout_drc": f"{KIT}/libs.tech/klayout/drc/{KIT}_mr.drc",
    "magicrc": f"{KIT}/libs.tech/magic/{KIT}.magicrc",
    "magic_tech": f"{KIT}/libs.tech/magic/{KIT}.tech",
    "netgen_setup": f"{KIT}/libs.tech/netgen/{KIT}_setup.tcl",
    "spice_lib": f"{KIT}/libs.tech/combined/sky130.lib.spice",
}

# Printed by every Magic script as its last act: a log without it means Magic stopped early.
MAGIC_DONE = "AGQUAR_MAGIC_DONE"


class SignoffError(RuntimeError):
    """The run itself failed (as opposed to the design failing a check)."""


class NoKitError(SignoffError):
    """$PDK_ROOT unset or the kit files missing. The message always contains "nokit"."""


class ToolError(SignoffError):
    """A tool is missing, crashed, failed or stopped before its end marker."""


def kit_paths(need=tuple(KIT_FILES)) -> dict[str, Path]:
    """Absolute paths of the kit files in `need`, plus "pdk_root"; NoKitError if any is missing."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NoKitError("nokit: PDK_ROOT is not set")
    rootp = Path(root)
    if not rootp.is_dir():
        raise NoKitError(f"nokit: PDK_ROOT={root} is not a directory")
    out = {"pdk_root": rootp.resolve()}
    missing = []
    for key in need:
        p = rootp / KIT_FILES[key]
        if not p.is_file():
            missing.append(str(p))
        out[key] = p.resolve() if p.exists() else p
    if missing:
        raise NoKitError(f"nokit: {KIT} kit files missing under PDK_ROOT={root}: "
                         + ", ".join(missing))
    return out


def tool(name: str, rundir: Path | None = None) -> str:
    path = shutil.which(name)
    if not path:
        where = f" (run folder {rundir})" if rundir else ""
        raise ToolError(f"{name}: tool not found on PATH{where}")
    return path


def run_tool(name: str, argv: list[str], rundir: Path, log: str,
             env: dict | None = None, ok_codes=(0,)) -> tuple[str, float]:
    """Run `argv` in `rundir`, stdout+stderr to rundir/log. Returns (log text, seconds taken,
    recorded only). Raises ToolError on a missing tool, a signal or an exit code not in
    ok_codes. No time limit: the caller's input bounds the run (see the module doc)."""
    exe = tool(argv[0], rundir)
    logp = rundir / log
    full_env = dict(os.environ)
    full_env.setdefault("OMP_NUM_THREADS", "1")
    if env:
        full_env.update(env)
    t0 = time.monotonic()
    try:
        with open(logp, "w") as fh:
            proc = subprocess.run([exe] + argv[1:], cwd=rundir, stdout=fh,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                  env=full_env)
    except OSError as exc:
        raise ToolError(f"{name}: could not start ({exc}); log {logp}") from None
    dt = time.monotonic() - t0
    text = logp.read_text(errors="replace")
    if proc.returncode < 0:
        raise ToolError(f"{name}: crashed (signal {-proc.returncode}); log {logp}")
    if proc.returncode not in ok_codes:
        raise ToolError(f"{name}: exit code {proc.returncode}; log {logp}")
    return text, dt


def run_magic(script_text: str, rundir: Path, stem: str, kit: dict) -> tuple[str, float]:
    """Run a Magic batch script (written to rundir/stem.tcl, log rundir/stem.log).
    The script must end by printing MAGIC_DONE; a log without it is a crash."""
    script = rundir / f"{stem}.tcl"
    script.write_text(script_text)
    text, dt = run_tool("magic", ["magic", "-dnull", "-noconsole", "-rcfile", str(kit["magicrc"]),
                                  script.name], rundir, f"{stem}.log")
    if "AGQUAR_ERROR" in text:
        line = next(l for l in text.splitlines() if "AGQUAR_ERROR" in l)
        raise ToolError(f"magic: {line.strip()}; log {rundir / (stem + '.log')}")
    if MAGIC_DONE not in text:
        raise ToolError(f"magic: stopped before the end of {script.name} "
                        f"(tech not loaded or script error); log {rundir / (stem + '.log')}")
    return text, dt


def magic_load(gds: Path, top: str) -> str:
    """Tcl that reads `gds`, checks that `top` is in it and loads it."""
    return f"""\
if {{[tech name] != "{KIT}"}} {{ puts "AGQUAR_ERROR tech {KIT} not loaded"; quit -noprompt }}
gds read {{{gds}}}
if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} {{
    puts "AGQUAR_ERROR cell {top} not in {gds}"
    quit -noprompt
}}
load {{{top}}}
select top cell
"""


def prepare_rundir(rundir, result_name: str) -> Path:
    """Create the run folder and delete a stale result file before anything else."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    stale = rundir / result_name
    if stale.exists() or stale.is_symlink():
        stale.unlink()
    return rundir


def check_input(gds, rundir: Path) -> Path:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise SignoffError(f"no GDS file {gds} (run folder {rundir})")
    return gds


def write_result(rundir: Path, result_name: str, data: dict) -> Path:
    """Write the result JSON atomically (temp file + rename)."""
    path = rundir / result_name
    tmp = rundir / (result_name + ".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=False) + "\n")
    os.replace(tmp, path)
    return path
