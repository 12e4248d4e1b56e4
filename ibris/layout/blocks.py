"""Routable blocks for whole cells: transistor groups in a ring, res_high_po arrays in a ring, MIMs.

Every block is drawn on the router's grid (route.PITCH, origin 0,0): its m2 tracks, resistor head
access points and ring access points sit on grid rows/columns, and it reports
  - terminals: net -> [route.Terminal]  (where the router may connect)
  - obstacles: [(layer, rect, net)] on m3/m4 (MIM plates), closed to other nets
  - box: its outer extent (ring, well)
Blocks use li/m1/m2 only (MIMs m3/m4), so the router's m3/m4 run over them.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from . import prims as P
from . import route as RT
from . import rules as R
from .geom import Box, Cell, Rect, snap, snap_down

G = RT.PITCH


def gup(v: float) -> float:
    """Smallest grid coordinate >= v."""
    return snap(math.ceil(v / G - 1e-9) * G)


def gdown(v: float) -> float:
    return snap(math.floor(v / G + 1e-9) * G)


@dataclass
class Block:
    name: str
    box: Box
    tracks: dict[str, list[Rect]] = field(default_factory=dict)
    terms: dict[str, list] = field(default_factory=dict)       # net -> [callable(grid) -> Terminal]
    obstacles: list[tuple[int, tuple[float, float, float, float], str | None]] = field(default_factory=list)
    novia: list[tuple[float, float, float, float]] = field(default_factory=list)
    devices: dict[str, list] = field(default_factory=dict)     # schematic device -> where
    hosts: list[tuple[float, float, float, float, str]] = field(default_factory=list)  # MIM room: box, tab side
    # nodes inside an obstacle kept open to one net, with the edge towards (di, dj) (a sub-cell's pins)
    opens: list[tuple[int, float, float, str, int, int]] = field(default_factory=list)

    def terminals(self, g: RT.Grid) -> dict[str, list[RT.Terminal]]:
        out: dict[str, list[RT.Terminal]] = {}
        for net, rs in self.tracks.items():
            for r in rs:
                out.setdefault(net, []).append(RT.track_terminal(g, r, name=f"{self.name}:{net}"))
        for net, makers in self.terms.items():
            for mk in makers:
                t = mk(g)
                if t is not None:
                    out.setdefault(net, []).append(t)
        return out


# ------------------------------------------------------------------ transistor groups

@dataclass
class Unit:
    """A device (or a part of one) in a row: gate, drain, source nets, fingers, finger width."""
    dev: str
    g: str
    d: str
    s: str
    nf: int
    wf: float


def split(dev: str, g: str, d: str, s: str, w: float, wf_max: float, min_nf: int = 1, units: int = 1) -> list[Unit]:
    """A device of total width w as `units` units, each with the same number of fingers (<= wf_max
    wide, finger width snapped down to the grid so the total stays within netgen's tolerance)."""
    nf = max(min_nf, math.ceil(w / units / wf_max - 1e-9))
    wf = snap_down(w / units / nf)
    if wf < 0.42:
        nf = max(1, int(w / units / 0.42))
        wf = snap_down(w / units / nf)
    return [Unit(dev, g, d, s, nf, wf) for _ in range(units)]


def abba(a: list[Unit], b: list[Unit]) -> tuple[list[Unit], list[Unit]]:
    """Two rows of a 2-D common centroid from four units of each device: ABBA over BAAB."""
    if len(a) != 4 or len(b) != 4:
        raise ValueError("abba: four units per device")
    return [a[0], b[0], b[1], a[1]], [b[2], a[2], a[3], b[3]]


def islands_of(units: list[Unit]) -> list[P.Island]:
    """Chain units into diffusion islands: neighbours share a column when the net matches."""
    out: list[P.Island] = []
    cols: list[str] = []
    gates: list[str] = []
    wcur = None
    for k, u in enumerate(units):
        nxt = units[k + 1] if k + 1 < len(units) else None

        def end_on(start: str) -> str:
            return start if u.nf % 2 == 0 else (u.s if start == u.d else u.d)

        if cols and (cols[-1] in (u.s, u.d)) and abs(u.wf - wcur) < 1e-9:
            start = cols[-1]
        else:
            if cols:
                out.append(P.Island(cols, gates, w=wcur))
            # start so that the unit ends on a net the next unit can share
            start = u.s
            if nxt is not None and abs(nxt.wf - u.wf) < 1e-9:
                want = [n for n in (nxt.s, nxt.d) if n in (u.s, u.d)]
                if want and end_on(u.s) not in want:
                    start = u.d
            cols, gates, wcur = [start], [], u.wf
        for _ in range(u.nf):
            gates.append(u.g)
            cols.append(u.s if cols[-1] == u.d else u.d)
    out.append(P.Island(cols, gates, w=wcur))
    return out


@dataclass
class RowSpec:
    units: list[Unit]
    l: float
    dummies: int = 1
    top_gate: str | None = None      # which gate net gets the top bar (default: the first)
    sides: dict | None = None        # net -> 't'/'b' where its track goes (default: drains up, sources down)
    inside: bool = True              # source/drain tracks over the diffusion where they fit (prims.mos_row)


STRIP_EVERY = 8.0   # um of rows above the last tap before a tap strip goes in between rows


@dataclass
class MosBlock(Block):
    ring: P.Ring | None = None
    rows: list[P.Row] = field(default_factory=list)


def mos_block(cell: Cell, name: str, kind: str, x0: float, y0: float, rows: list[RowSpec], bulk: str,
              clear: float = 0.5, inside: bool = True) -> MosBlock:
    """Rows of units stacked upwards from grid point (x0, y0), in a tap ring of net `bulk` (an n-well
    ring for kind 'p'). Drains go to tracks above, sources below; the first gate net's bar is on top,
    the second's below. Returns tracks per net (the bulk's are tied to the ring).
    inside: source/drain tracks over the diffusion where they fit (and RowSpec.inside), see prims.mos_row."""
    if abs(gup(x0) - x0) > 1e-6 or abs(gup(y0) - y0) > 1e-6:
        raise ValueError(f"{name}: block origin ({x0}, {y0}) is off the grid")
    cx0 = x0 + G                     # ring centre line is at x0 / y0; content starts one pitch in
    j_free = y0 + G                  # lowest grid row free for tracks
    built: list[P.Row] = []
    strips: list[float] = []
    last_tap = y0
    content_x0 = snap(x0 + 0.085 + clear + 0.2)
    for spec in rows:
        side: dict[str, str] = dict(spec.sides or {})
        gates = list(dict.fromkeys(u.g for u in spec.units))
        if len(gates) > 2:
            raise ValueError(f"{name}: a row has gate nets {gates}: at most two (one bar per side)")
        for u in spec.units:
            side.setdefault(u.d, "t")
            side.setdefault(u.s, "b")
        side.setdefault(bulk, "b")
        tg = spec.top_gate or gates[0]
        for gnet in gates:
            want = "t" if gnet == tg else "b"
            if gnet in side and side[gnet] != want:
                want = side[gnet]
            side[gnet] = want
        islands = islands_of(spec.units)
        isl = [P.dummy(bulk) for _ in range(spec.dummies)] + islands + [P.dummy(bulk) for _ in range(spec.dummies)]
        if spec.dummies:
            wfs = [i.w for i in islands]
            for d in isl[:spec.dummies]:
                d.w = wfs[0]
            for d in isl[-spec.dummies:]:
                d.w = wfs[-1]
        top = list(dict.fromkeys(n for i in isl for n in i.cols + i.gates if side[n] == "t"))
        bottom = list(dict.fromkeys(n for i in isl for n in i.cols + i.gates if side[n] == "b"))
        # the bulk track last (outermost), gate tracks first after the drains
        if bulk in bottom:
            bottom.remove(bulk)
            bottom.append(bulk)
        wmax = max(i.w for i in isl)
        wmin = min(i.w for i in isl)
        gnets = {g for i in isl if not i.dummy for g in i.gates}
        sd = [n for n in top + bottom if n not in gnets]

        def y_of(nb: int) -> float:
            if nb:
                return snap(j_free + (nb - 1) * G + R.TRACK_BASE + R.TRACK_W / 2 + 0.005)
            return snap(j_free + R.BAR_GAP + R.BAR_H)
        # the fewest rows of tracks below the diffusion: source/drain tracks go over the diffusion
        # where they fit (prims.mos_row inside=True), the rest and the gates outside
        for nb in range(len(bottom) + 1):
            ry0 = y_of(nb)
            fit = P.inside_tracks(ry0, wmin, (0.0, G), sd) if (spec.inside and inside) else {}
            if sum(1 for n in bottom if n not in fit) <= nb:
                break
        r = P.mos_row(cell, kind, content_x0, ry0, wmax, spec.l, isl, side, bulk, top=top, bottom=bottom,
                      grid=(0.0, G), inside=spec.inside and inside)
        built.append(r)
        top_rows = [t.cy for n, t in r.tracks.items() if side[n] == "t" and n not in r.inside]
        j_free = snap((max(top_rows) if top_rows else gup(r.box.y1)) + G)
        if spec is not rows[-1] and r.diff.y1 - last_tap > STRIP_EVERY:
            # a tap strip between rows: every diffusion stays well within the 15 um latch-up reach
            strips.append(j_free)
            last_tap = j_free
            j_free = snap(j_free + G)
    cbox = Box(content_x0, y0, max(r.box.x1 for r in built), max(r.box.y1 for r in built))
    # ring centre line on grid columns/rows around the content
    rx0, ry0 = x0, y0
    rx1 = gup(cbox.x1 + clear + 0.085)
    ry1 = snap(j_free)              # one row above the last top track
    inner = Box(snap(rx0 + 0.085), snap(ry0 + 0.085), snap(rx1 - 0.085), snap(ry1 - 0.085))
    rg = P.ring(cell, inner, "p" if kind == "n" else "n", bulk)
    tap, ct = ("ptap", "psc") if kind == "n" else ("ntap", "nsc")
    for ys in strips:
        h = R.RING_W / 2
        cell.add(tap, inner.x0, ys - h, inner.x1, ys + h, bulk)
        cell.add("li", inner.x0, ys - h, inner.x1, ys + h, bulk)
        cell.add(ct, inner.x0 + 0.4, ys - h, inner.x1 - 0.4, ys + h, bulk)
        cell.add("mcon", inner.x0 + 0.4, ys - h, inner.x1 - 0.4, ys + h, bulk)
        cell.add("m1", inner.x0, ys - R.M1_STRIPE / 2, inner.x1, ys + R.M1_STRIPE / 2, bulk)
    tracks: dict[str, list[Rect]] = {}
    for r in built:
        for net, t in r.tracks.items():
            if net == bulk:
                P.track_to_ring(cell, t, rg, "left")
            else:
                tracks.setdefault(net, []).append(t)
    ring_pts = _ring_nodes(rx0, ry0, rx1, ry1)
    blk = MosBlock(name, Box(rg.box.x0 - (R.NWELL_ENC if kind == "p" else 0), rg.box.y0 - (R.NWELL_ENC if kind == "p" else 0),
                             rg.box.x1 + (R.NWELL_ENC if kind == "p" else 0), rg.box.y1 + (R.NWELL_ENC if kind == "p" else 0)),
                   tracks=tracks, ring=rg, rows=built)
    blk.terms[bulk] = [lambda g, pts=ring_pts, b=bulk, nm=name: RT.m1_multi_terminal(g, b, pts, name=f"{nm}:ring")]
    # room for MIMs above the rows (m3/m4 are free here): keep the track ends reachable at both sides
    # the room spans a run of rows; every track under it keeps both ends reachable, with one escape
    # column per net on each side (nets split between the two ends)
    best = None
    for a in range(len(built)):
        for b in range(a, len(built)):
            rs = built[a:b + 1]
            nets = {n for r in rs for n in r.tracks if n != bulk}
            m = 2.6 + G * max(0, math.ceil(len(nets) / 2) - 1)
            hx0, hx1 = content_x0 + m, min(r.box.x1 for r in rs) - m
            hy0 = (ry0 + 3.6) if a == 0 else rs[0].box.y0
            hy1 = (ry1 - 0.6) if b == len(built) - 1 else rs[-1].box.y1
            if hx1 - hx0 > 3 and hy1 - hy0 > 3:
                area = (hx1 - hx0) * (hy1 - hy0)
                if best is None or area > best[0]:
                    best = (area, (hx0, hy0, hx1, hy1, "b"))
    if best:
        blk.hosts.append(best[1])
    cell.notes.setdefault("blocks", []).append({"name": name, "kind": kind, "ring": bulk,
                                                "box": [blk.box.x0, blk.box.y0, blk.box.x1, blk.box.y1]})
    return blk


def _ring_nodes(x0: float, y0: float, x1: float, y1: float, skip_corner: int = 1,
                avoid_y: list[float] | None = None) -> list[tuple[float, float]]:
    """Grid nodes on a ring's centre line (router access by via1+via2), not at the corners and not on
    the vertical sides within 0.75 um of other m1 joined to the sides at the heights `avoid_y` (a pad
    beside such m1 would leave a notch)."""
    pts = []
    avoid_y = avoid_y or []
    nx = int(round((x1 - x0) / G))
    ny = int(round((y1 - y0) / G))
    for i in range(skip_corner, nx + 1 - skip_corner):
        pts += [(snap(x0 + i * G), y0), (snap(x0 + i * G), y1)]
    for j in range(skip_corner, ny + 1 - skip_corner):
        y = snap(y0 + j * G)
        if any(abs(y - a) < 0.75 for a in avoid_y):
            continue
        pts += [(x0, y), (x1, y)]
    return pts


# ------------------------------------------------------------------ res_high_po arrays

@dataclass
class Chain:
    """One resistor: nets a (first segment's bottom) and b, total L, segments."""
    dev: str
    a: str
    b: str
    length: float
    nseg: int


RES_STEP = {"0p35": 0.7, "0p69": 1.4, "1p41": 2.1}


def _reserved(t: RT.Terminal) -> RT.Terminal:
    t.reserve = True        # a resistor end: its few candidate nodes stay its own
    return t


def res_block(cell: Cell, name: str, x0: float, y0: float, wkey: str, groups: list[list[Chain]], bulk: str,
              clear: float = 0.8) -> Block:
    """res_high_po segments on grid columns, groups side by side; a group of two chains is
    interleaved ABBA (common centroid). Chains are joined head to head with m2 jumpers on their own
    lane (grid rows inside the heads); ends are router terminals at the head centres. One dummy at
    each end of the array, tied to the ring."""
    if abs(gup(x0) - x0) > 1e-6 or abs(gup(y0) - y0) > 1e-6:
        raise ValueError(f"{name}: block origin off the grid")
    w = R.RES_WIDTHS[wkey]
    step = RES_STEP[wkey]
    # columns: dummy, groups..., dummy; each column centre on the grid
    cols: list[tuple[str | None, int, Chain | None]] = [(None, 0, None)]  # (chain dev, seg index, chain)
    for grp in groups:
        if len(grp) == 1:
            c = grp[0]
            cols += [(c.dev, i, c) for i in range(c.nseg)]
        else:
            a, b = grp
            if a.nseg != b.nseg or abs(a.length - b.length) > 1e-9:
                # not a matched pair (different lengths): side by side, not interleaved
                cols += [(a.dev, i, a) for i in range(a.nseg)] + [(b.dev, i, b) for i in range(b.nseg)]
                continue
            pat = []
            for k in range(a.nseg):
                pat += [a, b] if k % 2 == 0 else [b, a]
            cnt = {a.dev: 0, b.dev: 0}
            for c in pat:
                cols.append((c.dev, cnt[c.dev], c))
                cnt[c.dev] += 1
    cols.append((None, 0, None))
    head = R.RES_HEAD
    xb0 = snap(x0 + G + 0.085 + clear)       # inside the ring
    cx_first = gup(xb0 + w / 2)
    ybot = snap(y0 + G * 2 - 0.38)           # bottom head bottom: grid row 0.38 above it (terminal row)
    segs_by_chain: dict[str, list] = {}
    heads_top: dict[str, float] = {}
    dummy_segs = []
    maxtop = 0.0
    seglen = {c.dev: snap(c.length / c.nseg) for _, _, c in cols if c}
    dl = min(seglen.values())
    for k, (dev, idx, ch) in enumerate(cols):
        cx = snap(cx_first + k * step)
        x = snap(cx - w / 2)
        L = seglen[dev] if dev else dl
        body = snap(L - R.RES_BODY_ADJ)
        if body < 0.35:
            raise ValueError(f"{name}: {dev}: L={L} um per segment is not buildable")
        ya, yb = ybot + head, ybot + head + body
        # top head: at least 2.16 long, its top 0.38 above a grid row
        yt = gup(yb + head - 0.38) + 0.38
        yt = snap(yt)
        nets = (bulk, bulk) if ch is None else (None, None)
        cell.add("xpc", x, ybot, x + w, ya, nets[0])
        cell.add("rpoly", x, ya, x + w, yb, None)
        cell.add("xpc", x, yb, x + w, yt, nets[1])
        heads = []
        for h0, h1 in ((ybot, ya), (yb, yt)):
            cell.add("mcon", x + 0.08, h0 + 0.085, x + w - 0.08, h1 - 0.085, None)
            heads.append(cell.add("m1", x + 0.05, h0 + 0.025, x + w - 0.05, h1 - 0.025, None))
        seg = P.ResSeg(x, heads[0], heads[1], L, ch is None)
        maxtop = max(maxtop, yt)
        if ch is None:
            dummy_segs.append(seg)
        else:
            segs_by_chain.setdefault(dev, []).append((cx, seg))
            heads_top[dev] = yt
    # ring
    rx0, ry0 = x0, y0
    rx1 = gup(cx_first + (len(cols) - 1) * step + w / 2 + clear + 0.085)
    ry1 = gup(maxtop + clear + 0.085)
    inner = Box(snap(rx0 + 0.085), snap(ry0 + 0.085), snap(rx1 - 0.085), snap(ry1 - 0.085))
    rg = P.ring(cell, inner, "p", bulk)
    P.tie_dummies(cell, dummy_segs, rg)
    blk = Block(name, Box(rg.box.x0, rg.box.y0, rg.box.x1, rg.box.y1))
    # chains: lanes (rows inside the heads) per chain parity, terminals on the terminal rows
    lane_of: dict[str, int] = {}
    for grp in groups:
        for k, c in enumerate(grp):
            lane_of[c.dev] = k
    jumps: list[tuple[float, float, float]] = []      # (y, x from, x to) of every m2 jumper
    for dev, segs in segs_by_chain.items():
        segs.sort(key=lambda s: s[0])
        yt = heads_top[dev]
        lane = lane_of[dev]
        for i in range(len(segs) - 1):
            (xa, sa), (xb, sb) = segs[i], segs[i + 1]
            if i % 2 == 0:   # top heads
                y = snap(yt - 0.38 - G * (1 + lane))
            else:
                y = snap(ybot + 0.38 + G * (1 + lane))
            for xx in (xa, xb):
                RT._via1(cell, xx, y, f"{dev}_{i}")
            cell.add("m2", xa, y - 0.16, xb, y + 0.16, f"{dev}_{i}")
            jumps.append((y, xa, xb))
    for dev, segs in segs_by_chain.items():
        ch = next(c for _, _, c in cols if c and c.dev == dev)
        yt = heads_top[dev]
        # ends: a at the first segment's bottom head, b at the last segment's free head; a via stack may
        # go on any grid row inside the head that no m2 jumper crosses there
        xa, _ = segs[0]
        xb, _ = segs[-1]
        bottom = [snap(ybot + 0.38 + k * G) for k in range(3)]
        top = [snap(yt - 0.38 - k * G) for k in range(3)]
        for net, xx, rows_ in ((ch.a, xa, bottom), (ch.b, xb, bottom if len(segs) % 2 == 0 else top)):
            pts = [(xx, yy) for yy in rows_
                   if not any(abs(yy - jy) < 0.5 and j0 - 0.5 <= xx <= j1 + 0.5 for jy, j0, j1 in jumps)]
            blk.terms.setdefault(net, []).append(
                lambda g, n=net, pts=pts, d=dev: _reserved(RT.m1_multi_terminal(g, n, pts, name=f"{name}:{d}")))
        blk.devices[dev] = [s.top for _, s in segs]
    blk.terms.setdefault(bulk, []).append(
        lambda g, pts=_ring_nodes(rx0, ry0, rx1, ry1, avoid_y=[h.cy for d in dummy_segs for h in (d.bot, d.top)]),
        b=bulk: RT.m1_multi_terminal(g, b, pts, name=f"{name}:ring"))
    # room for MIMs over the bodies of chains whose ends are both at the bottom (even segment count);
    # the caps' tabs go up, over the top heads (only m2 jumpers there)
    cols_x = [snap(cx_first + k * step) for k in range(len(cols))]
    runs: list[list[int]] = []
    for k, (dev, idx, ch) in enumerate(cols):
        ok = ch is not None and ch.nseg % 2 == 0
        if ok and runs and runs[-1][-1] == k - 1:
            runs[-1].append(k)
        elif ok:
            runs.append([k])
    for run in runs:
        seg_min = min(seglen[cols[k][0]] for k in run)
        bad = [k for k in range(len(cols)) if cols[k][2] is not None and cols[k][2].nseg % 2 == 1]
        hx0 = cols_x[run[0]] - w / 2
        hx1 = cols_x[run[-1]] + w / 2
        for k in bad:   # keep clear of odd chains' top terminals
            if cols_x[k] < hx0:
                hx0 = max(hx0, cols_x[k] + 2.6)
            elif cols_x[k] > hx1:
                hx1 = min(hx1, cols_x[k] - 2.6)
        hy0 = ybot + head + 1.0
        hy1 = ybot + head + seg_min - R.RES_BODY_ADJ - 0.3
        if hx1 - hx0 > 3 and hy1 - hy0 > 3:
            blk.hosts.append((hx0, hy0, hx1, hy1, "t"))
    cell.notes.setdefault("blocks", []).append({"name": name, "kind": "res", "ring": bulk,
                                                "box": [blk.box.x0, blk.box.y0, blk.box.x1, blk.box.y1]})
    return blk


# ------------------------------------------------------------------ MIM

def mim_block(cell: Cell, name: str, x0: float, y0: float, caps: list[tuple[str, str, str, float, float]],
              tab: str = "b", gap: float = 1.6) -> Block:
    """MIMs (dev, top net, bottom net, W, L) side by side from (x0, y0). Each plate gets a tab (a
    0.3 um wire: the router's width, so no notch) on side `tab` ('b' or 't'): m3 from the bottom plate,
    m4 from the top plate, two grid columns apart, reaching past the 1.34 um m3 clearance; the tab ends
    are the terminals. The capm and its clearance are closed to every net (no via3 over the plates)."""
    x = x0
    blk = Block(name, Box(x0, y0, x0, y0))
    xs, ys, xe, ye = [], [], [], []
    reach = 2.8
    for dev, top, bot, w, l in caps:
        m = P.mim(cell, x, y0 + reach if tab == "b" else y0, w, l, top=top, bot=bot)
        cxb = gup(m.cap.cx) - G
        cxt = gup(m.cap.cx) + G
        tabs = []
        for layer, net, cx, plate in (("m3", bot, cxb, m.bot), ("m4", top, cxt, m.top)):
            if tab == "b":
                yend = gdown(plate.b - reach + 0.7)
                t = cell.add(layer, cx - 0.15, yend - 0.15, cx + 0.15, plate.b + 0.3, net)
            else:
                yend = gup(plate.t + reach - 0.7)
                t = cell.add(layer, cx - 0.15, plate.t - 0.3, cx + 0.15, yend + 0.15, net)
            tabs.append((layer, net, cx, yend, t))
        blk.obstacles.append((RT.M4, (m.cap.l, m.cap.b, m.cap.r, m.cap.t), None))
        blk.obstacles.append((RT.M3, (m.cap.l - R.MIM_M3_CLEAR, m.cap.b - R.MIM_M3_CLEAR,
                                      m.cap.r + R.MIM_M3_CLEAR, m.cap.t + R.MIM_M3_CLEAR), None))
        blk.novia.append((m.bot.l, m.bot.b, m.bot.r, m.bot.t))
        for layer, net, cx, yend, t in tabs:
            L = RT.M3 if layer == "m3" else RT.M4
            blk.obstacles.append((L, (t.l, t.b, t.r, t.t), net))
            blk.terms.setdefault(net, []).append(
                lambda g, n=net, xx=cx, yy=yend, L=L, d=dev: RT.node_terminal(n, [(L, g.i_of(xx), g.j_of(yy))],
                                                                               name=f"{d}:{n}"))
            ys.append(t.b)
            ye.append(t.t)
        blk.devices[dev] = [m]
        xs.append(m.box.x0); ys.append(m.box.y0); xe.append(m.box.x1); ye.append(m.box.y1)
        cell.notes.setdefault("mim_caps", []).append({"dev": dev, "capm": [m.cap.l, m.cap.b, m.cap.r, m.cap.t]})
        x = gup(m.box.x1 + gap)
    blk.box = Box(min(xs), min(ys), max(xe), max(ye))
    return blk


def _plate_terminal(g: RT.Grid, plate: Rect, net: str, dev: str) -> RT.Terminal:
    i0, i1 = g._range_x(plate.l + 0.2, plate.r - 0.2)
    j0, j1 = g._range_y(plate.b + 0.2, plate.t - 0.2)
    nodes = [(RT.M4, i, j) for i in range(i0, i1 + 1) for j in range(j0, j1 + 1)
             if i in (i0, i1) or j in (j0, j1)]
    return RT.node_terminal(net, nodes, None, reserve=True, name=f"{dev}:top")


# ------------------------------------------------------------------ pnp array

def pnp_block(cell: Cell, name: str, x0: float, y0: float, devs: list[list[tuple[str, str]]], base: str,
              coll: str, size: str = "W3p40L3p40", clear: float = 1.0, gap: float = 1.0) -> Block:
    """The kit's fixed pnp cells (instanced by reference) in an array, rows bottom to top of
    (instance, emitter net), in a p-tap ring of net `coll` (the collector is the substrate) kept `clear`
    (psdm.1) from the devices. Base and collector of every device are picked up at the top of their li
    rings, joined on m1 and tied to the ring by an m2 line per array row. Emitters are router terminals
    on grid nodes at their centres."""
    if abs(gup(x0) - x0) > 1e-6 or abs(gup(y0) - y0) > 1e-6:
        raise ValueError(f"{name}: block origin off the grid")
    info = P.PNP[size]
    s = info["size"]
    ex, ey = info["emitter"]
    pitch = gup(s + gap)
    px0 = snap(gup(x0 + 0.085 + clear + ex) - ex)
    py0 = snap(gup(y0 + 0.085 + clear + ey) - ey)
    ncol = max(len(r) for r in devs)
    rx1 = gup(px0 + (ncol - 1) * pitch + s + clear + 0.085)
    ry1 = gup(py0 + (len(devs) - 1) * pitch + s + clear + 0.085)
    inner = Box(snap(x0 + 0.085), snap(y0 + 0.085), snap(rx1 - 0.085), snap(ry1 - 0.085))
    rg = P.ring(cell, inner, "p", coll)
    blk = Block(name, Box(rg.box.x0, rg.box.y0, rg.box.x1, rg.box.y1))
    if base != coll:
        raise ValueError(f"{name}: base and collector on different nets: not drawn by this block")
    yb_rel = 5.575 if size == "W3p40L3p40" else 3.16     # top side of the base li ring
    yc_rel = 6.32 if size == "W3p40L3p40" else 3.7       # top side of the collector li ring
    ties = []
    for j, rowdevs in enumerate(devs):
        py = snap(py0 + j * pitch)
        yc = snap(py + yc_rel)
        ties.append(yc)
        for i, (inst, e) in enumerate(rowdevs):
            px = snap(px0 + i * pitch)
            q = P.Pnp(Box(px, py, px + s, py + s), None, None, None)
            cell.uses.append(P.Use(f"sky130_fd_pr__rf_pnp_05v5_{size}", f"sky130_fd_pr__pnp_05v5_{size}", inst, px, py))
            cell.use_boxes.append(q.box)
            xc = snap(px + ex)
            cell.add("m1", xc - 0.2, py + ey - 0.2, xc + 0.2, py + ey + 0.2, e)
            for yy, net in ((py + yb_rel, base), (yc, coll)):
                cell.add("mcon", xc - 0.085, yy - 0.085, xc + 0.085, yy + 0.085, net)
            cell.add("m1", xc - 0.145, py + yb_rel - 0.145, xc + 0.145, yc + 0.145, coll)
            RT._via1(cell, xc, yc, coll)
            blk.terms.setdefault(e, []).append(
                lambda g, n=e, xx=xc, yy=snap(py + ey), d=inst: RT.m1_point_terminal(g, n, xx, yy, name=f"{name}:{d}"))
            blk.devices[inst] = [q.box]
        # the row's base/collector line to both ring sides
        cell.add("m2", rg.m1[2].cx - 0.16, yc - 0.16, rg.m1[3].cx + 0.16, yc + 0.16, coll)
        for side in (rg.m1[2], rg.m1[3]):
            RT._via1(cell, side.cx, yc, coll)
    blk.terms.setdefault(coll, []).append(
        lambda g, pts=_ring_nodes(x0, y0, rx1, ry1, avoid_y=ties), b=coll: RT.m1_multi_terminal(g, b, pts, name=f"{name}:ring"))
    cell.notes.setdefault("blocks", []).append({"name": name, "kind": "pnp", "ring": coll,
                                                "box": [blk.box.x0, blk.box.y0, blk.box.x1, blk.box.y1]})
    return blk
