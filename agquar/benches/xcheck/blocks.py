"""Cross-check of the array blocks' bench figures (bitline C, word-line RC, row decoder delay and
word-line glitch): ngspice decks beside this file, written apart from the flow's benches
(agquar/benches/bitline_c.py, wordline_rc.py, decoder_timing.py), filled here by plain text
replacement, run in batch and measured with their own .meas.

    from agquar.benches.xcheck import blocks as xb
    got = xb.figures("build/blocks", [("tt", 27)], "build/blocks/xcheck")
    got[("tt", 27)]["bitline_c_level3"], ...            # fF; wordline_rc in ns

What it shares with the flow, and why (everything else - stimulus, measurements, the choice of
the far end, every reduction - is this module's own):
  - the flow run's extracted blocks: RUN/blocks/<block>/pex/cell_array_pex.spice and
    row_decoder_pex.spice (R+C), so that the cross-check measures the blocks the flow measured;
  - the decoder bench's address sequence (decoder_timing.SEQUENCE): the delay and glitch rows
    are taken over "every address change of the bench", so the changes are the rows' condition;
    the waveforms, their timing and every measurement here are this module's own;
  - the specification and the design data: agquar/spec (supply, the interconnect corner paired
    with each process and its factors, tolerances), agquar/design/sizes.yaml (timing.edge for
    every edge; timing.precharge, wl_to_sae and sae_width for the protocol deck's wl_en pulse);
  - the cross-check's own tools of run.py: fill, run_deck, measures, rc_corner (its own scaling
    of an extracted netlist to the interconnect corner), subckt_ports, kit_lib and agree.

Decks:
  blocks_bitline_c_xcheck.cir   small-signal AC: every bitline at V_BL DC, each in turn with a
                                1 V AC source (the other bitlines, the word lines at 0 V and vss
                                are AC ground); C = -Im(I) / (2 pi f) at F_LO and at F_HI, which
                                must agree within FREQ_TOL (a capacitor's current, no R in the
                                way); the flow ramps each bitline 0.5 -> 0.7 V and integrates its
                                charge instead.
  blocks_wordline_rc_xcheck.cir one transient, each word line pulsed in its own window (EDGE from
                                sizes timing.edge), bitlines at V_BL; .meas of the pin's 50 % rise
                                and of EVERY cell gate's 90 % rise on that word line; the far end
                                is the gate that crosses last (the flow picks one gate by R
                                distance first and measures it alone).
  blocks_decoder_xcheck.cir     the decoder driving the all-level-3 array, filled twice:
                                decode (decoder_deck()): wl_en high from DEC_LEAD_NS, the address
                                stepping through the sequence every DEC_PERIOD_NS (row r = its
                                binary code on ra0..); per change the first changing pin's 50 %
                                (.meas when) and every gate of the new word line at 90 %;
                                protocol (protocol_deck()): the read's sequence, the address
                                moving with wl_en low and wl_en high `precharge` later for
                                wl_to_sae + sae_width, one step a row after a lead-in step on the
                                sequence's last row; per step and every other word line (neither
                                this step's row nor the previous one's) max |v| at the decoder's
                                output over the step (abs() in .control, .meas max), and the
                                selected line's 50 % rise inside its wl_en pulse.  The decode
                                deck measures the same max |v| over each change (the predecode
                                lines racing with wl_en high): a result only, `race`.

Figures (per process / temperature corner), the flow's rows:
  bitline_c_level3, bitline_c_level1, bitline_c_checkerboard   largest() C over the bitlines of
        the array drawn from that image (fF);
  wordline_rc   slowest() word line of the all-level-3 array: its latest() gate's 90 % crossing
        minus the pin's 50 % crossing (ns);
  decoder_delay   slowest() address change: the new word line's latest() gate at 90 % minus the
        address pin's 50 % (ns);
  wordline_glitch   largest_swing(): the largest |v| of an unselected word line over the
        protocol deck's steps (mV).
Other blocks (the default image, say) can be measured with bitline_job() alone.

Agreement: run.agree(): |flow - xcheck| <= tol * max(|flow|, |xcheck|), tol the spec's
tolerances.crosscheck; a missing or non-finite figure on either side never agrees.

A check that cannot run fails: a missing extracted netlist, ports other than the ones the decks
drive (array: bl<k>, wl<r>, vss; decoder: vdd*, vss, ra<b>, wl_en, wl<r>), a word line with no
gate, a deck that does not end (`@@ done`), a failed or missing .meas, a value that is not a
finite number, a C that is not positive or differs between the two frequencies, a gate crossing
before its pin, a new word line crossing outside its change's period: each raises XcheckError
naming the file, and main() exits 2 on it (1 when a figure disagrees, 0 when every compared
figure agrees).

Every ngspice run is bounded by count (Newton caps in the deck; the transient's `stop after N`,
N = 100 x tstop / step), one thread each, at most `jobs` at once.
"""
from __future__ import annotations

import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ...design import sizes as sizes_mod
from ...spec import conditions
from ..decoder_timing import SEQUENCE
from . import run as xr
from .run import XcheckError

TOP = "cell_array"
# row -> the block (RUN/blocks/<block>) whose bitlines it measures: the image the row names
BITLINE_ROWS = {"bitline_c_level3": "array_level3", "bitline_c_level1": "array_level1",
                "bitline_c_checkerboard": "array_checkerboard"}
WORDLINE_ROW, WORDLINE_BLOCK = "wordline_rc", "array_level3"   # a cell under every crossing
DECODER_ROWS, DECODER_BLOCK, DECODER_TOP = ("decoder_delay", "wordline_glitch"), "row_decoder", \
    "row_decoder"
ROWS = tuple(BITLINE_ROWS) + (WORDLINE_ROW,) + DECODER_ROWS
# the unit each row is reported in: fF, ns and mV
SCALE = dict({r: 1e15 for r in BITLINE_ROWS}, **{WORDLINE_ROW: 1e9, "decoder_delay": 1e9,
                                                 "wordline_glitch": 1e3})

V_BL = 0.6                 # V: bitlines' bias, the middle of the four levels' line voltages
F_LO, F_HI = 1e6, 1e7      # Hz: a decade apart, both far below 1 / (2 pi R C) of any line
FREQ_TOL = 0.01            # the two C of a bitline agree within 1 %: a pure capacitance
PIN_FRACTION, FAR_FRACTION = 0.5, 0.9
WINDOW_NS = 0.5            # one word line's window: its pulse, and the fall before the next
HOLD_NS = 0.3              # the pulse's top: the far gates settle in under 0.1 ns
LEAD_NS = 0.1              # before the first window: the operating point holds
STEP_NS = 0.002            # largest time step: 2 ps against delays of 50-80 ps
POINTS_PER_STEP = xr.POINTS_PER_STEP
# the decoder's decode deck: wl_en rises at DEC_LEAD_NS on the address SEQUENCE[0]; change i
# (i >= 1) of the address to SEQUENCE[i] starts at DEC_LEAD_NS + i x DEC_PERIOD_NS, each bit that
# differs moving over one timing.edge
DEC_LEAD_NS = 0.5
DEC_PERIOD_NS = 3.0        # a change's decode, the word line's rise and the old one's fall:
                           # 1.5 x the decoder_delay row's limit (timing.precharge)
DEC_STEP_NS = 0.01         # largest time step: 10 ps against delays of 1-2 ns (tt 27 C: 1.4144 ns,
                           # against 1.4146 at 5 ps, in half the time; decoder_job on the
                           # extraction of a short-form CI run whose id was not kept)
# the protocol deck (the glitch): the read's own sequence from sizes timing, one step a row:
# the address moves with wl_en low, wl_en rises `precharge` later (the address is decoded in
# the precharge phase) and stays high for wl_to_sae + sae_width (the read's word-line pulse),
# then PROTO_TAIL_NS for the word line to fall before the next step
PROTO_TAIL_NS = 1.0
PROTO_STEP_NS = 0.01       # largest time step: the glitch is a level, not a crossing time

_BL, _WL, _RA = re.compile(r"^bl(\d+)$"), re.compile(r"^wl(\d+)$"), re.compile(r"^ra(\d+)$")


# ------------------------------------------------------------------------------ netlists
def pex_netlist(run, block):
    """The flow's extracted (R+C) netlist of a block; a missing one raises."""
    p = Path(run) / "blocks" / block / "pex" / f"{TOP}_pex.spice"
    if not p.is_file():
        raise XcheckError(f"no extracted netlist {p}: run the flow's blocks stage")
    return p


def lines_of(netlist):
    """(ports, bitline indices, word-line indices) of the array's subcircuit: every port must be
    bl<k>, wl<r> or vss, with both lists from 0 without a gap."""
    ports = xr.subckt_ports(netlist, TOP)
    bls = sorted(int(m.group(1)) for m in map(_BL.match, ports) if m)
    wls = sorted(int(m.group(1)) for m in map(_WL.match, ports) if m)
    other = [p for p in ports if not (_BL.match(p) or _WL.match(p))]
    if other != ["vss"] or bls != list(range(len(bls))) or wls != list(range(len(wls))) \
            or not bls or not wls:
        raise XcheckError(f"{netlist}: ports {ports} are not bl0.., wl0.. and vss")
    return ports, bls, wls


def gate_nodes(text, rows, where="netlist"):
    """{row: [node]}: the gate node of every device whose gate is on word line wl<row>, node
    names as the extraction writes them (`wl3.t5`, or `wl3` at the pin).  A word line with no
    gate raises: there would be no far end to probe."""
    got = {r: set() for r in rows}
    for line in text.splitlines():
        w = line.split()
        if len(w) > 5 and w[0][0] in "Xx":
            m = _WL.match(w[2].split(".")[0])
            if m and int(m.group(1)) in got:
                got[int(m.group(1))].add(w[2])
    empty = [r for r in rows if not got[r]]
    if empty:
        raise XcheckError(f"{where}: no device gate on word lines {[f'wl{r}' for r in empty]}")
    return {r: sorted(v) for r, v in got.items()}


def probe(node):
    """ngspice name of an extracted node inside the instance Xa (the pin itself at the top)."""
    return node if "." not in node else f"xa.{node}"


def common_values(netlist, process, temp):
    return dict(LIB=xr.kit_lib(), SECTION=process, TEMP=temp, NETLIST=Path(netlist).resolve(),
                TOP=TOP)


# ------------------------------------------------------------------------------ bitline C
def bitline_runs(bls):
    """The .control lines that measure each bitline's C in turn."""
    out = []
    for c in bls:
        out += [f"alter @vbl{c}[acmag] = 1",
                f"ac dec 1 {F_LO:g} {F_HI:g}",
                f"let cx = -imag(i(vbl{c})) / (2 * pi * real(frequency))",
                f"meas ac clo_bl{c} find cx at={F_LO:g}",
                f"meas ac chi_bl{c} find cx at={F_HI:g}",
                f"alter @vbl{c}[acmag] = 0"]
    return "\n".join(out)


def bitline_deck(netlist, process, temp):
    ports, bls, wls = lines_of(netlist)
    sources = [f"Vbl{c} bl{c} 0 DC {V_BL} AC 0" for c in bls] + \
        [f"Vwl{r} wl{r} 0 0" for r in wls]
    return xr.fill("blocks_bitline_c_xcheck.cir",
                   dict(common_values(netlist, process, temp), PORTS=" ".join(ports),
                        SOURCES="\n".join(sources), RUNS=bitline_runs(bls))), bls


def caps_of(m, bls, where="bitline C log"):
    """{bitline: C in F} from one run's measures: C at F_LO, which must be positive and within
    FREQ_TOL of the C at F_HI.  A missing measure raises."""
    out = {}
    for c in bls:
        lo, hi = (m.get(f"{k}_bl{c}") for k in ("clo", "chi"))
        if lo is None or hi is None:
            raise XcheckError(f"{where}: bl{c}: C measure missing")
        lo, hi = xr.number(lo, f"{where}: clo_bl{c}"), xr.number(hi, f"{where}: chi_bl{c}")
        if lo <= 0 or hi <= 0:
            raise XcheckError(f"{where}: bl{c}: C {lo:g} / {hi:g} F is not positive")
        if abs(lo - hi) > FREQ_TOL * max(lo, hi):
            raise XcheckError(f"{where}: bl{c}: C {lo:g} F at {F_LO:g} Hz, {hi:g} F at "
                              f"{F_HI:g} Hz: not a capacitance alone")
        out[c] = lo
    return out


def largest(caps):
    """(bitline, C) of the largest C (ties: the lower index)."""
    if not caps:
        raise XcheckError("no bitline C to reduce")
    best = None
    for c in sorted(caps):
        if best is None or caps[c] > caps[best]:
            best = c
    return best, caps[best]


def bitline_job(run, block, process, temp, rundir):
    """The largest bitline C of one block at one corner, and every bitline's."""
    rd = Path(rundir) / f"bitline_{block}_{process}_{temp}"
    net = xr.rc_corner(pex_netlist(run, block), rd, process)
    deck, bls = bitline_deck(net, process, temp)
    log, secs = xr.run_deck(deck, rd, "bitline_c")
    m = xr.measures(log, deck, rd / "bitline_c.log", n_runs=1)[0]
    caps = caps_of(m, bls, rd / "bitline_c.log")
    bl, c = largest(caps)
    return dict(caps={f"bl{k}": v for k, v in caps.items()}, worst=f"bl{bl}", c=c, seconds=secs)


# ------------------------------------------------------------------------------ word-line RC
def window(r):
    """Start of word line r's pulse (ns)."""
    return LEAD_NS + r * WINDOW_NS


def wordline_deck(netlist, process, temp, vdd, edge):
    ports, bls, wls = lines_of(netlist)
    gates = gate_nodes(Path(netlist).read_text(), wls, str(netlist))
    if edge + HOLD_NS + edge >= WINDOW_NS:
        raise XcheckError(f"edge {edge} ns: the pulse does not end inside its {WINDOW_NS} ns "
                          f"window")
    sources = [f"Vbl{c} bl{c} 0 {V_BL}" for c in bls]
    meas = []
    for r in wls:
        s = window(r)
        sources.append(f"Vwl{r} wl{r} 0 PWL(0 0 {s:.4f}n 0 {s + edge:.4f}n {vdd} "
                       f"{s + edge + HOLD_NS:.4f}n {vdd} {s + 2 * edge + HOLD_NS:.4f}n 0)")
        meas.append(f".meas tran p_wl{r} when v(wl{r})={PIN_FRACTION * vdd:g} rise=1 "
                    f"td={s:.4f}n")
        meas += [f".meas tran g_wl{r}_{k} when v({probe(g)})={FAR_FRACTION * vdd:g} rise=1 "
                 f"td={s:.4f}n" for k, g in enumerate(gates[r])]
    tstop = window(len(wls)) + LEAD_NS
    return xr.fill("blocks_wordline_rc_xcheck.cir", dict(
        common_values(netlist, process, temp), PORTS=" ".join(ports),
        SOURCES="\n".join(sources), MEAS="\n".join(meas), STEP=STEP_NS, TSTOP=f"{tstop:.4f}",
        POINTS=int(round(POINTS_PER_STEP * tstop / STEP_NS)))), gates


def delays_of(m, gates, where="word-line log"):
    """{row: (delay s, the latest gate)}: per word line, the latest() gate's 90 % crossing minus
    the pin's 50 % crossing.  A missing crossing, or a gate that crosses before the pin, raises."""
    out = {}
    for r, nodes in gates.items():
        pin = m.get(f"p_wl{r}")
        if pin is None:
            raise XcheckError(f"{where}: wl{r}: the pin's crossing is missing")
        times = {}
        for k, g in enumerate(nodes):
            t = m.get(f"g_wl{r}_{k}")
            if t is None:
                raise XcheckError(f"{where}: wl{r}: gate {g} crossing missing")
            times[g] = xr.number(t, f"{where}: g_wl{r}_{k}")
        g, t = latest(times)
        d = t - xr.number(pin, f"{where}: p_wl{r}")
        if d <= 0:
            raise XcheckError(f"{where}: wl{r}: gate {g} crosses {-1e12 * d:.1f} ps before "
                              f"its pin")
        out[r] = (d, g)
    return out


def latest(times):
    """(gate, time) of the latest crossing (ties: the first name)."""
    if not times:
        raise XcheckError("no gate crossing to reduce")
    best = None
    for g in sorted(times):
        if best is None or times[g] > times[best]:
            best = g
    return best, times[best]


def slowest(delays):
    """(row, delay) of the slowest word line (ties: the lower index); delays {row: seconds}."""
    if not delays:
        raise XcheckError("no word-line delay to reduce")
    best = None
    for r in sorted(delays):
        if best is None or delays[r] > delays[best]:
            best = r
    return best, delays[best]


def wordline_job(run, process, temp, rundir, block=WORDLINE_BLOCK):
    rd = Path(rundir) / f"wordline_{block}_{process}_{temp}"
    net = xr.rc_corner(pex_netlist(run, block), rd, process)
    deck, gates = wordline_deck(net, process, temp, conditions.VDD,
                                sizes_mod.load()["timing"]["edge"])
    log, secs = xr.run_deck(deck, rd, "wordline_rc")
    m = xr.measures(log, deck, rd / "wordline_rc.log", n_runs=1)[0]
    d = delays_of(m, gates, rd / "wordline_rc.log")
    r, delay = slowest({k: v[0] for k, v in d.items()})
    return dict(delays={f"wl{k}": v[0] for k, v in d.items()},
                far={f"wl{k}": v[1] for k, v in d.items()},
                gates=sum(len(v) for v in gates.values()), worst=f"wl{r}", delay=delay,
                seconds=secs)


# ------------------------------------------------------------------------------ row decoder
def decoder_netlist(run):
    """The flow's extracted (R+C) netlist of the row decoder; a missing one raises."""
    p = Path(run) / "blocks" / DECODER_BLOCK / "pex" / f"{DECODER_TOP}_pex.spice"
    if not p.is_file():
        raise XcheckError(f"no extracted netlist {p}: run the flow's blocks stage")
    return p


def decoder_lines(netlist, rows):
    """(ports, supplies, address bits) of the decoder: every port a supply vdd*, vss, ra<b>
    (b from 0, 2^bits = rows), wl_en or wl<r> (r from 0 to rows - 1)."""
    ports = xr.subckt_ports(netlist, DECODER_TOP)
    supplies = [p for p in ports if p.startswith("vdd")]
    bits = sorted(int(m.group(1)) for m in map(_RA.match, ports) if m)
    wls = sorted(int(m.group(1)) for m in map(_WL.match, ports) if m)
    other = set(ports) - set(supplies) - {f"ra{b}" for b in bits} - {f"wl{r}" for r in wls}
    if other != {"vss", "wl_en"} or not supplies or bits != list(range(len(bits))) \
            or 2 ** len(bits) != len(rows) or wls != list(rows):
        raise XcheckError(f"{netlist}: ports {ports} are not vdd.., vss, ra0.., wl_en and "
                          f"wl0..wl{len(rows) - 1}")
    return ports, supplies, bits


def change_at(i):
    """Start (ns) of the decode deck's address change i (i >= 1); 0 is wl_en's rise."""
    return DEC_LEAD_NS + i * DEC_PERIOD_NS


def address_pwl(bit, seq, starts, vdd, edge):
    """PWL points of address pin ra<bit> (row r: its binary code, ra0 the lowest bit) over the
    rows `seq`, row i from starts[i] (ns; row 0 from the start)."""
    level = [vdd * ((r >> bit) & 1) for r in seq]
    pts = [f"0 {level[0]}"]
    for i in range(1, len(seq)):
        if level[i] != level[i - 1]:
            pts += [f"{starts[i]:.4f}n {level[i - 1]}", f"{starts[i] + edge:.4f}n {level[i]}"]
    return " ".join(pts)


def pulses_pwl(pulses, vdd, edge):
    """PWL points of a logic source low at 0 and high over each (rise, fall) of `pulses` (ns)."""
    pts = ["0 0"]
    for a, b in pulses:
        pts += [f"{a:.4f}n 0", f"{a + edge:.4f}n {vdd}", f"{b:.4f}n {vdd}",
                f"{b + edge:.4f}n 0"]
    return " ".join(pts)


def swing_meas(rows, windows, where_selected):
    """The .control lines measuring max |v(wl<k>)| (x_<i>_<k>) over each window i of `windows`
    {i: (from ns, to ns)} for every word line k not in where_selected[i]."""
    out = [f"let ab_wl{k} = abs(v(wl{k}))" for k in rows]
    for i, (a, b) in windows.items():
        out += [f"meas tran x_{i}_{k} max ab_wl{k} from={a * 1e-9:.6e} to={b * 1e-9:.6e}"
                for k in rows if k not in where_selected[i]]
    return out


def decoder_values(dec_net, arr_net, process, temp, seq):
    aports, bls, wls = lines_of(arr_net)
    dports, supplies, bits = decoder_lines(dec_net, wls)
    if sorted(seq) != wls or any(a == b for a, b in zip(seq, seq[1:])):
        raise XcheckError(f"address sequence {seq}: not every row once")
    fixed = [f"V{s} {s} 0 {conditions.VDD}" for s in supplies] + \
        [f"Vbl{c} bl{c} 0 {V_BL}" for c in bls]
    return dict(LIB=xr.kit_lib(), SECTION=process, TEMP=temp, DECODER=Path(dec_net).resolve(),
                ARRAY=Path(arr_net).resolve(), DECODER_PORTS=" ".join(dports),
                ARRAY_PORTS=" ".join(aports)), fixed, bits, wls


def decoder_deck(dec_net, arr_net, process, temp, vdd, edge, seq=SEQUENCE):
    """The decode deck: wl_en high, the address through `seq`; per change the first changing
    pin's 50 % (a_<i>), every gate of the new word line at 90 % (s_<i>_<k>), and each other word
    line's max |v| over the change's period (x_<i>_<k>: the race of the predecode lines, a
    result only)."""
    vals, sources, bits, wls = decoder_values(dec_net, arr_net, process, temp, seq)
    gates = gate_nodes(Path(arr_net).read_text(), wls, str(arr_net))
    starts = [change_at(i) for i in range(len(seq))]
    sources += [f"Vwl_en wl_en 0 PWL(0 0 {DEC_LEAD_NS:.4f}n 0 {DEC_LEAD_NS + edge:.4f}n {vdd})"]
    sources += [f"Vra{b} ra{b} 0 PWL({address_pwl(b, seq, starts, vdd, edge)})" for b in bits]
    meas = []
    for i in range(1, len(seq)):
        s = change_at(i)
        b = min(b for b in bits if (seq[i] ^ seq[i - 1]) >> b & 1)
        meas.append(f".meas tran a_{i} when v(ra{b})={vdd / 2:g} cross=1 td={s:.4f}n")
        meas += [f".meas tran s_{i}_{k} when v({probe(g)})={FAR_FRACTION * vdd:g} rise=1 "
                 f"td={s:.4f}n" for k, g in enumerate(gates[seq[i]])]
    windows = {i: (change_at(i), change_at(i + 1)) for i in range(1, len(seq))}
    race = swing_meas(wls, windows, {i: (seq[i], seq[i - 1]) for i in windows})
    tstop = change_at(len(seq))
    return xr.fill("blocks_decoder_xcheck.cir", dict(
        vals, SOURCES="\n".join(sources), MEAS="\n".join(meas), GLITCH="\n".join(race),
        STEP=DEC_STEP_NS, TSTOP=f"{tstop:.4f}",
        POINTS=int(round(POINTS_PER_STEP * tstop / DEC_STEP_NS)))), gates


def protocol_starts(timing, n):
    """(step starts, wl_en's (rise, fall) a step), ns, of the protocol deck's n steps."""
    setup, high = timing["precharge"], timing["wl_to_sae"] + timing["sae_width"]
    step = setup + high + PROTO_TAIL_NS
    starts = [DEC_LEAD_NS + j * step for j in range(n + 1)]
    return starts, [(a + setup, a + setup + high) for a in starts[:n]]


def protocol_deck(dec_net, arr_net, process, temp, vdd, timing, seq=SEQUENCE):
    """The protocol deck: a lead-in step on the last row of `seq`, then one step a row of `seq`
    (step j >= 1 is change j - 1 of the bench, whose previous row is seq[j - 2], the last one for
    the first); per step j the selected word line's 50 % rise while wl_en is high (on_<j>) and
    every other word line's max |v| over the step (x_<j>_<k>), but the previous step's row."""
    vals, sources, bits, wls = decoder_values(dec_net, arr_net, process, temp, seq)
    rows = [seq[-1]] + list(seq)
    starts, en = protocol_starts(timing, len(rows))
    edge = timing["edge"]
    sources += [f"Vwl_en wl_en 0 PWL({pulses_pwl(en, vdd, edge)})"]
    sources += [f"Vra{b} ra{b} 0 PWL({address_pwl(b, rows, starts, vdd, edge)})" for b in bits]
    meas = [f".meas tran on_{j} when v(wl{rows[j]})={vdd / 2:g} rise=1 td={starts[j]:.4f}n"
            for j in range(1, len(rows))]
    windows = {j: (starts[j], starts[j + 1]) for j in range(1, len(rows))}
    glitch = swing_meas(wls, windows, {j: (rows[j], rows[j - 1]) for j in windows})
    tstop = starts[-1]
    return xr.fill("blocks_decoder_xcheck.cir", dict(
        vals, SOURCES="\n".join(sources), MEAS="\n".join(meas), GLITCH="\n".join(glitch),
        STEP=PROTO_STEP_NS, TSTOP=f"{tstop:.4f}",
        POINTS=int(round(POINTS_PER_STEP * tstop / PROTO_STEP_NS)))), rows, en


def delays_of_changes(m, seq, gates, where="decoder log"):
    """{change: (delay s, the latest gate)}: per change i >= 1, the latest() gate's 90 % on the
    new word line minus the address pin's 50 %.  A missing or non-finite value, or a crossing
    outside the change's period, raises."""
    delays = {}
    for i in range(1, len(seq)):
        a = m.get(f"a_{i}")
        if a is None:
            raise XcheckError(f"{where}: change {i}: the address pin's crossing is missing")
        times = {}
        for k, g in enumerate(gates[seq[i]]):
            t = m.get(f"s_{i}_{k}")
            if t is None:
                raise XcheckError(f"{where}: change {i}: gate {g} crossing missing")
            times[g] = xr.number(t, f"{where}: s_{i}_{k}")
        g, t = latest(times)
        d = t - xr.number(a, f"{where}: a_{i}")
        if d <= 0 or d >= DEC_PERIOD_NS * 1e-9:
            raise XcheckError(f"{where}: change {i}: wl{seq[i]} crosses {1e9 * d:.3f} ns after "
                              f"its address, not inside the change's {DEC_PERIOD_NS} ns")
        delays[i] = (d, g)
    return delays


def swings_of(m, windows, rows, where_selected, where="decoder log"):
    """{(window, row): max |v| in V} of every x_<i>_<k> the deck measures; one missing raises."""
    out = {}
    for i in windows:
        for k in rows:
            if k in where_selected[i]:
                continue
            x = m.get(f"x_{i}_{k}")
            if x is None:
                raise XcheckError(f"{where}: window {i}: |v(wl{k})| missing")
            out[(i, k)] = xr.number(x, f"{where}: x_{i}_{k}")
    return out


def largest_swing(swings):
    """((window, row), V) of the largest swing (ties: the first key in order)."""
    if not swings:
        raise XcheckError("no word-line swing to reduce")
    best = None
    for key in sorted(swings):
        if best is None or swings[key] > swings[best]:
            best = key
    return best, swings[best]


def enabled_in_time(m, rows, en, where="protocol log"):
    """Every step's selected word line rose to 50 % while wl_en was high: else the glitch would
    be measured on a decoder that selected nothing."""
    for j in range(1, len(rows)):
        t = m.get(f"on_{j}")
        if t is None:
            raise XcheckError(f"{where}: step {j}: wl{rows[j]} never rose")
        t = xr.number(t, f"{where}: on_{j}")
        a, b = en[j]
        if not a * 1e-9 < t < b * 1e-9:
            raise XcheckError(f"{where}: step {j}: wl{rows[j]} rose at {1e9 * t:.3f} ns, "
                              f"outside wl_en's {a:.3f}-{b:.3f} ns")


def decoder_job(run, process, temp, rundir):
    """The decoder delay (the decode deck) at one corner."""
    rd = Path(rundir) / f"decoder_{process}_{temp}"
    dec = xr.rc_corner(decoder_netlist(run), rd, process)
    arr = xr.rc_corner(pex_netlist(run, WORDLINE_BLOCK), rd, process)
    deck, gates = decoder_deck(dec, arr, process, temp, conditions.VDD,
                               sizes_mod.load()["timing"]["edge"])
    log, secs = xr.run_deck(deck, rd, "decoder")
    m = xr.measures(log, deck, rd / "decoder.log", n_runs=1)[0]
    d = delays_of_changes(m, SEQUENCE, gates, rd / "decoder.log")
    i, delay = slowest({k: v[0] for k, v in d.items()})
    sel = {i: (SEQUENCE[i], SEQUENCE[i - 1]) for i in range(1, len(SEQUENCE))}
    race_at, race = largest_swing(swings_of(m, sel, sorted(gates), sel, rd / "decoder.log"))
    return dict(delays={k: v[0] for k, v in d.items()}, far={k: v[1] for k, v in d.items()},
                worst_step=i, worst_change=f"{SEQUENCE[i - 1]}->{SEQUENCE[i]}", delay=delay,
                race=race, race_at=list(race_at), seconds=secs)


def glitch_job(run, process, temp, rundir):
    """The word-line glitch (the protocol deck) at one corner."""
    rd = Path(rundir) / f"glitch_{process}_{temp}"
    dec = xr.rc_corner(decoder_netlist(run), rd, process)
    arr = xr.rc_corner(pex_netlist(run, WORDLINE_BLOCK), rd, process)
    timing = sizes_mod.load()["timing"]
    deck, rows, en = protocol_deck(dec, arr, process, temp, conditions.VDD, timing)
    log, secs = xr.run_deck(deck, rd, "protocol")
    m = xr.measures(log, deck, rd / "protocol.log", n_runs=1)[0]
    enabled_in_time(m, rows, en, rd / "protocol.log")
    sel = {j: (rows[j], rows[j - 1]) for j in range(1, len(rows))}
    at, glitch = largest_swing(swings_of(m, sel, sorted(set(rows)), sel, rd / "protocol.log"))
    # step j is change j - 1 of the bench's sequence
    return dict(glitch=glitch, glitch_at=[at[0] - 1, at[1]], seconds=secs)


# ------------------------------------------------------------------------------ figures
def figures(run, corners, rundir, rows=ROWS, jobs=None):
    """{(process, temp): {row: value in the row's unit, "detail": {...}, "seconds": {...}}}:
    every row of `rows` at every corner, the decks spread over `jobs` workers."""
    unknown = sorted(set(rows) - set(ROWS))
    if unknown:
        raise XcheckError(f"unknown rows {unknown} (known {list(ROWS)})")
    corners = [tuple(c) for c in corners]
    out = {c: dict(detail={}, seconds={}) for c in corners}
    # one deck a job, the decoder's two (the longest) first
    kinds = (["decoder"] if "decoder_delay" in rows else []) + \
        (["glitch"] if "wordline_glitch" in rows else []) + \
        [r for r in rows if r not in DECODER_ROWS]
    work = [(k, c) for c in corners for k in kinds]
    t0 = time.monotonic()

    def one(item):
        kind, (p, t) = item
        if kind == "decoder":
            return item, decoder_job(run, p, t, rundir)
        if kind == "glitch":
            return item, glitch_job(run, p, t, rundir)
        if kind == WORDLINE_ROW:
            return item, wordline_job(run, p, t, rundir)
        return item, bitline_job(run, BITLINE_ROWS[kind], p, t, rundir)
    with ThreadPoolExecutor(max_workers=max(1, jobs or xr.cores())) as ex:
        for (kind, c), res in ex.map(one, work):
            row = {"decoder": "decoder_delay", "glitch": "wordline_glitch"}.get(kind, kind)
            value = res["glitch"] if kind == "glitch" else res["c"] if kind in BITLINE_ROWS \
                else res["delay"]
            out[c][row] = SCALE[row] * value
            out[c]["detail"][kind] = res
            out[c]["seconds"][kind] = res["seconds"]
    wall = time.monotonic() - t0
    for c in corners:
        out[c]["seconds"]["wall_all_corners"] = wall
    return out


def flow_figures(run):
    """{row: {(process, temp): value}} of the flow's blockbench figures
    (RUN/figures/blockbench.json); a missing or unreadable file raises; a row at a corner twice
    raises."""
    path = Path(run) / "figures" / "blockbench.json"
    if not path.is_file():
        raise XcheckError(f"no {path}: run the flow's blockbench stage")
    out = {r: {} for r in ROWS}
    try:
        for f in json.loads(path.read_text())["figures"]:
            if f["row"] in out:
                p, t = str(f["corner"]).split("/")
                if (p, int(t)) in out[f["row"]]:
                    raise XcheckError(f"{path}: {f['row']} at {f['corner']} twice")
                out[f["row"]][(p, int(t))] = f["value"]
    except (ValueError, KeyError, TypeError, AttributeError) as e:
        raise XcheckError(f"{path}: unreadable ({type(e).__name__}: {e})") from None
    return out


def compare(fl, got, tol=None):
    """Rows (row, corner, flow, xcheck, relative difference, agree) of every cross-checked figure;
    fl as flow_figures() gives it, got as figures() does."""
    rows = []
    for c, figs in got.items():
        for row in ROWS:
            if row not in figs:
                continue
            a, b = fl.get(row, {}).get(c), figs[row]
            rel = None
            if all(isinstance(v, (int, float)) and math.isfinite(v) for v in (a, b)) \
                    and max(abs(a), abs(b)) > 0:
                rel = (b - a) / max(abs(a), abs(b))
            rows.append(dict(row=row, corner=f"{c[0]}/{c[1]}", flow=a, xcheck=b, rel=rel,
                             agree=xr.agree(a, b, tol=tol)))
    return rows


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--run", required=True, help="flow run folder (blocks and blockbench stages)")
    ap.add_argument("--corner", action="append", default=None,
                    help="process/temp; default: the typical corner")
    ap.add_argument("--out", default=None, help="json of the comparison")
    a = ap.parse_args(argv)
    want = [(c.split("/")[0], int(c.split("/")[1])) for c in a.corner] if a.corner else \
        [tuple(conditions.TYPICAL)]
    try:
        got = figures(a.run, want, Path(a.run) / "xcheck_blocks")
        rows = compare(flow_figures(a.run), got)
    except XcheckError as e:
        print(f"error: {' | '.join(l.strip() for l in str(e).splitlines() if l.strip())}")
        return 2
    return xr.report(rows, got, a.out, "row", 24)


if __name__ == "__main__":
    raise SystemExit(main())
