"""Magic extraction: an LVS netlist and a parasitic (pex) netlist for ngspice benches.

    python3 -m agquar.signoff.extract GDS TOP RUNDIR [--ports a,b,c] [--no-r] [--no-pex]
    # exit 0 done, 2 run error

Outputs in RUNDIR:
  <top>_lvs.spice     hierarchical, `ext2spice lvs`: devices only, for netgen.
  <top>_pex.spice     flat, for benches: devices + every coupling/ground C (cthresh 0) and,
                      with extresist (the default), the series R of each labelled net
                      (pex_kind "RC"); with rc=False (--no-r) C only (pex_kind "C").  An
                      extresist that fails is an ExtractError: the C-only netlist never
                      stands in for the R+C one. Also <top>_pex_c.spice (C only) and, if made,
                      <top>_pex_rc.spice (the same file as <top>_pex.spice when kind is RC).
                      Magic's R+C netlist holds every R-extracted net's coupling C twice; it is
                      rewritten to hold it once (count_c_once), and each net's total C must then
                      match the C-only netlist within the spec's extraction_c tolerance
                      (check_c_once), else ExtractError.
  magic_extract.tcl/.log, extract_result.json (written last; deleted at the start).

Port order: `.subckt <top> p1 p2 ...` lists the top cell's pin labels in the order Magic
gives (the order of the labels in the GDS). Pass `ports` to rewrite both netlists' .subckt line
to exactly that order; a port missing from, or extra in, the layout raises ExtractError.

Units of the pex netlist (checked by simulating against the schematic with the kit models):
  Magic runs with `ext2spice scale off` (the kit's magicrc sets it; we set it again), so
  devices are written `X.. d g s b sky130_fd_pr__<model> ad=.. pd=.. as=.. ps=.. w=.. l=..`
  with w, l, pd, ps in um and ad, as in um^2, and no `.option scale` line. The kit's ngspice
  models set `.option scale=1.0u`, which ngspice applies to these geometric parameters (ad/as
  by scale^2), so they come out right once sky130.lib.spice is loaded. Without the kit lib
  they would be read as metres: always load it. Capacitors are written with an explicit
  unit (`C5 g vss 0.15902f`, femtofarad) and resistors in ohm; `.option scale` does not touch
  plain R or C values. Zero-valued caps and Magic's `$ **FLOATING` remarks are dropped.
  Extracted nets keep Magic's names (`a_46_122#`, `bl0.t0`, `vss.n1`); ngspice reads them.
  The pex netlist is flat: the top cell is flattened in Magic (top labels only) before
  extraction, because extresist on a hierarchical cell leaves its R networks unattached to
  the devices inside subcells.
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..spec.conditions import TOLERANCES
from .kit import (SignoffError, check_input, kit_paths, magic_load, prepare_rundir,
                  run_magic, write_result, MAGIC_DONE)

RESULT = "extract_result.json"


class ExtractError(SignoffError):
    """Magic ran but its netlists are unusable (missing, wrong ports, wrong units)."""


@dataclass
class ExtractResult:
    top: str
    lvs_spice: str
    pex_spice: str | None
    pex_kind: str | None            # "RC", "C" or None (pex not asked for)
    pex_c_spice: str | None
    pex_rc_spice: str | None
    ports: list = field(default_factory=list)
    # model -> count: flat, from the pex netlist; with pex=False from the hierarchical LVS
    # netlist, per subckt definition (not multiplied by instances)
    devices: dict = field(default_factory=dict)
    n_caps: int = 0
    n_res: int = 0
    notes: list = field(default_factory=list)
    runtime_s: float = 0.0
    rundir: str = ""
    result_file: str = ""


def _tcl(s: str) -> str:
    return "{" + s + "}"


def magic_script(gds: Path, top: str, pex: bool, rc: bool) -> str:
    flat = f"{top}__agquar_flat"
    s = magic_load(gds, top) + f"""\
ext2spice scale off
file mkdir ext_lvs
extract path ext_lvs
extract all
ext2spice lvs
ext2spice scale off
ext2spice -p ext_lvs -o {_tcl(top + '_lvs.spice')}
puts "AGQUAR_LVS_DONE"
"""
    if pex:
        s += f"""\
load {_tcl(top)}
select top cell
flatten -nolabels -dotoplabels {_tcl(flat)}
load {_tcl(flat)}
select top cell
file mkdir ext_pex
extract path ext_pex
extract do resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice subcircuit top on
ext2spice extresist off
ext2spice -p ext_pex -o {_tcl(top + '_pex_c.spice')}
puts "AGQUAR_PEX_C_DONE"
"""
        if rc:
            s += f"""\
if {{[catch {{
    ext2sim labels on
    ext2sim -p ext_pex
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice -p ext_pex -o {_tcl(top + '_pex_rc.spice')}
}} msg]}} {{
    puts "AGQUAR_PEX_RC_FAILED $msg"
}} else {{
    puts "AGQUAR_PEX_RC_DONE"
}}
"""
    return s + f'puts "{MAGIC_DONE}"\nquit -noprompt\n'


# ---------------------------------------------------------------- netlist handling

_KV = re.compile(r"(\w+)\s*=\s*(\S+)")
_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
       "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(tok: str) -> float:
    """'0.15902f' -> 1.5902e-16; '238.8' -> 238.8."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", tok.strip().lower())
    if not m:
        raise ValueError(tok)
    num, suf = float(m.group(1)), m.group(2)
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f", "a"):
        if suf.startswith(key):
            return num * _SI[key]
    return num


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def subckt_ports(text: str, name: str) -> list[str]:
    for line in _logical_lines(text):
        w = line.split()
        if len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            return [x for x in w[2:] if "=" not in x]
    raise ExtractError(f"no .subckt {name} in netlist")


def count_devices(text: str, top: str | None = None) -> dict[str, int]:
    """Device instances by model, over the whole file (flat pex) - units are checked here."""
    counts: dict[str, int] = {}
    for line in _logical_lines(text):
        w = line.split()
        if not w or not w[0][0] in "xXmM" or w[0].lower().startswith((".", "*")):
            continue
        model = next((t for t in w[1:] if t.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        kv = {k.lower(): v for k, v in _KV.findall(line)}
        for key in (("w", "l") if "fet" in model else ()):
            if key not in kv:
                raise ExtractError(f"device without {key}: {line}")
            v = spice_value(kv[key])
            # um expected (scale off): a value in metres or in lambda would land outside
            if not 0.1 <= v <= 1000:
                raise ExtractError(f"device {key}={kv[key]} not in um (scale?): {line}")
        counts[model] = counts.get(model, 0) + 1
    return counts


def reorder_ports(text: str, name: str, ports: list[str]) -> str:
    """Rewrite `.subckt name ...` with exactly `ports` (same set, new order)."""
    have = subckt_ports(text, name)
    if sorted(have) != sorted(ports):
        raise ExtractError(f".subckt {name}: layout ports {have} != requested {ports} "
                           f"(missing {sorted(set(ports) - set(have))}, "
                           f"extra {sorted(set(have) - set(ports))})")
    out, done = [], False
    lines = text.splitlines()
    i = 0
    while i < len(lines):
        w = lines[i].split()
        if not done and len(w) >= 2 and w[0].lower() == ".subckt" and w[1] == name:
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            params = [x for x in " ".join(lines[i:j]).replace("+", " ").split()[2:] if "=" in x]
            out.append(" ".join([".subckt", name] + ports + params))
            done = True
            i = j
            continue
        out.append(lines[i])
        i += 1
    return "\n".join(out) + "\n"


def fix_pex(text: str, flat_name: str, top: str, kind: str) -> tuple[str, int, int]:
    """Make Magic's flat pex netlist bench-ready. Returns (text, n_caps, n_res)."""
    out = [f"* {top} parasitic netlist ({kind}) from Magic, fixed by agquar.signoff.extract",
           "* w/l/pd/ps in um, ad/as in um^2: scaled by the kit models' .option scale=1.0u;",
           "* C with explicit unit (f = fF), R in ohm: not scaled. Load sky130.lib.spice."]
    n_c = n_r = 0
    for i, line in enumerate(_logical_lines(text)):
        if re.match(r"\s*\.option\s+scale", line, re.I):
            raise ExtractError("Magic wrote .option scale (ext2spice scale on?): units would "
                               "clash with the kit models")
        w = line.split()
        if w and w[0].lower() in (".subckt", ".ends") and len(w) > 1 and w[1] == flat_name:
            w[1] = top
            line = " ".join(w)
        if "$" in line:
            line = line.split("$", 1)[0].rstrip()
        w = line.split()
        if w and w[0][0] in "cC":
            if len(w) < 4:
                _unparsed(i, line)
            if _value_of(w, i, line) == 0.0:
                continue
            n_c += 1
        elif w and w[0][0] in "rR":
            if len(w) < 4:
                _unparsed(i, line)
            _value_of(w, i, line)
            n_r += 1
        out.append(line)
    return "\n".join(out) + "\n", n_c, n_r


# ---------------------------------------------------------------- C counted once in R+C

_RNODE = re.compile(r"^(.+)\.[nt]\d+$")     # extresist's nodes of net N: N.n3, N.t4
C_FLOOR = 1e-17                            # F (0.01 fF): nets below it are not compared


def net_of(node: str) -> str:
    """The net a node belongs to: `dl.n3`, `dl.t4` and `dl` are all net `dl`."""
    m = _RNODE.match(node)
    return m.group(1) if m else node


def _fmt_f(value: float) -> str:
    return f"{value * 1e15:.6g}f"


def _caps(lines: list[str]):
    """(line index, name, node a, node b, value in F) of each capacitor line.  A capacitor line
    that does not parse (fewer than four tokens, a value that is no number) is an ExtractError
    naming the line: a C dropped from the sums would pass the C check by its absence."""
    for i, line in enumerate(lines):
        w = line.split()
        if w and w[0][0] in "cC":
            if len(w) < 4:
                _unparsed(i, line)
            yield i, w[0], w[1], w[2], _value_of(w, i, line)


def _value_of(w: list[str], i: int, line: str) -> float:
    try:
        return spice_value(w[3])
    except ValueError:
        _unparsed(i, line)


def _unparsed(i: int, line: str):
    raise ExtractError(f"netlist line {i + 1} (logical) does not parse as R or C: {line!r}")


def count_caps(text: str) -> int:
    return sum(1 for _ in _caps(_logical_lines(text)))


def count_c_once(rc_text: str, ground: str | None = None, stats: dict | None = None) -> str:
    """Remove the coupling C that Magic's R+C netlist holds twice; returns the netlist.

    Why: for every net N that extresist turned into a resistor network (nodes `N.nK`, `N.tK`;
    the main node `N` is one end of the network), Magic's resis code (ResReadExt.c) moves each
    of N's coupling caps to the substrate node and spreads the result over N's network in
    area weights: every resistor node gets a cap to ground (the substrate node, `vss` here), and
    the share of the main node is added to its own grounded cap (the `rnode` caps of N in
    ext_pex/*.res.ext, main node included, sum to N's coupling C). ext2spice then writes those
    caps *and* keeps the original coupling caps on the main node (reported upstream, still
    open: github.com/RTimothyEdwards/magic/issues/550), so N's
    coupling C is in the netlist twice: once as coupling, once as ground C. Measured on the
    slice: net dl 56.0 fF in the C-only netlist, 89.5 fF in the R+C one.

    What it does, per such net N (K = N's coupling C, the caps to other nets, left as they are;
    G = the main node's grounded cap(s); R = the sum of N's resistor-node caps to ground):
    Magic's weights are the resistor-node caps plus the main node's share s = K - R (not below
    0); N's own ground C is G - s. That ground C is spread back over the network in those
    weights (resistor-node caps rescaled, the main node keeps a cap only for its share s), so
    N's total is its C-only total (ground C + K) with the coupling once, at the main node.
    If N has no ground C left, its ground caps all go. Nets without a network are untouched.
    The ground net itself: caps between two nodes of one net (`vss.n3` to `vss`) are not C to
    anything and go. `ground` is the node the resistor-node caps go to; by default the node
    most of them go to. Caps that fit none of these patterns (between resistor nodes of two
    nets, from a resistor node to another net's main node or to a ground resistor node) are
    kept as they are and counted in `stats` (a dict, filled when given) under "odd_caps";
    nets with resistor nodes whose main node is no end of a resistor (its caps would float)
    are listed under "main_not_in_network". Apply it once, to Magic's output: a second pass
    would take ground C off again.
    """
    lines = _logical_lines(rc_text)
    caps = list(_caps(lines))
    r_nodes: set[str] = set()
    for line in lines:
        w = line.split()
        if len(w) >= 4 and w[0][0] in "rR":
            r_nodes.update(w[1:3])
    nets_with_network = {net_of(n) for n in r_nodes if _RNODE.match(n)}
    if ground is None:
        votes: dict[str, int] = {}
        for _, _, a, b, _ in caps:
            for x, y in ((a, b), (b, a)):
                if _RNODE.match(x) and not _RNODE.match(y) and net_of(x) != y:
                    votes[y] = votes.get(y, 0) + 1
        ground = max(votes, key=lambda k: votes[k]) if votes else None
    st = {"ground": ground, "nets_fixed": 0, "self_caps": 0, "odd_caps": 0,
          "dropped_caps": 0, "main_not_in_network": sorted(
              n for n in nets_with_network if n != ground and n not in r_nodes)}
    if ground is None:              # no resistor network: nothing is counted twice
        if stats is not None:
            stats.update(st)
        return "\n".join(lines) + "\n"
    gnet = net_of(ground)
    main_g: dict[str, list] = {}            # net -> [(line, F)] main node to ground
    res_g: dict[str, list] = {}             # net -> [(line, F)] resistor node to ground
    coupling: dict[str, float] = {}         # net -> F to other (non-ground) nets
    drop: set[int] = set()
    for i, _, a, b, v in caps:
        na, nb = net_of(a), net_of(b)
        if na == nb:                                     # within one net: not C
            drop.add(i)
            st["self_caps"] += 1
            continue
        if gnet in (na, nb):
            x, g = (a, b) if nb == gnet else (b, a)
            n = net_of(x)
            if g != ground or n not in nets_with_network:
                if g != ground:
                    st["odd_caps"] += 1
                continue
            (res_g if x != n else main_g).setdefault(n, []).append((i, v))
            continue
        if _RNODE.match(a) or _RNODE.match(b):
            st["odd_caps"] += 1                          # kept as coupling
        coupling[na] = coupling.get(na, 0.0) + v
        coupling[nb] = coupling.get(nb, 0.0) + v
    new_val: dict[int, float] = {}
    for n in sorted(nets_with_network - {gnet}):
        mg, rg = main_g.get(n, []), res_g.get(n, [])
        g_main = sum(v for _, v in mg)
        r_sum = sum(v for _, v in rg)
        share = max(coupling.get(n, 0.0) - r_sum, 0.0)
        weight = r_sum + share
        own = g_main - share
        st["nets_fixed"] += 1
        if weight <= 0.0:                                # nothing was moved onto this net
            continue
        if own <= 0.0:
            drop.update(i for i, _ in mg + rg)
            continue
        scale = own / weight
        for i, v in rg:
            new_val[i] = v * scale
        if mg:
            if share > 0.0:
                new_val[mg[0][0]] = share * scale
            else:
                drop.add(mg[0][0])
            drop.update(i for i, _ in mg[1:])
    st["dropped_caps"] = len(drop)
    out = []
    for i, line in enumerate(lines):
        if i in drop:
            continue
        if i in new_val:
            w = line.split()
            line = " ".join(w[:3] + [_fmt_f(new_val[i])] + w[4:])
        out.append(line)
    if stats is not None:
        stats.update(st)
    return "\n".join(out) + "\n"


def net_totals(text: str) -> dict[str, float]:
    """Total C (F) of each net: resistor nodes `N.nK`/`N.tK` fold into N; a cap between two
    nets counts on both; a cap between two nodes of one net counts once on it."""
    tot: dict[str, float] = {}
    for _, _, a, b, v in _caps(_logical_lines(text)):
        for n in {net_of(a), net_of(b)}:
            tot[n] = tot.get(n, 0.0) + v
    return tot


def check_c_once(c_text: str, rc_text: str, tol: float,
                 skipped: list | None = None) -> list[tuple[str, float, float]]:
    """Nets whose total C in the R+C netlist is off the C-only netlist's by more than `tol`
    (relative to the C-only total) and by C_FLOOR (0.01 fF) or more: [(net, c_only F, rc F)],
    worst first.  C_FLOOR is the check's resolution: a double-counted coupling C (what the check
    is for) moves a net by its coupling C, while Magic's two netlists differ by a few aF on the
    smallest nodes (a contactless node between two series gates: 25 aF against 27 aF).  So a
    net whose C-only total is below C_FLOOR is listed only if the totals differ by C_FLOOR or
    more (e.g. a net the C-only netlist lacks); the nets let through under the floor are
    appended to `skipped`."""
    c_tot, rc_tot = net_totals(c_text), net_totals(rc_text)
    if not c_tot or not rc_tot:
        raise ExtractError(f"C check: no capacitor in the "
                           f"{'C-only' if not c_tot else 'R+C'} netlist: nothing to compare")
    bad = []
    for n in sorted(set(c_tot) | set(rc_tot)):
        c, r = c_tot.get(n, 0.0), rc_tot.get(n, 0.0)
        diff = abs(r - c)
        if diff < C_FLOOR:
            if c < C_FLOOR and skipped is not None:
                skipped.append(n)
            continue
        dev = diff / c if c > 0 else float("inf")
        if dev > tol:
            bad.append((dev, n, c, r))
    bad.sort(key=lambda x: (-x[0], x[1]))
    return [(n, c, r) for _, n, c, r in bad]


def _c_once_notes(st: dict) -> list[str]:
    if not st.get("ground"):                    # no resistor network: nothing was changed
        return []
    notes = [f"C counted once: ground C of {st['nets_fixed']} R-extracted nets spread over "
             f"their resistor nodes (ground node {st['ground']}), the coupling C Magic copied "
             f"there removed; {st['dropped_caps']} caps dropped"]
    if st["self_caps"]:
        notes.append(f"{st['self_caps']} caps between two nodes of one net dropped")
    if st["odd_caps"]:
        notes.append(f"{st['odd_caps']} caps at resistor nodes of two nets (or at a ground "
                     f"resistor node) kept as coupling")
    if st["main_not_in_network"]:
        notes.append("main node on no resistor (its caps float): "
                     + ", ".join(st["main_not_in_network"]))
    return notes


def run_extract(gds, top: str, rundir, ports: list[str] | None = None, pex: bool = True,
                rc: bool = True) -> ExtractResult:
    """Extract cell `top` of `gds` into rundir (see module doc)."""
    rundir = prepare_rundir(rundir, RESULT)
    kit = kit_paths(("magicrc", "magic_tech"))
    gds = check_input(gds, rundir)
    lvs_p = rundir / f"{top}_lvs.spice"
    pex_p = rundir / f"{top}_pex.spice"
    pex_c = rundir / f"{top}_pex_c.spice"
    pex_rc = rundir / f"{top}_pex_rc.spice"
    for p in (lvs_p, pex_p, pex_c, pex_rc):
        if p.exists():
            p.unlink()
    log, dt = run_magic(magic_script(gds, top, pex, rc), rundir, "magic_extract", kit)
    logp = rundir / "magic_extract.log"
    if "AGQUAR_LVS_DONE" not in log or not lvs_p.is_file():
        raise ExtractError(f"magic: no LVS netlist {lvs_p}; log {logp}")
    notes: list[str] = []
    lvs_text = lvs_p.read_text()
    port_list = subckt_ports(lvs_text, top)
    if ports is not None:
        lvs_text = reorder_ports(lvs_text, top, list(ports))
        lvs_p.write_text(lvs_text)
        port_list = list(ports)
    if not port_list:
        notes.append("top cell has no ports: pin shapes (xx/16) missing under the labels?")
    devices = count_devices(lvs_text)
    kind = None
    n_c = n_r = 0
    if pex:
        flat = f"{top}__agquar_flat"
        if "AGQUAR_PEX_C_DONE" not in log or not pex_c.is_file():
            raise ExtractError(f"magic: no C netlist {pex_c}; log {logp}")
        ctext, n_c, _ = fix_pex(pex_c.read_text(), flat, top, "C")
        if ports is not None:
            ctext = reorder_ports(ctext, top, list(ports))
        elif subckt_ports(ctext, top) != port_list:
            ctext = reorder_ports(ctext, top, port_list)
        pex_c.write_text(ctext)
        devices = count_devices(ctext)
        final = ctext
        kind = "C"
        if rc:
            if "AGQUAR_PEX_RC_DONE" in log and pex_rc.is_file():
                rtext, _, n_r = fix_pex(pex_rc.read_text(), flat, top, "RC")
                rtext = reorder_ports(rtext, top, port_list)
                if count_devices(rtext) != devices:
                    raise ExtractError(f"RC netlist lost devices vs the C netlist; log {logp}")
                st: dict = {}
                rtext = count_c_once(rtext, stats=st)
                n_c_rc = count_caps(rtext)
                pex_rc.write_text(rtext)
                notes += _c_once_notes(st)
                floor: list = []
                bad = check_c_once(ctext, rtext, TOLERANCES["extraction_c"], floor)
                if floor:
                    notes.append(f"C check: {len(floor)} nets under {C_FLOOR * 1e15:g} fF in "
                                 f"the C-only netlist not compared ({', '.join(floor[:5])}"
                                 f"{' ...' if len(floor) > 5 else ''})")
                if bad:
                    worst = ", ".join(f"{n} {c * 1e15:.3f} fF C-only vs {r * 1e15:.3f} fF RC"
                                      for n, c, r in bad[:5])
                    raise ExtractError(
                        f"RC netlist {pex_rc}: {len(bad)} nets' total C off the C-only "
                        f"netlist by more than {TOLERANCES['extraction_c']:.0%}; worst: {worst}")
                final, kind, n_c = rtext, "RC", n_c_rc
            else:
                # the C-only netlist must not stand in for the R+C one: the benches would run
                # without wire R and report figures as if extracted with it
                msg = next((l for l in log.splitlines() if "AGQUAR_PEX_RC_FAILED" in l),
                           "no AGQUAR_PEX_RC_DONE")
                if pex_rc.exists():
                    pex_rc.unlink()
                raise ExtractError(f"magic: extresist made no R+C netlist ({msg.strip()}); "
                                   f"log {logp}")
        pex_p.write_text(final)
    res = ExtractResult(top=top, lvs_spice=str(lvs_p),
                        pex_spice=str(pex_p) if pex else None, pex_kind=kind,
                        pex_c_spice=str(pex_c) if pex else None,
                        pex_rc_spice=str(pex_rc) if kind == "RC" else None,
                        ports=port_list, devices=devices, n_caps=n_c, n_res=n_r, notes=notes,
                        runtime_s=round(dt, 2), rundir=str(rundir),
                        result_file=str(rundir / RESULT))
    write_result(rundir, RESULT, {"check": "extract", "status": "done", "gds": str(gds),
                                  "top": top, "kit": str(kit["pdk_root"]),
                                  **{k: v for k, v in res.__dict__.items()
                                     if k not in ("rundir", "result_file", "top")}})
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m agquar.signoff.extract", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("gds")
    ap.add_argument("top")
    ap.add_argument("rundir")
    ap.add_argument("--ports", help="comma-separated port order for the .subckt lines")
    ap.add_argument("--no-r", action="store_true", help="skip extresist (C-only pex)")
    ap.add_argument("--no-pex", action="store_true", help="LVS netlist only")
    a = ap.parse_args(argv)
    try:
        res = run_extract(a.gds, a.top, a.rundir,
                          ports=a.ports.split(",") if a.ports else None,
                          pex=not a.no_pex, rc=not a.no_r)
    except SignoffError as exc:
        print(f"EXTRACT ERROR: {exc}", file=sys.stderr)
        return 2
    print(f"extracted {res.top}: lvs {res.lvs_spice}; pex ({res.pex_kind}) {res.pex_spice}; "
          f"ports {' '.join(res.ports)}; devices {res.devices}; "
          f"{res.n_caps} C, {res.n_res} R; {res.runtime_s} s")
    for n in res.notes:
        print("note:", n)
    return 0


if __name__ == "__main__":
    sys.exit(main())
