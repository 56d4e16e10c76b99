"""A deliberately simple layout engine: one row of devices over a routing channel.

    layout = draw(devices, order, ports, top)      # klayout.db.Layout, one flat cell `top`
    write_gds(layout, path)
    text = schematic(devices, ports, top)          # the matching .subckt for LVS

Row: the devices sit left to right in the caller's `order`, diff bottoms at y = 0. Runs of
one model form a segment (p-substrate for nfet_01v8_lvt, nwell for pfet_01v8_lvt, hvi +
lvNative for nfet_03v3_nvt) with a tap at each end and more taps inside, so that no diff is
far from one (LU.2/LU.3). Taps are p-taps on vss in the substrate segments and n-taps on vdd
in the nwell. Implants are drawn per slot (device or tap) so n+ and p+ abut at the middle of
each gap; lvtn, nwell, hvi and lvNative are one box per segment.

Channel: below the row, one horizontal met1 track per net (vdd and vss wider); every terminal
(s, g, d of each device and every tap) drops a vertical met2 stub on its own x to its net's
track, with via1 at both ends. Ports get a met1 pin shape and label at the track's left end.
Area is not a goal: gaps are generous so the same code is clean for every size we use.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as db

from agquar.cells import primitives as pr
from agquar.cells.device import MODELS, Device
from agquar.process import sky130 as P

SUPPLIES = ("vss", "vdd")
BODY = {"n": "vss", "p": "vdd"}          # body net by polarity; the taps carry it

# Spacings in nm (ours unless a rule is named; all exceed the rule they cover).
ELEM_GAP = 400      # diff/tap to diff/tap in a segment: difftap.3 0.27, .15a 0.30, .15b 0.37
SEG_GAP = 2000      # outer diffs of neighbour segments: nwell.2a, hvi.5 0.7, MV diff-nwell 0.825
MARK_M = 300        # lvtn/nwell/hvi/lvNative past the segment's diffs: lvtn.4b, difftap.8/10/22
IMP_END = 200       # implant past the segment's end diffs (nsd.5a 0.125)
IMP_Y = 150         # implant above/below the segment's diffs (nsd.5a 0.125; see primitives)
TAP_EVERY = 10000   # a device ending this far from the last tap gets a new tap first (LU 15 um)
SIG_W = 320         # signal track width: one via1 with 0.085 either side (via.5a)
TRACK_SP = 300      # track to track (m1.2 0.14)
CH_TOP_SP = 600     # lowest row shape to the first track
PIN_LEN = 400       # pin/label box at a port track's left end
TRACK_END = 200     # track past its outermost stub


def _check(devices, order, ports):
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError("device names are not unique")
    if sorted(order) != sorted(names):
        raise ValueError("order must list every device exactly once")
    nets = set()
    for d in devices:
        if d.model not in MODELS or d.model not in P.MODELS:
            raise ValueError(f"{d.name}: unknown model {d.model}")
        want = BODY[P.MODELS[d.model]["pol"]]
        if d.b != want:
            raise ValueError(f"{d.name}: body {d.b}, this engine ties {d.model} bodies to {want}")
        nets.update((d.d, d.g, d.s, d.b))
    missing = [p for p in ports if p not in nets]
    if missing:
        raise ValueError(f"ports without any terminal: {missing}")


def _segments(devices, order):
    """Runs of one model in the given order: [(model, [Device, ...]), ...]."""
    by_name = {d.name: d for d in devices}
    segs = []
    for name in order:
        d = by_name[name]
        if segs and segs[-1][0] == d.model:
            segs[-1][1].append(d)
        else:
            segs.append((d.model, [d]))
    return segs


def _place_segment(cv, model, devs, x, terms):
    """Draw one segment starting at x (nm); append (net, Terminal) to terms; return its right
    edge (outermost diff/tap)."""
    pol = P.MODELS[model]["pol"]
    tap_pol = "p" if pol == "n" else "n"
    tap_net = BODY[pol]
    tap_h = max(max(pr.nm(d.w) for d in devs), pr.TAP_W)
    slots = []                                   # (implant polarity, diff x0, diff x1, h)

    def add_tap(x0):
        box, t = pr.tap(cv, x0, 0, tap_h)
        terms.append((tap_net, t))
        slots.append((tap_pol, box[0], box[2], box[3]))
        return box[2], t.x

    x0_seg = x
    x, last_tap = add_tap(x)
    for d in devs:
        x += ELEM_GAP
        if x + pr.mos_extent(d.l)[1] - last_tap > TAP_EVERY:
            x, last_tap = add_tap(x)
            x += ELEM_GAP
        # each gate contact sits just above its own diff: a short device's gate stub stays
        # short instead of running down from the tallest device's height (wire C on the node)
        m = pr.mos(cv, d.model, d.w, d.l, x, 0, pr.gate_contact_height(d.w))
        terms.extend((getattr(d, k), m.terms[k]) for k in ("s", "g", "d"))
        slots.append((pol, m.diff[0], m.diff[2], m.diff[3]))
        x = m.diff[2]
    x, _ = add_tap(x + ELEM_GAP)
    _implants(cv, slots, tap_h)
    if P.MODELS[model]["thick"] and pol == "n":
        _hvntm(cv, slots, pol)
    y_gc = pr.gate_contact_height(max(d.w for d in devs))
    pr.markers(cv, model, (x0_seg - MARK_M, -MARK_M, x + MARK_M, y_gc + 2 * MARK_M))
    return x


def _implants(cv, slots, h):
    """n+/p+ per slot; neighbours meet half-way across the gap, like ones merge."""
    edges = [slots[0][1] - IMP_END]
    edges += [pr.down((a[2] + b[1]) / 2) for a, b in zip(slots, slots[1:])]
    edges.append(slots[-1][2] + IMP_END)
    i = 0
    while i < len(slots):
        j = i
        while j + 1 < len(slots) and slots[j + 1][0] == slots[i][0]:
            j += 1
        pr.implant(cv, slots[i][0], (edges[i], -IMP_Y, edges[j + 1], h + IMP_Y))
        i = j + 1


def _runs(slots, pol):
    """Runs of consecutive slots of polarity pol: [[slot, ...], ...]."""
    runs, cur = [], []
    for s in slots:
        if s[0] == pol:
            cur.append(s)
        elif cur:
            runs.append(cur)
            cur = []
    return runs + ([cur] if cur else [])


def _hvntm(cv, slots, pol):
    """Thick-oxide n-diff tip implant: each run of devices between taps grown by hvntm.3;
    ELEM_GAP >= hvntm.3 + hvntm.4 keeps it off the p-taps, which also split it by > hvntm.2."""
    e = pr.nm(P.HVNTM_ENC)
    for run in _runs(slots, pol):
        cv.box("hvntm", run[0][1] - e, -e, run[-1][2] + e, max(s[3] for s in run) + e)


def _span(mine):
    """x extent (nm) of a net's track: its stubs, the track ends and the label box."""
    return (min(t.x for t in mine) - pr.PAD_HW - TRACK_END - PIN_LEN,
            max(t.x for t in mine) + pr.PAD_HW + TRACK_END)


def _rows(spans):
    """Left-edge packing: nets whose tracks do not overlap share a row. Short nets are packed
    first so they take the rows nearest the devices (short stubs, little C on local nodes);
    long nets go lower. Returns [[net, ...], ...] from the top row down."""
    rows = []                                    # each: list of (x0, x1, net)
    for net in sorted(spans, key=lambda n: (spans[n][1] - spans[n][0], spans[n][0])):
        x0, x1 = spans[net]
        for row in rows:
            if all(x1 + TRACK_SP <= a or b + TRACK_SP <= x0 for a, b, _ in row):
                row.append((x0, x1, net))
                break
        else:
            rows.append([(x0, x1, net)])
    return [[n for _, _, n in row] for row in rows]


def _pair_rows(pairs, spans):
    """Rows for shielded nets: each group (one block's differential pairs, or a set of analog
    lines) gets [shield, a1, b1, shield, a2, b2, shield, ...]: the nets of one tuple in
    neighbouring rows between vss shields.  The two nets of a pair then see the same
    neighbours (the same track-to-track C and, their stubs ending one row apart, the same
    stub-to-stub C beside their devices); a lone net sees only the shields.  Groups whose spans
    do not overlap share rows.  Returns [[net or ("shield", group), ...], ...]."""
    rows = []                                    # each: list of (x0, x1, item)
    for gi, group in enumerate(pairs):
        live = [tup for tup in group if all(n in spans for n in tup)]
        if not live:
            continue
        gx0 = min(spans[n][0] for pr_ in live for n in pr_)
        gx1 = max(spans[n][1] for pr_ in live for n in pr_)
        items = [("shield", gi)]
        for tup in live:
            items += list(tup) + [("shield", gi)]
        for k in range(len(rows) + 1):           # the first rows this group fits beside
            if all(k + j >= len(rows) or all(gx1 + TRACK_SP <= x0 or x1 + TRACK_SP <= gx0
                                              for x0, x1, _ in rows[k + j])
                   for j in range(len(items))):
                break
        while len(rows) < k + len(items):
            rows.append([])
        for j, it in enumerate(items):
            x0, x1 = (gx0, gx1) if isinstance(it, tuple) else spans[it]
            rows[k + j].append((x0, x1, it))
    return [[it for _, _, it in row] for row in rows]


def _shield_drop(xs, x_left):
    """An x (nm) for a shield's drop to vss at or left of x_left, STUB_PITCH from every
    terminal stub."""
    x = x_left
    while any(abs(x - t) < pr.STUB_PITCH for t in xs):
        x -= 10
    return x


def _route(cv, terms, ports, power_w, y_top, tracks, pairs=()):
    """Met1 tracks below y_top (one per net, packed into shared rows; differential pairs first,
    in shielded neighbouring rows), met2 stubs from every terminal down to its net's track;
    each net's track box and stub xs go into `tracks` (the damages in tests/faults read them)."""
    xs = sorted(t.x for _, t in terms)
    if any(b - a < pr.STUB_PITCH for a, b in zip(xs, xs[1:])):
        raise AssertionError("two terminals closer than the stub pitch")      # engine bug
    by_net = {}
    for net, t in terms:
        by_net.setdefault(net, []).append(t)
    signals = {n: _span(m) for n, m in by_net.items() if n not in SUPPLIES}
    paired = {n for group in pairs for pr_ in group for n in pr_ if n in signals}
    shield_rows = _pair_rows(pairs, signals)
    rows = shield_rows + _rows({n: sp for n, sp in signals.items() if n not in paired})
    y, shields = y_top, []
    for row in rows:
        for item in row:
            if isinstance(item, tuple):          # a vss shield: its track now, its drop later
                group = [n for pr_ in pairs[item[1]] for n in pr_ if n in signals]
                x0 = min(signals[n][0] for n in group)
                x1 = max(signals[n][1] for n in group)
                shields.append((x0, x1, y - SIG_W, y))
        for net in (i for i in row if not isinstance(i, tuple)):
            _track(cv, net, by_net[net], y - SIG_W, y, net in ports, tracks)
        if row:
            y -= SIG_W + TRACK_SP
    # each shield drops to vss at its left end: a vss terminal whose stub rises to the shield
    h = pr.VIA // 2
    taken = list(xs)
    for x0, x1, yb, yt in shields:
        xd = _shield_drop(taken, x0 + pr.PAD_HW + TRACK_END)
        taken.append(xd)
        vias = pr.centred(yb, yt, pr.VIA, pr.VIA_PITCH, pr.nm(P.MET1_ENC_VIA1_1D))
        cv.box("met1", min(x0, xd - pr.PAD_HW - TRACK_END), yb, x1, yt)
        by_net.setdefault("vss", []).append(pr.Terminal(xd, tuple(v + h for v in vias)))
    for s in SUPPLIES:
        if s in by_net:
            _track(cv, s, by_net[s], y - power_w, y, s in ports, tracks)
            y -= power_w + TRACK_SP


def _track(cv, net, mine, yb, yt, is_port, tracks):
    """One net's met1 track in [yb, yt], its label (and pin), and its stubs with via1s."""
    tx0, tx1 = _span(mine)
    cv.box("met1", tx0, yb, tx1, yt)
    if is_port:
        cv.pin("met1", net, tx0, yb, tx0 + PIN_LEN, yt)
    else:       # internal nets keep their schematic names in the extracted netlist
        cv.label("met1", net, tx0, yb, tx0 + PIN_LEN, yt)
    track_vias = pr.centred(yb, yt, pr.VIA, pr.VIA_PITCH, pr.nm(P.MET1_ENC_VIA1_1D))
    tracks[net] = dict(box=(tx0, yb, tx1, yt), stubs=[t.x for t in mine],
                       vias=[v + pr.VIA // 2 for v in track_vias])
    h = pr.VIA // 2
    for t in mine:
        for yv in [v + h for v in track_vias] + list(t.ys):
            cv.box("via1", t.x - h, yv - h, t.x + h, yv + h)
        cv.box("met2", t.x - pr.PAD_HW, track_vias[0] + h - pr.PAD_END,
               t.x + pr.PAD_HW, max(t.ys) + pr.PAD_END)


def draw(devices: list[Device], order: list[str], ports: list[str], top: str,
         power_width: float = 1.2, tracks: dict | None = None, pairs=()) -> db.Layout:
    """Lay out `devices` in one row in `order` with a routing channel below; `ports` become
    met1 pins. Returns a Layout holding one flat cell `top` (dbu 1 nm). A dict passed as
    `tracks` receives each net's track box and stub xs (nm).  `pairs`: groups of differential
    net pairs [[(a, b), ...], ...] routed in shielded neighbouring rows (_pair_rows)."""
    _check(devices, order, ports)
    pw = pr.nm(power_width)
    if not (SIG_W <= pw < pr.nm(P.MET1_WIDE)):
        raise ValueError(f"power_width must be {SIG_W / 1000}..<{P.MET1_WIDE} um (m1.3ab)")
    layout = db.Layout()
    layout.dbu = P.DBU
    cell = layout.create_cell(top)
    cv = pr.Canvas(layout, cell)
    terms = []
    x = 0
    for i, (model, devs) in enumerate(_segments(devices, order)):
        x = _place_segment(cv, model, devs, x + (SEG_GAP if i else 0), terms)
    _route(cv, terms, set(ports), pw, cell.bbox().bottom - CH_TOP_SP,
           tracks if tracks is not None else {}, [list(g) for g in pairs])
    return layout


def write_gds(layout: db.Layout, path) -> Path:
    """Flatten every top cell (Magic then extracts one flat netlist) and write GDS."""
    for c in layout.top_cells():
        c.flatten(True)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def schematic(devices: list[Device], ports: list[str], top: str) -> str:
    """The .subckt LVS compares the layout with."""
    lines = [f".subckt {top} {' '.join(ports)}"]
    lines += [d.spice() for d in devices]
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"
