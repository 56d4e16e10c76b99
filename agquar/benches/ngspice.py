"""Run one ngspice deck in batch, one thread, and refuse a run that failed quietly.

ngspice exits 0 when an analysis aborts or a measurement fails, so the log is read as well.
"""
import os
import shutil
import subprocess
from pathlib import Path

from ..process import sky130

BAD_LOG_WORDS = ("aborted", "Error", "error:", "failed", "could not find a valid modelname",
                 "singular matrix", "Timestep too small")


class BenchError(RuntimeError):
    pass


def model_lib():
    """The kit's combined model library (loads several times faster than libs.tech/ngspice's)."""
    try:
        return sky130.kit_file("spice_lib")
    except FileNotFoundError as e:
        raise BenchError(str(e)) from None


def run(deck, rundir, name):
    """Write `deck` to rundir/name.cir, run it, return the log text; raise on any failure."""
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not on PATH")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    cir, log = rundir / f"{name}.cir", rundir / f"{name}.log"
    cir.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    proc = subprocess.run(["ngspice", "-b", cir.name, "-o", log.name], cwd=rundir, env=env,
                          capture_output=True, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    bad = [w for w in BAD_LOG_WORDS if w in text]
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {cir} (exit {proc.returncode}, log {log}: {bad})")
    return text
