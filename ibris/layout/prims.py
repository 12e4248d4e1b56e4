"""Layout primitives. Each draws into a Cell at a given origin and returns where its terminals are.

Conventions (docs/layout.md):
- transistors: diffusion runs along x, gates are vertical; every source/drain contact column carries
  a vertical m1 stripe that goes up or down to a horizontal m2 *track* of its net; gates of one net are
  joined by a poly bar above or below the diffusion and picked up (mcon + m1 riser) to their own track.
  A row's terminals are its m2 tracks (full row width), one per net: `Row.tracks[net]`.
- dummies: separate diffusion islands at the row ends with every terminal on the row's bulk net
  (netgen drops such all-shorted devices, see flows.LVS_SETUP).
- rings: a tap strip (0.17 um, like the kit guard rings) with li and m1 over it; `Ring.m1` is the
  m1 ring, `Ring.box` its outer edge.
- passives: res_high_po segments are vertical strips, terminals are the m1 heads; MIM top plate is m4,
  bottom plate is the m3 plate.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from . import rules as R
from .geom import Box, Cell, Rect, Use, q, snap

# ------------------------------------------------------------------ vias and wires

LEVELS = ("li", "m1", "m2", "m3", "m4")


def via(cell: Cell, name: str, cx: float, cy: float, net: str | None = None) -> tuple[Rect, Rect]:
    """One via (Magic contact area) centred at (cx, cy) with square pads on both metals."""
    lo, hi, cut, plo, phi = R.VIA[name]
    h = cut / 2
    cell.add(name, cx - h, cy - h, cx + h, cy + h, net)
    a = cell.add(lo, cx - plo / 2, cy - plo / 2, cx + plo / 2, cy + plo / 2, net)
    b = cell.add(hi, cx - phi / 2, cy - phi / 2, cx + phi / 2, cy + phi / 2, net)
    return a, b


def stack(cell: Cell, cx: float, cy: float, lo: str, hi: str, net: str | None = None) -> dict[str, Rect]:
    """Via stack from metal `lo` up to metal `hi` at one point; returns the pad on each level."""
    i, j = LEVELS.index(lo), LEVELS.index(hi)
    if i > j:
        i, j = j, i
    pads: dict[str, Rect] = {}
    for k in range(i, j):
        a, b = via(cell, R.VIA_BETWEEN[(LEVELS[k], LEVELS[k + 1])], cx, cy, net)
        pads.setdefault(LEVELS[k], a)
        pads[LEVELS[k + 1]] = b
    return pads


def wire(cell: Cell, layer: str, x0: float, y0: float, x1: float, y1: float,
         w: float | None = None, net: str | None = None) -> Rect:
    """A straight horizontal or vertical wire between two centre points, ends extended by w/2."""
    w = w or R.WIDTH[layer]
    h = w / 2
    if abs(y0 - y1) < 1e-9:
        return cell.add(layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h, net)
    if abs(x0 - x1) < 1e-9:
        return cell.add(layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h, net)
    raise ValueError(f"wire on {layer} is not straight: ({x0},{y0})-({x1},{y1})")


def path(cell: Cell, layer: str, pts: list[tuple[float, float]], w: float | None = None,
         net: str | None = None) -> list[Rect]:
    return [wire(cell, layer, *a, *b, w=w, net=net) for a, b in zip(pts, pts[1:])]


def pin_on(cell: Cell, name: str, r: Rect, use: str = "signal") -> None:
    """Label a terminal rectangle as port `name`; the flow numbers ports in the schematic's order."""
    cell.pin(name, r.layer, r, -1, use)


def pin_edge(cell: Cell, name: str, r: Rect, edge: str, boundary: float, use: str = "signal",
             size: float = 0.5) -> Rect:
    """Run terminal `r` (a wire on its own layer) out to the cell boundary on `edge` (t/b/l/r) and put
    the pin there: a square of `size` on the boundary."""
    h = size / 2
    if edge in "tb":
        x = r.cx
        y_in = r.t if edge == "t" else r.b
        ext = cell.add(r.layer, x - max(r.w, R.WIDTH[r.layer]) / 2, min(y_in, boundary),
                       x + max(r.w, R.WIDTH[r.layer]) / 2, max(y_in, boundary), name)
        p = cell.add(r.layer, x - h, boundary - size if edge == "t" else boundary,
                     x + h, boundary if edge == "t" else boundary + size, name)
    else:
        y = r.cy
        x_in = r.r if edge == "r" else r.l
        ext = cell.add(r.layer, min(x_in, boundary), y - max(r.h, R.WIDTH[r.layer]) / 2,
                       max(x_in, boundary), y + max(r.h, R.WIDTH[r.layer]) / 2, name)
        p = cell.add(r.layer, boundary - size if edge == "r" else boundary, y - h,
                     boundary if edge == "r" else boundary + size, y + h, name)
    del ext
    pin_on(cell, name, p, use)
    return p


# ------------------------------------------------------------------ transistor rows

@dataclass
class Island:
    """One continuous diffusion: contact column nets (n+1) around n gates (finger width w: the row's
    if None)."""
    cols: list[str]
    gates: list[str]
    dummy: bool = False
    w: float | None = None


@dataclass
class Row:
    kind: str
    w: float
    l: float
    box: Box                      # everything drawn (diffusion, poly, m1, tracks)
    diff: Box                     # diffusion extent (for well/ring enclosure)
    tracks: dict[str, Rect]       # net -> m2 track
    islands: list[tuple[float, float, Island]] = field(default_factory=list)
    devices: dict[str, int] = field(default_factory=dict)  # gate net -> finger count (active only)
    inside: list[str] = field(default_factory=list)         # nets whose track lies over the diffusion


def pitch(l: float) -> float:
    return round(R.CT + 2 * R.CT_GATE + l, 4)


def island_width(n_gates: int, l: float) -> float:
    return round(2 * R.DIFF_END + (n_gates + 1) * R.CT + n_gates * (2 * R.CT_GATE + l), 4)


def mos_row(cell: Cell, kind: str, x0: float, y0: float, w: float, l: float, islands: list[Island],
            side: dict[str, str], bulk: str, top: list[str] | None = None,
            bottom: list[str] | None = None, gap: float = R.DIFF_SP,
            grid: tuple[float, float] | None = None, inside: bool = False) -> Row:
    """Draw a row of islands with the diffusion bottom at y0.

    side[net] = 't' or 'b' for every source/drain and gate net: where its m2 track is. At most one gate
    net per side; a gate is picked up over the contact columns of its island whose nets go the other way.
    top/bottom: track order away from the diffusion (default: order of appearance).
    grid = (y origin, pitch): put the track centres on that grid's rows (for the router), pitch apart.
    Islands may have their own finger width (Island.w, bottoms aligned); the row's w is the widest.
    inside (with grid): source/drain/bulk nets that are no gate of the row get their track over the
    diffusion (on the grid rows inside the narrowest island, every column's m1 stripe spans the whole
    diffusion, a via1 on the columns of the track's net); the others (gates, and what does not fit) go
    outside as above. Row.inside lists those nets.
    """
    if kind not in ("n", "p"):
        raise ValueError("kind is 'n' or 'p'")
    w, l = snap(w), snap(l)
    if w < 0.42 - 1e-9 or l < 0.15 - 1e-9:
        raise ValueError(f"{kind}fet finger W={w} L={l} below the minimum 0.42/0.15")
    diff, dc = ("ndiff", "ndc") if kind == "n" else ("pdiff", "pdc")
    p = pitch(l)
    nets_seen: list[str] = []
    gate_nets = {g for isl in islands if not isl.dummy for g in isl.gates}
    for isl in islands:
        for n in isl.cols + isl.gates:
            if n not in nets_seen:
                nets_seen.append(n)
    for n in nets_seen:
        if n not in side:
            raise ValueError(f"row: no side given for net {n}")
    for s in "tb":
        gs = [g for g in gate_nets if side[g] == s]
        if len(gs) > 1:
            raise ValueError(f"row: gate nets {gs} all on side {s}: one gate bar per side")
    top = top or [n for n in nets_seen if side[n] == "t"]
    bottom = bottom or [n for n in nets_seen if side[n] == "b"]
    # track centres
    w = max([w] + [snap(i.w) for i in islands if i.w])
    ty_in = inside_tracks(y0, min(snap(i.w) if i.w else w for i in islands), grid,
                          [n for n in top + bottom if n not in gate_nets]) if (grid and inside) else {}
    top = [n for n in top if n not in ty_in]
    bottom = [n for n in bottom if n not in ty_in]
    if grid is None:
        ty = {n: y0 + w + R.TRACK_BASE + R.TRACK_W / 2 + k * R.TRACK_PITCH for k, n in enumerate(top)}
        ty.update({n: y0 - R.TRACK_BASE - R.TRACK_W / 2 - k * R.TRACK_PITCH for k, n in enumerate(bottom)})
    else:
        import math
        gy, gp = grid
        jt = math.ceil((y0 + w + R.TRACK_BASE + R.TRACK_W / 2 - gy) / gp - 1e-9)
        jb = math.floor((y0 - R.TRACK_BASE - R.TRACK_W / 2 - gy) / gp + 1e-9)
        ty = {n: gy + (jt + k) * gp for k, n in enumerate(top)}
        ty.update({n: gy + (jb - k) * gp for k, n in enumerate(bottom)})
    ty.update(ty_in)
    ty = {n: snap(v) for n, v in ty.items()}
    wrow = w

    def up(net: str) -> bool:      # the net's stripe leaves the diffusion upwards (its track is above)
        return net not in ty_in and side[net] == "t"

    def down(net: str) -> bool:
        return net not in ty_in and side[net] == "b"

    bar_t = (y0 + w + R.BAR_GAP, y0 + w + R.BAR_GAP + R.BAR_H)       # poly bar y range (top)
    bar_b = (y0 - R.BAR_GAP - R.BAR_H, y0 - R.BAR_GAP)
    pc_t = (bar_t[0] + R.PC_IN, bar_t[0] + R.PC_IN + R.PC_H)
    pc_b = (bar_b[0] + R.PC_IN, bar_b[0] + R.PC_IN + R.PC_H)

    x = x0
    placed: list[tuple[float, float, Island]] = []
    stripes: list[tuple[float, str]] = []       # (column centre, net) for the track vias
    devices: dict[str, int] = {}
    for isl in islands:
        n = len(isl.gates)
        if len(isl.cols) != n + 1:
            raise ValueError("island: need len(cols) == len(gates) + 1")
        iw = island_width(n, l)
        w = snap(isl.w) if isl.w else wrow
        bar_t = (y0 + w + R.BAR_GAP, y0 + w + R.BAR_GAP + R.BAR_H)
        pc_t = (bar_t[0] + R.PC_IN, bar_t[0] + R.PC_IN + R.PC_H)
        cell.add(diff, x, y0, x + iw, y0 + w, isl.cols[0] if n == 0 else None)
        colx = [snap(x + R.DIFF_END + i * p) for i in range(n + 1)]
        gx = [snap(c + R.CT + R.CT_GATE) for c in colx[:-1]]
        # contact columns: diffusion contact, li, mcon, m1 stripe to the track
        for cx, net in zip(colx, isl.cols):
            cell.add(dc, cx, y0 + R.CT_INSET, cx + R.CT, y0 + w - R.CT_INSET, net)
            cell.add("mcon", cx, y0 + R.CT_INSET, cx + R.CT, y0 + w - R.CT_INSET, net)
            li_top = y0 + w - R.CT_INSET + R.LI_END
            if isl.dummy:
                li_top = pc_t[1]
            cell.add("li", cx, y0 + R.CT_INSET - R.LI_END, cx + R.CT, li_top, net)
            c = cx + R.CT / 2
            hs = R.M1_STRIPE / 2
            if up(net):
                cell.add("m1", c - hs, y0, c + hs, ty[net], net)
            elif down(net):
                cell.add("m1", c - hs, ty[net], c + hs, y0 + w, net)
            else:
                cell.add("m1", c - hs, y0, c + hs, y0 + w, net)
            stripes.append((c, net))
        # gates
        for g, gxi in zip(isl.gates, gx):
            if isl.dummy:
                cell.add("poly", gxi, y0 - R.ENDCAP, gxi + l, bar_t[0], g)
                gc = snap(gxi + (q(l) // 2) * 0.005)   # on the 5 nm grid: the pc keeps its 0.17 um
                hw = max(l, R.PC_H + 2 * R.PC_END) / 2
                cell.add("poly", gc - hw, bar_t[0], gc + hw, bar_t[1], g)
                cell.add("pc", gc - R.PC_H / 2, pc_t[0], gc + R.PC_H / 2, pc_t[1], g)
                cell.add("li", colx[0], pc_t[0], colx[-1] + R.CT, pc_t[1], g)
            elif side[g] == "t":
                cell.add("poly", gxi, y0 - R.ENDCAP, gxi + l, bar_t[0], g)
                devices[g] = devices.get(g, 0) + 1
            else:
                cell.add("poly", gxi, bar_b[1], gxi + l, y0 + w + R.ENDCAP, g)
                devices[g] = devices.get(g, 0) + 1
        # gate bars with pickups over the columns that go the other way
        if not isl.dummy:
            for g in dict.fromkeys(isl.gates):
                s = side[g]
                gi = [i for i, gg in enumerate(isl.gates) if gg == g]
                picks = [i for i, net in enumerate(isl.cols) if not (up(net) if s == "t" else down(net))]
                # keep pickups within one column of this net's gates
                picks = [i for i in picks if gi[0] <= i <= gi[-1] + 1]
                if not picks:
                    raise ValueError(f"row: gate {g} has no column going the other way to pick it up")
                bar, pcy = (bar_t, pc_t) if s == "t" else (bar_b, pc_b)
                px0, px1 = colx[picks[0]], colx[picks[-1]] + R.CT
                bx0 = min(gx[gi[0]], px0 - R.PC_END)
                bx1 = max(gx[gi[-1]] + l, px1 + R.PC_END)
                cell.add("poly", bx0, bar[0], bx1, bar[1], g)
                cell.add("pc", px0, pcy[0], px1, pcy[1], g)
                cell.add("li", px0 - R.LI_END, pcy[0], px1 + R.LI_END, pcy[1], g)
                for i in picks:
                    cx = colx[i]
                    cell.add("mcon", cx, pcy[0], cx + R.CT, pcy[1], g)
                    c = cx + R.CT / 2
                    hs = R.M1_STRIPE / 2
                    if s == "t":
                        cell.add("m1", c - hs, pcy[0] - 0.06, c + hs, ty[g], g)
                    else:
                        cell.add("m1", c - hs, ty[g], c + hs, pcy[1] + 0.06, g)
                    stripes.append((c, g))
        placed.append((x, x + iw, isl))
        x = snap(x + iw + gap)
    w = wrow
    x1 = placed[-1][1]
    # tracks over the full row, a via1 where each stripe meets its own track
    tracks: dict[str, Rect] = {}
    for net, yc in ty.items():
        tracks[net] = cell.add("m2", x0, yc - R.TRACK_W / 2, x1, yc + R.TRACK_W / 2, net)
    for c, net in stripes:
        yc = ty[net]
        cell.add("v1", c - 0.13, yc - 0.13, c + 0.13, yc + 0.13, net)
        cell.add("m1", c - 0.13, yc - R.TRACK_W / 2, c + 0.13, yc + R.TRACK_W / 2, net)
    ys = [r.b for r in tracks.values()] + [y0 - R.BAR_GAP - R.BAR_H]
    ye = [r.t for r in tracks.values()] + [y0 + w + R.BAR_GAP + R.BAR_H]
    return Row(kind, w, l, Box(x0, min(ys), x1, max(ye)), Box(x0, y0, x1, y0 + w), tracks, placed, devices,
               sorted(ty_in))


def inside_tracks(y0: float, wmin: float, grid: tuple[float, float], nets: list[str]) -> dict[str, float]:
    """Grid rows over a row's diffusion (y0 .. y0 + wmin) for the nets' tracks (a via1 pad, 0.32 um,
    stays on the diffusion), in order, as many as fit: net -> y."""
    import math
    gy, gp = grid
    h = R.TRACK_W / 2
    j0 = math.ceil((y0 + h - gy) / gp - 1e-9)
    j1 = math.floor((y0 + wmin - h - gy) / gp + 1e-9)
    ys = [snap(gy + j * gp) for j in range(j0, j1 + 1)]
    return dict(zip(nets, ys))


def row_width(islands: list[Island], l: float, gap: float = R.DIFF_SP) -> float:
    return round(sum(island_width(len(i.gates), l) for i in islands) + gap * (len(islands) - 1), 4)


def row_below(w: float, n_bottom: int) -> float:
    """Distance from the diffusion bottom to the bottom of the row's drawing."""
    if n_bottom:
        return round(R.TRACK_BASE + n_bottom * R.TRACK_PITCH - (R.TRACK_PITCH - R.TRACK_W), 4)
    return R.BAR_GAP + R.BAR_H


def row_above(w: float, n_top: int) -> float:
    """Distance from the diffusion bottom to the top of the row's drawing."""
    if n_top:
        return round(w + R.TRACK_BASE + n_top * R.TRACK_PITCH - (R.TRACK_PITCH - R.TRACK_W), 4)
    return round(w + R.BAR_GAP + R.BAR_H, 4)


# ------------------------------------------------------------------ finger sequencing

def sequence(units: list[tuple[str, str, int]], source: str) -> list[Island]:
    """Chain units (gate net, drain net, fingers) sharing the source net into islands.

    Each unit alternates S/D columns; the column between two units must be the source or the next
    unit's own drain, otherwise the diffusion is broken into a new island.
    """
    islands: list[Island] = []
    cols: list[str] = []
    gates: list[str] = []
    for k, (g, d, nf) in enumerate(units):
        if not cols:
            # start so that the unit ends on the source if possible (shares with the next one)
            start = d if nf % 2 == 1 else source
            cols = [start]
        elif cols[-1] not in (source, d):
            islands.append(Island(cols, gates))
            cols, gates = [source if nf % 2 == 0 else d], []
        for _ in range(nf):
            nxt = source if cols[-1] == d else d
            gates.append(g)
            cols.append(nxt)
    islands.append(Island(cols, gates))
    return islands


def dummy(bulk: str) -> Island:
    return Island([bulk, bulk], [bulk], dummy=True)


# ------------------------------------------------------------------ vertical m3 straps

def strap(cell: Cell, x: float, tracks: list[Rect], net: str, extend: tuple[float, float] | None = None,
          w: float = R.M3_W) -> Rect:
    """A vertical m3 wire at x joining m2 tracks of one net (via2 on each); returns the m3 wire."""
    ys = [t.cy for t in tracks]
    lo, hi = min(ys), max(ys)
    if extend:
        lo, hi = min(lo, extend[0]), max(hi, extend[1])
    for t in tracks:
        if not (t.l + 0.2 <= x <= t.r - 0.2):
            raise ValueError(f"strap for {net} at x={x} is off its track {t}")
        via(cell, "v2", x, t.cy, net)
    return cell.add("m3", x - w / 2, lo - 0.245, x + w / 2, hi + 0.245, net)


# ------------------------------------------------------------------ common-centroid quad

@dataclass
class Quad:
    rows: list[Row]
    box: Box
    straps: dict[str, Rect]
    diff: Box


def cc_quad(cell: Cell, kind: str, x0: float, y0: float, a: tuple[str, str, float], b: tuple[str, str, float],
            l: float, source: str, bulk: str, fingers: int = 1, dummies: int = 1,
            gate_sides: tuple[str, str] = ("t", "b"), strap_x: dict[str, float] | None = None) -> Quad:
    """2x2 common-centroid pair: row 1 = A B B A, row 2 = B A A B, dummies at each row end.

    a, b = (gate net, drain net, total W). Each device is four units of `fingers` fingers, so the finger
    width is W / (4 * fingers). Drains go up, the source and the bulk down; gate A's bar is on
    gate_sides[0], B's on gate_sides[1] (same gate net: one bar). The nets of both rows are joined by
    vertical m3 straps (x positions: strap_x, else spread over the row); they are the terminals.
    """
    (ga, da, wa), (gb, db, wb) = a, b
    if abs(wa - wb) > 1e-9:
        raise ValueError("cc_quad: both devices must have the same W")
    wf = wa / (4 * fingers)
    from .geom import snap_down
    wf = snap_down(wf)
    ua, ub = (ga, da, fingers), (gb, db, fingers)
    rows_units = [[ua, ub, ub, ua], [ub, ua, ua, ub]]
    side = {da: "t", db: "t", source: "b", bulk: "b"}
    if ga == gb:
        side[ga] = gate_sides[0]
    else:
        side[ga], side[gb] = gate_sides
    rows: list[Row] = []
    y = y0
    top = [n for n in (da, db) if n] + [g for g in dict.fromkeys((ga, gb)) if side[g] == "t"]
    bottom = [source] + ([bulk] if bulk != source else []) + [g for g in dict.fromkeys((ga, gb)) if side[g] == "b"]
    top, bottom = list(dict.fromkeys(top)), list(dict.fromkeys(bottom))
    for k, units in enumerate(rows_units):
        isl = [dummy(bulk) for _ in range(dummies)] + sequence(units, source) + [dummy(bulk) for _ in range(dummies)]
        yb = y + row_below(wf, len(bottom))
        r = mos_row(cell, kind, x0, yb, wf, l, isl, side, bulk, top=top, bottom=bottom)
        rows.append(r)
        y = snap(r.box.y1 + 0.18)
    box = Box(x0, rows[0].box.y0, max(r.box.x1 for r in rows), rows[-1].box.y1)
    nets = list(dict.fromkeys(top + bottom))
    if strap_x is None:
        span = box.x1 - box.x0
        step = span / (len(nets) + 1)
        strap_x = {n: snap(box.x0 + step * (i + 1)) for i, n in enumerate(nets)}
    straps = {n: strap(cell, strap_x[n], [r.tracks[n] for r in rows], n) for n in nets}
    diff = Box(x0, rows[0].diff.y0, box.x1, rows[-1].diff.y1)
    return Quad(rows, box, straps, diff)


# ------------------------------------------------------------------ tap rings and wells

@dataclass
class Ring:
    box: Box        # outer edge of the tap
    inner: Box      # inner edge of the tap
    m1: list[Rect]  # the four m1 sides (bottom, top, left, right)
    net: str
    kind: str


def ring(cell: Cell, inner: Box, kind: str, net: str, corner: float = 0.40) -> Ring:
    """Tap ring just outside `inner`: p+ tap ('p', in psub) or n+ tap ('n', in an n-well drawn to
    enclose the ring by 0.18 um). Tap contacts, li and m1 all the way round."""
    tap, ct = ("ptap", "psc") if kind == "p" else ("ntap", "nsc")
    t = R.RING_W
    x0, y0, x1, y1 = inner.x0, inner.y0, inner.x1, inner.y1
    X0, Y0, X1, Y1 = snap(x0 - t), snap(y0 - t), snap(x1 + t), snap(y1 + t)
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for s in sides:
        cell.add(tap, *s, net)
        cell.add("li", *s, net)
    # contact strips stop short of the corners (as the kit rings do)
    c = corner
    strips = [(X0 + c, Y0, X1 - c, y0), (X0 + c, y1, X1 - c, Y1),
              (X0, Y0 + c, x0, Y1 - c), (x1, Y0 + c, X1, Y1 - c)]
    for s in strips:
        cell.add(ct, *s, net)
        cell.add("mcon", *s, net)
    e = (R.M1_STRIPE - t) / 2
    m1 = [cell.add("m1", X0 - e, Y0 - e, X1 + e, y0 + e, net), cell.add("m1", X0 - e, y1 - e, X1 + e, Y1 + e, net),
          cell.add("m1", X0 - e, y0 - e, x0 + e, y1 + e, net), cell.add("m1", x1 - e, y0 - e, X1 + e, y1 + e, net)]
    if kind == "n":
        n = R.NWELL_ENC
        cell.add("nwell", X0 - n, Y0 - n, X1 + n, Y1 + n, net)
    outer = Box(X0, Y0, X1, Y1)
    cell.notes.setdefault("rings", []).append({"kind": kind, "net": net, "outer": [X0, Y0, X1, Y1],
                                               "inner": [x0, y0, x1, y1]})
    return Ring(outer, Box(x0, y0, x1, y1), m1, net, kind)


def ring_around(cell: Cell, content: Box, kind: str, net: str, clear: float = R.RING_CLEAR) -> Ring:
    return ring(cell, Box(snap(content.x0 - clear), snap(content.y0 - clear),
                          snap(content.x1 + clear), snap(content.y1 + clear)), kind, net)


def track_to_ring(cell: Cell, track: Rect, rg: Ring, where: str = "left") -> None:
    """Extend an m2 track sideways onto the ring's m1 and drop a via1 there."""
    side = rg.m1[2] if where == "left" else rg.m1[3]
    xc = side.cx
    if where == "left":
        cell.add("m2", xc - 0.16, track.b, track.l, track.t, track.net)
    else:
        cell.add("m2", track.r, track.b, xc + 0.16, track.t, track.net)
    via(cell, "v1", xc, track.cy, track.net)


# ------------------------------------------------------------------ res_high_po

@dataclass
class ResSeg:
    x0: float
    bot: Rect   # m1 head at the bottom
    top: Rect   # m1 head at the top
    length: float
    dummy: bool


def res_strips(cell: Cell, x0: float, y0: float, width_key: str, lengths: list[float],
               nets: list[tuple[str | None, str | None]] | None = None, dummies: int = 1,
               dummy_len: float | None = None, bulk: str | None = None, step: float | None = None) -> list[ResSeg]:
    """Side-by-side vertical res_high_po segments (each L as the model counts it) with `dummies`
    dummy segments at each end; returns the segments left to right (dummies flagged)."""
    w = R.RES_WIDTHS[width_key]
    p = snap(step) if step else snap(w + R.RES_SP)
    dl = dummy_len if dummy_len is not None else min(lengths)
    segs_l = [(dl, True)] * dummies + [(L, False) for L in lengths] + [(dl, True)] * dummies
    nets = nets or [(None, None)] * len(lengths)
    out: list[ResSeg] = []
    k = 0
    for i, (L, dm) in enumerate(segs_l):
        body = snap(L - R.RES_BODY_ADJ)
        if body < 0.35:
            raise ValueError(f"res_high_po_{width_key}: L={L} um is shorter than buildable (body {body} um)")
        x = snap(x0 + i * p)
        nb, nt = (bulk, bulk) if dm else nets[k]
        if not dm:
            k += 1
        h = R.RES_HEAD
        ya, yb, yc = y0 + h, y0 + h + body, y0 + 2 * h + body
        cell.add("xpc", x, y0, x + w, ya, nb)
        cell.add("rpoly", x, ya, x + w, yb, None)
        cell.add("xpc", x, yb, x + w, yc, nt)
        heads = []
        for (h0, h1), n in (((y0, ya), nb), ((yb, yc), nt)):
            cell.add("mcon", x + 0.08, h0 + 0.085, x + w - 0.08, h1 - 0.085, n)
            heads.append(cell.add("m1", x + 0.05, h0 + 0.025, x + w - 0.05, h1 - 0.025, n))
        out.append(ResSeg(x, heads[0], heads[1], L, dm))
    return out


def res_series_lengths(total: float, max_seg: float) -> list[float]:
    """Split a resistor length into equal segments of at most max_seg (each >= 0.5 um)."""
    import math
    n = max(1, math.ceil(total / max_seg - 1e-9))
    seg = snap(total / n)
    return [seg] * (n - 1) + [snap(total - seg * (n - 1))]


# ------------------------------------------------------------------ MIM

@dataclass
class Mim:
    top: Rect      # m4 top plate (over the contact)
    bot: Rect      # m3 bottom plate
    cap: Rect      # capm
    box: Box


def mim(cell: Cell, x0: float, y0: float, w: float, l: float, top: str | None = None,
        bot: str | None = None) -> Mim:
    """cap_mim_m3_1 of W x L (um) with its bottom plate lower-left at (x0, y0)."""
    w, l = snap(w), snap(l)
    # the kit's device generator offers 2..30 um; the DRC deck has no upper limit (capm.1 is a minimum),
    # so a larger plate the schematic asks for is drawn as one device
    if w < 2.0 - 1e-9 or l < 2.0 - 1e-9:
        raise ValueError(f"cap_mim_m3_1 {w} x {l} um below the kit's 2 um minimum")
    e = R.MIM_M3_ENC
    b = cell.add("m3", x0, y0, x0 + w + 2 * e, y0 + l + 2 * e, bot)
    c = cell.add("mim", x0 + e, y0 + e, x0 + e + w, y0 + e + l, top)
    i = R.MIM_CC_IN
    cell.add("mimcc", c.l + i, c.b + i, c.r - i, c.t - i, top)
    t = cell.add("m4", c.l + i - 0.005, c.b + i - 0.005, c.r - i + 0.005, c.t - i + 0.005, top)
    cell.notes.setdefault("mims", []).append([c.l, c.b, c.r, c.t])
    return Mim(t, b, c, Box(b.l, b.b, b.r, b.t))


# ------------------------------------------------------------------ pnp (kit fixed layout)

# terminal spots inside the kit cells (um from the cell's lower-left), from their .mag labels and li
PNP = {
    "W0p68L0p68": {"size": 3.98, "emitter": (1.99, 1.99), "base": (2.85, 1.985), "collector": (3.613, 1.99)},
    "W3p40L3p40": {"size": 6.70, "emitter": (3.35, 3.35), "base": (5.575, 3.35), "collector": (6.35, 3.35)},
}


@dataclass
class Pnp:
    box: Box
    emitter: Rect   # m1
    base: Rect      # m1 pad (mcon on the base ring li)
    collector: Rect  # m1 pad on the collector (substrate) ring li


def pnp(cell: Cell, x0: float, y0: float, size: str, inst: str, e: str, b: str, c: str) -> Pnp:
    info = PNP[size]
    name = f"sky130_fd_pr__pnp_05v5_{size}"
    cell.uses.append(Use(f"sky130_fd_pr__rf_pnp_05v5_{size}", name, inst, x0, y0))
    s = info["size"]
    cell.use_boxes.append(Box(x0, y0, x0 + s, y0 + s))
    ex, ey = info["emitter"]
    em = cell.add("m1", x0 + ex - 0.2, y0 + ey - 0.2, x0 + ex + 0.2, y0 + ey + 0.2, e)
    pads = {}
    for key, net in (("base", b), ("collector", c)):
        px, py = info[key]
        cx, cy = x0 + px, y0 + py
        cell.add("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085, net)
        pads[key] = cell.add("m1", cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145, net)
    return Pnp(Box(x0, y0, x0 + s, y0 + s), em, pads["base"], pads["collector"])


# ------------------------------------------------------------------ shield

def shielded_wire(cell: Cell, layer: str, x0: float, y: float, x1: float, net: str, gnd: str,
                  w: float | None = None, gap: float | None = None, above: str | None = None) -> dict:
    """A horizontal signal wire with grounded lines on both sides (same layer) and, if `above` is
    given, a grounded plate on that layer covering all three. Returns the rects by role."""
    w = w or R.WIDTH[layer]
    gap = gap or R.SPACE[layer]
    gw = R.WIDTH[layer]
    sig = wire(cell, layer, x0, y, x1, y, w=w, net=net)
    off = w / 2 + gap + gw / 2
    lo = wire(cell, layer, x0, y - off, x1, y - off, w=gw, net=gnd)
    hi = wire(cell, layer, x0, y + off, x1, y + off, w=gw, net=gnd)
    out = {"signal": sig, "lower": lo, "upper": hi}
    if above:
        out["above"] = cell.add(above, lo.l, lo.b, hi.r, hi.t, gnd)
    cell.notes.setdefault("shields", []).append({"net": net, "gnd": gnd, "layer": layer,
                                                 "signal": [sig.l, sig.b, sig.r, sig.t],
                                                 "above": above})
    return out


def res_chain(cell: Cell, segs: list[ResSeg], net_a: str, net_b: str, inner: str = "") -> tuple[Rect, Rect]:
    """Join adjacent segments in series with m1 jumpers (top-top, bottom-bottom alternately), from the
    bottom head of the first (net_a) to the free head of the last (net_b). Returns (end a, end b)."""
    if any(s.dummy for s in segs):
        raise ValueError("res_chain: dummies are not part of a chain")
    for i, (s, t) in enumerate(zip(segs, segs[1:])):
        hs, ht = (s.top, t.top) if i % 2 == 0 else (s.bot, t.bot)
        if hs.b != ht.b or hs.t != ht.t:
            raise ValueError("res_chain: segments of one chain must have the same length")
        cell.add("m1", hs.l, hs.b, ht.r, hs.t, f"{inner}{i}" if inner else None)
    end_b = segs[-1].bot if len(segs) % 2 == 0 else segs[-1].top
    return segs[0].bot, end_b


def tie_dummies(cell: Cell, segs: list[ResSeg], rg: "Ring") -> None:
    """Connect both heads of every dummy segment to the ring's nearer vertical side with m1."""
    for s in segs:
        if not s.dummy:
            continue
        left = abs(s.bot.cx - rg.m1[2].cx) < abs(s.bot.cx - rg.m1[3].cx)
        side = rg.m1[2] if left else rg.m1[3]
        for h in (s.bot, s.top):
            y0, y1 = h.cy - 0.15, h.cy + 0.15
            if left:
                cell.add("m1", side.l, y0, h.r, y1, rg.net)
            else:
                cell.add("m1", h.l, y0, side.r, y1, rg.net)
