"""Run one ngspice deck in batch, one thread, and refuse a run that failed quietly.

ngspice exits 0 when an analysis aborts or a measurement fails, so the log is read as well.

A run is bounded by count, never by seconds (see agquar/signoff/kit.py): count_limits() gives
the `.option` line with the Newton iteration caps and the gmin/source step counts, and
point_cap() the `.control` line that stops an analysis after a fixed number of time points.
Measured on ngspice-45 (`option` prints the values in force, `rusage` the counts):
- ITL1 (operating point), ITL2 (each gmin/source step, DC sweep point) and ITL4 (each
  transient time point) are honoured, but ngspice raises any cap below 100 to 100 (NIiter:
  ITL4=1 and ITL4=10 gave the same iterations), so only values of 100 and more act.
- GMINSTEPS and SRCSTEPS (synonym ITL6) are honoured: 1 (the default) = adaptive stepping,
  whose step count is bounded only by its smallest step factor; n > 1 = a fixed ladder of n
  steps (log: "Starting spice3 gmin stepping"), a strict count.  They run only when the
  direct Newton solve of the operating point fails.
- ITL3 and ITL5 are not: ngspice-45 warns "option itlN is currently unsupported".  There is
  no option for a total transient step count; `stop after N` in .control is the count limit
  (each following analysis is interrupted after N points, "simulation interrupted" in the
  log, exit 0; the count restarts for each analysis in a loop).
"""
import os
import shutil
import subprocess
import time
from pathlib import Path

from ..process import sky130
from . import profile

BAD_LOG_WORDS = ("aborted", "Error", "error:", "failed", "could not find a valid modelname",
                 "singular matrix", "Timestep too small",
                 "interrupted")      # a point_cap() stop: the analysis did not reach tstop

# Effective Newton cap of ngspice-45 (it raises smaller ITLx values to this): stating it in the
# deck makes the bound visible without changing any result.
NEWTON_CAP = 100


class BenchError(RuntimeError):
    pass


def model_lib():
    """The kit's combined model library (loads several times faster than libs.tech/ngspice's)."""
    try:
        return sky130.kit_file("spice_lib")
    except FileNotFoundError as e:
        raise BenchError(str(e)) from None


def count_limits(newton=NEWTON_CAP, gminsteps=1, srcsteps=1):
    """The `.option` line bounding each solve by count: Newton iterations per operating point,
    per gmin/source/sweep step and per transient time point; gmin and source steps.  The
    defaults are ngspice's effective ones, so adding the line changes no result; pass
    gminsteps, srcsteps > 1 for fixed ladders (a strict count, but they may converge less)."""
    if newton < NEWTON_CAP:
        raise ValueError(f"ngspice raises Newton caps below {NEWTON_CAP} to {NEWTON_CAP}")
    return (f".option itl1={newton} itl2={newton} itl4={newton} "
            f"gminsteps={gminsteps} srcsteps={srcsteps}")


def point_cap(points):
    """The `.control` line (before the analyses) that interrupts each analysis after `points`
    accepted points; run() then fails on "interrupted".  Choose it well above tstop/tmax."""
    return f"stop after {int(points)}"


# Accepted time points a transient may take, per print step: ngspice steps finer than the print
# step only near edges and breakpoints, so a run that needs more has stalled.
POINTS_PER_STEP = 100


def tran_cap(tstop, tstep):
    """point_cap() for a transient of tstop with print step tstep (any one unit)."""
    return point_cap(POINTS_PER_STEP * tstop / tstep)


# The .control block of a deck with one nominal transient (the array blocks' benches): a bounded
# point count, the run marker read.collect() splits on, the transient (its largest step tmax
# where the deck gives one), and the exit.  Jinja text, appended to a deck template.
NOMINAL_TRAN = """\
.control
set num_threads=1
{{ stop_limit }}
option noinit
echo "AGQUAR_RUN nominal"
tran {{ step }}n {{ tstop }}n{% if tmax %} 0 {{ tmax }}n{% endif %}
quit 0
.endc
.end
"""


def _meas_failure(line, may_fail):
    """A log line of a failed .meas whose name starts with one of `may_fail`."""
    w = line.split()
    if len(w) >= 3 and w[0] == "Error:" and w[1] == "measure":
        return w[2].lower().startswith(may_fail)
    if len(w) >= 3 and w[0].lower() == ".meas" and line.rstrip().endswith("failed!"):
        return w[2].lower().startswith(may_fail)
    return len(w) == 3 and w[1] == "=" and w[2] == "failed" and w[0].lower().startswith(may_fail)


def _stamp(path):
    """The file's modification time in ns, or None when it does not exist."""
    return path.stat().st_mtime_ns if path.exists() else None


def run(deck, rundir, name, may_fail=()):
    """Write `deck` to rundir/name.cir, run it, return the log text; raise on any failure.
    A .meas whose name starts with one of `may_fail` may fail (say, an output bit that did not
    toggle, which the caller then counts); any other failed measurement stops the run.
    Every run, failed or not, leaves its profile in rundir/name.profile.json (profile.py)."""
    if not shutil.which("ngspice"):
        raise BenchError(f"ngspice: tool not found on PATH (run folder {rundir})")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    cir, log = rundir / f"{name}.cir", rundir / f"{name}.log"
    # the profile counts time points and analysis time: an echo naming each analysis of the
    # .control before it and `rusage` after it (neither prints a BAD_LOG_WORDS word)
    cir.write_text(profile.instrument(deck))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # no time limit: the deck's count limits bound the run; no stdin, so nothing waits for input
    old, t0 = _stamp(log), time.monotonic()
    proc = subprocess.run(["ngspice", "-b", cir.name, "-o", log.name], cwd=rundir, env=env,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - t0
    text = log.read_text(errors="replace") if log.exists() else ""
    # a log this run did not write (ngspice died before opening it) is no profile of this run
    profile.write_record(rundir / f"{name}.profile.json",
                         profile.record(text if _stamp(log) != old else "", deck, wall, cir.name))
    may_fail = tuple(may_fail)
    checked = "\n".join(l for l in text.splitlines()
                        if not (may_fail and _meas_failure(l, may_fail)))
    bad = [w for w in BAD_LOG_WORDS if w in checked]
    if proc.returncode != 0 or bad:
        how = f"signal {-proc.returncode}" if proc.returncode < 0 else f"exit {proc.returncode}"
        raise BenchError(f"ngspice: failed on {cir} ({how}, {bad or 'no log words'}); log {log}")
    return text
