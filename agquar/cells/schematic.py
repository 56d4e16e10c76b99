"""Netlist an xschem schematic whose device sizes are symbolic.

Schematics under agquar/cells/ write every W and L as ``{section.key}`` (e.g.
``W={cmp_n.w_in}``); the numbers live in agquar/design/sizes.yaml.  ``netlist``
runs xschem headless (LVS mode, so the ``.subckt`` has real ports), replaces each
symbol by its number and returns a clean ``.subckt`` usable for ngspice and for
netgen.  Anything unresolved fails loudly with NetlistError.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import yaml

from ..process import sky130

REPO = Path(__file__).resolve().parents[2]
SIZES_YAML = REPO / "agquar" / "design" / "sizes.yaml"

# minimum sizes the layout generator and the kit's model bins accept (um)
MIN_W = 0.42
MIN_L = {"nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35, "nfet_03v3_nvt": 0.5}

_SYM = re.compile(r"\{\s*([A-Za-z_][A-Za-z0-9_]*)\.([A-Za-z_][A-Za-z0-9_]*)\s*\}")
_DEV = re.compile(r"^X\S+\s+(\S+\s+){4}sky130_fd_pr__(\S+)\s+(.*)$")
_NUM = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class NetlistError(RuntimeError):
    """The schematic could not be turned into a clean numeric netlist."""


def load_sizes(path: str | os.PathLike | None = None) -> dict:
    with open(path or SIZES_YAML) as f:
        return yaml.safe_load(f) or {}


def _xschem_cmd(outdir: Path) -> tuple[list, dict]:
    """xschem headless with the kit's symbols, and an environment whose HOME is a fresh folder
    (xschem writes ~/.xschem; HOME may be empty in CI)."""
    try:
        rc = sky130.kit_file("xschemrc")      # the kit's symbols; "nokit" when missing
    except FileNotFoundError as e:
        raise NetlistError(str(e)) from None
    exe = shutil.which("xschem")
    if not exe:
        raise NetlistError("xschem not found on PATH")
    home = tempfile.mkdtemp(prefix="xschem_home_", dir=outdir)
    return [exe, "--rcfile", str(rc), "--tcl", "set bespice_listen_port {}"], \
        dict(os.environ, HOME=home)


def _xschem(sch: Path, outdir: Path) -> str:
    base, env = _xschem_cmd(outdir)
    cmd = base + ["--tcl", "set lvs_netlist 1", "-n", "-s", "-q", "-x", "-o", str(outdir),
                  str(sch)]
    # no time limit: one schematic netlisted once, then -q quits (see agquar/signoff/kit.py)
    r = subprocess.run(cmd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = outdir / (sch.stem + ".spice")
    if r.returncode != 0 or not out.exists():
        raise NetlistError(f"xschem failed on {sch} (rc {r.returncode}):\n{r.stdout}\n{r.stderr}")
    return out.read_text()


def _value(sizes: dict, sec: str, key: str, where: str) -> str:
    try:
        v = sizes[sec][key]
    except (KeyError, TypeError):
        raise NetlistError(f"unresolved size {{{sec}.{key}}} in {where}: "
                           f"no key '{key}' in section '{sec}' of sizes.yaml") from None
    if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
        raise NetlistError(f"size {sec}.{key} = {v!r} is not a positive number")
    return f"{float(v):g}"


def netlist(sch_path: str | os.PathLike, sizes: dict | str | os.PathLike | None = None) -> str:
    """Return the numeric ``.subckt`` of ``sch_path`` with sizes from ``sizes``.

    ``sizes`` is the parsed sizes.yaml (a dict), a path to one, or None for the
    project's agquar/design/sizes.yaml.
    """
    sch = Path(sch_path).resolve()
    if not sch.exists():
        raise NetlistError(f"no schematic {sch}")
    if not isinstance(sizes, dict):
        sizes = load_sizes(sizes)
    with tempfile.TemporaryDirectory(prefix="agq_xschem_") as tmp:
        raw = _xschem(sch, Path(tmp))
    if "IS MISSING" in raw:
        bad = [l for l in raw.splitlines() if "IS MISSING" in l]
        raise NetlistError(f"{sch.name}: missing symbol(s): {bad}")

    out, in_sub, nsub = [], False, 0
    for line in raw.splitlines():
        s = line.strip()
        if not s or s.startswith("**"):
            continue
        low = s.lower()
        if low.startswith(".subckt"):
            in_sub, nsub = True, nsub + 1
        if not in_sub and not s.startswith("*"):
            raise NetlistError(f"{sch.name}: unexpected line outside .subckt: {s}")
        s = _SYM.sub(lambda m: _value(sizes, m.group(1), m.group(2), sch.name), s)
        if "{" in s or "}" in s:
            raise NetlistError(f"{sch.name}: unresolved expression left in: {s}")
        if s.startswith("X"):
            m = _DEV.match(s)
            if not m:
                raise NetlistError(f"{sch.name}: device line not in the expected form: {s}")
            model = m.group(2)
            params = dict(p.split("=", 1) for p in m.group(3).split())
            for k in ("L", "W", "nf", "m"):
                if k not in params or not _NUM.match(params[k]):
                    raise NetlistError(f"{sch.name}: {k} of '{s.split()[0]}' is not numeric: {s}")
            w, l = float(params["W"]), float(params["L"])
            if params["nf"] != "1" or params["m"] != "1":
                raise NetlistError(f"{sch.name}: {s.split()[0]} must be single finger, m=1")
            if w < MIN_W - 1e-9 or l < MIN_L.get(model, 0.15) - 1e-9:
                raise NetlistError(f"{sch.name}: {s.split()[0]} W={w} L={l} below the "
                                   f"minimum for {model}")
        out.append(s)
        if low.startswith(".ends"):
            in_sub = False
    if nsub != 1 or in_sub:
        raise NetlistError(f"{sch.name}: expected exactly one closed .subckt (lvs_netlist)")
    return "\n".join(out) + "\n"


def svg(sch_path: str | os.PathLike, out: str | os.PathLike) -> Path:
    """Export a schematic drawing to SVG, headless, light colours (the docs' figures)."""
    sch, out = Path(sch_path).resolve(), Path(out).resolve()
    if not sch.exists():
        raise NetlistError(f"no schematic {sch}")
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="agq_svg_") as tmp:
        base, env = _xschem_cmd(Path(tmp))
        cmd = base + ["--tcl", "set dark_colorscheme 0", "-x", "-q", "--svg", "--plotfile",
                      str(out), str(sch)]
        r = subprocess.run(cmd, env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, cwd=tmp)
    if r.returncode != 0 or not out.is_file():
        raise NetlistError(f"xschem could not export {sch} to SVG (rc {r.returncode}):\n"
                           f"{r.stdout}\n{r.stderr}")
    return out


def ports(subckt: str) -> list[str]:
    """Port names of a netlist returned by ``netlist``."""
    for line in subckt.splitlines():
        if line.lower().startswith(".subckt"):
            return line.split()[2:]
    raise NetlistError("no .subckt line")


if __name__ == "__main__":
    import sys
    if sys.argv[1:2] == ["--svg"]:               # --svg OUTDIR SCH...: the docs' drawings
        for p in sys.argv[3:]:
            print(svg(p, Path(sys.argv[2]) / (Path(p).stem + ".svg")))
    else:
        for p in sys.argv[1:]:
            sys.stdout.write(netlist(p))
