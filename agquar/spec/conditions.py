"""Operating conditions as the spec states them: supply, process corners, temperatures, the short
form's corners, Monte Carlo seeds and the interconnect corner paired with each process.

Every bench and runner takes these from here (read from spec.yaml); no bench module writes a
supply voltage, a corner list or a seed count of its own.
"""
from .check import load_spec

_SPEC = load_spec()

VDD = float(_SPEC["supply_v"])
PROCESSES = tuple(_SPEC["processes"])
TEMPS = tuple(_SPEC["temperatures_c"])
PVT = tuple((p, t) for p in PROCESSES for t in TEMPS)          # the long form: every corner
TYPICAL = tuple(_SPEC["typical_corner"])
SHORT = tuple(tuple(c) for c in _SPEC["short_corners"])         # CI's short form
RC_CORNERS = dict(_SPEC["rc_corners"])
RC_SCALE = {k: dict(v) for k, v in _SPEC["rc_scale"].items()}
_MC = _SPEC["monte_carlo"]
FIRST_SEED = int(_MC["first_seed"])
SEEDS_LONG = int(_MC["seeds_long"])
SEEDS_SHORT = int(_MC["seeds_short"])
TOLERANCES = {k: float(v) for k, v in _SPEC["tolerances"].items()}


def corners(long=False):
    """(process, temperature) pairs of the long or the short form."""
    return list(PVT if long else SHORT)


def seeds(long=False):
    """Fixed Monte Carlo seeds of the long or the short form."""
    n = SEEDS_LONG if long else SEEDS_SHORT
    return list(range(FIRST_SEED, FIRST_SEED + n))
