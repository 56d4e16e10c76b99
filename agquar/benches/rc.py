"""Interconnect corners for post-extraction benches.

Magic extracts one (nominal) R and C.  The spec pairs each device corner with an interconnect
corner (rc_corners) and gives the factors (rc_scale); this module writes the scaled copy.
Both are read from agquar/spec/conditions.py unless a spec dict is passed.
"""
import re
from pathlib import Path

from ..spec import conditions
from .ngspice import BenchError

_VALUE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")


class RCError(BenchError):
    pass


def _scaled(tok, factor, where):
    m = _VALUE.match(tok)
    try:
        value = float(m.group(1)) if m else None
    except ValueError:
        value = None
    if value is None:
        raise RCError(f"{where}: not a plain R or C value: {tok}")
    return f"{value * factor:.6g}{m.group(2)}"


def scale_text(text, c, r, source="netlist"):
    """Every R and C element of an extracted netlist with its value scaled by r or c.  Each
    such line must be `name node node value` (what Magic writes); any other form of an R or C
    line, or one continued on a `+` line, would stay unscaled: a run error naming the line."""
    out, last = [], ""
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        where = f"{source}:{n}"
        if w and w[0].startswith("+") and last[:1] in ("C", "c", "R", "r"):
            raise RCError(f"{where}: continuation of an R or C line, not scaled: "
                          f"{line.strip()}")
        if w and not w[0].startswith(("+", "*")):
            last = w[0]
        if w and w[0][0] in "CcRr":
            if len(w) != 4:
                raise RCError(f"{where}: R or C line not of four tokens: {line.strip()}")
            w[3] = _scaled(w[3], c if w[0][0] in "Cc" else r, where)
            line = " ".join(w)
        out.append(line)
    return "\n".join(out) + "\n"


def corner_netlist(pex, rundir, spec=None, process=None):
    """The extracted netlist at the interconnect corner paired with `process`.

    `spec` (a loaded spec.yaml dict) is optional: without it the pairs and factors are
    conditions.RC_CORNERS / RC_SCALE.  Both corner_netlist(pex, rundir, spec, "ss") and
    corner_netlist(pex, rundir, "ss") (or process="ss") work."""
    if isinstance(spec, str) and process is None:      # corner_netlist(pex, rundir, "ss")
        spec, process = None, spec
    if process is None:
        raise TypeError("corner_netlist() needs the process corner")
    pairs = conditions.RC_CORNERS if spec is None else spec["rc_corners"]
    scale = conditions.RC_SCALE if spec is None else spec["rc_scale"]
    rc = pairs[process]
    f = scale[rc]
    if f["c"] == 1.0 and f["r"] == 1.0:
        return Path(pex)
    out = Path(rundir) / f"{Path(pex).stem}_{rc}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(scale_text(Path(pex).read_text(), f["c"], f["r"], str(pex)))
    return out
