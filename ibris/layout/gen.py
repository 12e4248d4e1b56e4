"""What every cell generator shares: the schematic's devices with sizes resolved, unit splitting,
resistor chains, block packing, MIMs over blocks, pins on the boundary, shielded output runs, routing.

A generator (layout/<cell>.py) only says which devices go into which block in which order, then
calls `assemble()`; every net and size comes from the schematic (build/netlist/lvs/<cell>.spice) with
design/params.spice resolved, so a re-sizing moves the layout with it.
"""
from __future__ import annotations

import math
import os
import random
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import IbrisError
from . import blocks as B
from . import prims as P
from . import resolve
from . import route as RT
from .geom import Box, Cell, snap

G = RT.PITCH
RES_MIN_L = 0.51         # res_high_po: drawn body >= 0.35 um (Magic extracts L = body + 0.16)
SUPPLY_USE = {"vdd": "power", "vss": "ground"}


# ------------------------------------------------------------------ the schematic's devices

class Netlist:
    """Devices of `cell` in `schematic` with every {expr} evaluated from `params`."""

    def __init__(self, schematic: Path, cell: str, params: dict):
        self.cell = cell
        self.schematic = Path(schematic)
        with tempfile.TemporaryDirectory() as td:
            out = resolve.resolve(self.schematic, cell, params, Path(td) / "x.spice", children=False)
            self.dev = resolve.devices(out, cell)
        self.ports = resolve.ports(self.schematic, cell)
        self.used: set[str] = set()

    def mos(self, name: str) -> tuple[str, str, str, str, float, float]:
        nodes, model, p = self._get(name)
        d, g, s, b = nodes
        return d, g, s, b, float(p["w"]), float(p["l"])

    def res(self, name: str) -> tuple[str, str, str, float]:
        nodes, model, p = self._get(name)
        return nodes[0], nodes[1], model.rsplit("_", 1)[-1], float(p["l"])

    def cap(self, name: str) -> tuple[str, str, float, float]:
        nodes, model, p = self._get(name)
        return nodes[0], nodes[1], float(p["w"]), float(p["l"])

    def pnp(self, name: str) -> tuple[str, str, str, str]:
        nodes, model, p = self._get(name)
        c, b, e = nodes
        return c, b, e, model.rsplit("_", 1)[-1]

    def _get(self, name: str):
        if name not in self.dev:
            raise IbrisError(f"{self.cell}: the schematic has no device {name} (the generator's grouping "
                             f"is out of date with {self.schematic.name})")
        self.used.add(name)
        return self.dev[name]

    def of_model(self, key: str) -> list[str]:
        return [n for n, (_, m, _) in self.dev.items() if key in m]

    def check_buildable(self) -> None:
        bad = []
        for name, (nodes, model, p) in self.dev.items():
            if "res_high_po" in model and float(p.get("l", 0)) < RES_MIN_L:
                bad.append(f"{name} ({model.split('__')[-1]} L={p.get('l')} um)")
            if "cap_mim" in model and min(float(p["w"]), float(p["l"])) < 2.0:
                bad.append(f"{name} (cap_mim W={p['w']} L={p['l']} um)")
        if bad and not os.environ.get("IBRIS_LAYOUT_PREVIEW"):
            raise IbrisError(f"{self.cell}: not buildable: {', '.join(bad)} -- below the kit's minimum; "
                             "re-size (or set IBRIS_LAYOUT_PREVIEW=1 to draw the minimum and see LVS flag it)")

    def missing(self) -> None:
        left = sorted(set(self.dev) - self.used)
        if left:
            raise IbrisError(f"{self.cell}: devices not placed by the generator: {left}")


def unit(nl: Netlist, name: str, wf_max: float = 6.0, units: int = 1, min_nf: int = 1) -> list[B.Unit]:
    d, g, s, b, w, l = nl.mos(name)
    return B.split(name, g, d, s, w, wf_max, min_nf=min_nf, units=units)


def chain(nl: Netlist, name: str, target: float, even: bool = True) -> B.Chain:
    """A resistor as a chain of equal segments of about `target` um (an even count when possible, so
    both ends are at the bottom heads and a MIM may sit over the bodies)."""
    a, b, wk, Lr = nl.res(name)
    if even:
        n = max(2, 2 * round(Lr / target / 2))
    else:
        n = max(1, round(Lr / target))
    while n > 1 and Lr / n < RES_MIN_L:
        n -= 1
    if Lr / n < RES_MIN_L:
        Lr = RES_MIN_L * n          # preview only (check_buildable refused it otherwise)
    return B.Chain(name, a, b, Lr, n)


# ------------------------------------------------------------------ packing

def bbox(blks) -> Box:
    return Box(min(b.box.x0 for b in blks), min(b.box.y0 for b in blks),
               max(b.box.x1 for b in blks), max(b.box.y1 for b in blks))


def as_list(r) -> list:
    return r if isinstance(r, list) else [r]


def pack(cell: Cell, makers: list, gap: float, aspect: float = 2.0, tries: int = 150,
         width: float | None = None, top: list | None = None, first: list | None = None) -> list:
    """Skyline packing of the blocks (bottom-left) over a range of widths; keeps the smallest bounding
    box with an aspect ratio up to `aspect` (or the given strip width). Blocks sit on grid origins.
    Each maker(cell, x, y) draws a block (or a list of blocks) with its origin at (x, y). The makers in
    `top` go last, at the right end on top of the others (e.g. a cluster that must be near the top)."""
    shapes = []
    for fn in makers:
        bb = bbox(as_list(fn(Cell("scratch"), 0.0, 0.0)))
        shapes.append((fn, bb))
    tops = [(fn, bbox(as_list(fn(Cell("scratch"), 0.0, 0.0)))) for fn in (top or [])]
    firsts = [(fn, bbox(as_list(fn(Cell("scratch"), 0.0, 0.0)))) for fn in (first or [])]
    total = sum(bb.w * bb.h for _, bb in shapes)
    widest = max(bb.w for _, bb in shapes + [(f, bbox(as_list(f(Cell("scratch"), 0.0, 0.0)))) for f in (first or [])])
    best = None
    rnd = random.Random(7)                      # fixed seed: the same floorplan every run
    orders = [sorted(shapes, key=k) for k in (lambda s: -s[1].h, lambda s: -s[1].w * s[1].h, lambda s: -s[1].w)]
    for _ in range(tries):
        o = list(shapes)
        rnd.shuffle(o)
        orders.append(o)
    for ordered in orders:
        widths = [width] if width else []
        if not widths:
            tw = widest
            while tw < 2.2 * math.sqrt(total) + widest:
                widths.append(tw)
                tw += 1.4
        for tw in widths:
            res = _skyline(firsts + ordered, max(tw, widest), gap, tops)
            if res:
                W, H, pos = res
                if (width or max(W, H) / min(W, H) <= aspect) and (best is None or W * H < best[0]):
                    best = (W * H, pos)
    if best is None:
        raise IbrisError(f"{cell.name}: no floorplan found")
    out = []
    for fn, ox, oy in best[1]:
        out += as_list(fn(cell, ox, oy))
    cell.notes["block_area_um2"] = round(cell.notes.get("block_area_um2", 0) + total
                                         + sum(bb.w * bb.h for _, bb in tops + firsts), 1)
    return out


def _skyline(shapes, tw: float, gap: float, tops=()):
    sky = [(0.0, tw, 0.0)]          # segments (x0, x1, height)
    pos = []
    W = H = 0.0
    for fn, bb in shapes:
        w = bb.w + gap
        cand = None
        for (x0, _, _) in sky:
            if x0 + w > tw + 1e-9 and x0 > 0:
                continue
            y = max(seg[2] for seg in sky if seg[0] < x0 + w - 1e-9 and seg[1] > x0 + 1e-9)
            if cand is None or (y, x0) < (cand[0], cand[1]):
                cand = (y, x0)
        if cand is None:
            return None
        y, x0 = cand
        ox, oy = B.gup(x0 - bb.x0), B.gup(y - bb.y0)
        pos.append((fn, ox, oy))
        x1, ytop = ox + bb.x1 + gap, oy + bb.y1 + gap
        W, H = max(W, ox + bb.x1), max(H, oy + bb.y1)
        new = []
        for (a, b, hh) in sky:
            if b <= x0 + 1e-9 or a >= x1 - 1e-9:
                new.append((a, b, hh))
                continue
            if a < x0:
                new.append((a, x0, hh))
            if b > x1:
                new.append((x1, b, hh))
        new.append((x0, x1, ytop))
        sky = sorted(new)
    for fn, bb in tops:
        x0 = max(0.0, W - bb.w)
        y = max(seg[2] for seg in sky if seg[0] < x0 + bb.w + gap - 1e-9 and seg[1] > x0 + 1e-9)
        ox, oy = B.gup(x0 - bb.x0), B.gup(y - bb.y0)
        pos.append((fn, ox, oy))
        W, H = max(W, ox + bb.x1), max(H, oy + bb.y1)
        sky = [s_ for s_ in sky if s_[1] <= x0 or s_[0] >= ox + bb.x1 + gap] + [(x0, ox + bb.x1 + gap, oy + bb.y1 + gap)]
        sky.sort()
    return W, H, pos


def row(makers: list, gap: float = 1.4):
    """A maker that places other makers side by side (bottoms aligned)."""
    def mk(c: Cell, x: float, y: float):
        out = []
        xx = x
        for fn in makers:
            bb = bbox(as_list(fn(Cell("scratch"), 0.0, 0.0)))
            ox, oy = B.gup(xx - bb.x0), B.gup(y - bb.y0)
            blks = as_list(fn(c, ox, oy))
            out += blks
            xx = ox + bb.x1 + gap
        return out
    return mk


# ------------------------------------------------------------------ MIMs over blocks

def pack_with_caps(cell: Cell, nl: Netlist, makers: list, gap: float = 1.4, names: list[str] | None = None,
                   **kw) -> list:
    """Pack the blocks, then put the MIMs over them (a block's own room first, else a roof over several
    transistor blocks, see `roof`); the MIMs that find no place are packed as blocks of their own (a
    new packing with them, repeated until every MIM has a place)."""
    names = list(names if names is not None else nl.of_model("cap_mim"))

    def with_left(left):
        mk_all = list(makers)
        if left:
            def mk(c, x, y, left=tuple(left)):
                caps = []
                for n in left:
                    top, bot, w, l = nl.cap(n)
                    caps.append((n, top, bot, w, l))
                return B.mim_block(c, "mims", x, y, caps, tab="b")
            mk_all.append(mk)
        return mk_all

    best = None
    for rf in (False, True):         # each block's room first / the largest MIMs on roofs first
        left: list[str] = []
        for _ in range(4):
            scratch = Cell("scratch")
            blks = pack(scratch, with_left(left), gap, **kw)
            more = place_caps(Cell("s"), nl, blks, [n for n in names if n not in left], leftover=True,
                              roof_first=rf)
            if not more:
                area = bbox(blks).w * bbox(blks).h
                if best is None or area < best[0] - 1e-6:
                    best = (area, rf, list(left))
                break
            left += more
    if best is None:
        raise IbrisError(f"{cell.name}: no place for the MIMs")
    _, strategy, left = best
    placed = pack(cell, with_left(left), gap, **kw)
    placed += place_caps(cell, nl, placed, [n for n in names if n not in left], roof_first=strategy)
    cell.notes["mims_standalone"] = left
    return placed


def place_caps(cell: Cell, nl: Netlist, blocks: list, names: list[str] | None = None,
               leftover: bool = False, roof_first: bool = False):
    """Put every MIM over a block with room for it (m3/m4 are free there): shelves inside each room,
    best fit; returns the MIM blocks. Caps in one shelf are 1.2 um apart (plates), shelves 5.6 um
    (the upper cap's tab and both m3 clearances fit between)."""
    caps = []
    for name in (names if names is not None else nl.of_model("cap_mim")):
        top, bot, w, l = nl.cap(name)
        caps.append((name, top, bot, w, l))
    caps.sort(key=lambda c: -c[3] * c[4])
    rooms = [[*h, h[0], h[1], 0.0] for b in blocks for h in b.hosts]
    out = []
    pending = []
    roofed: list[Box] = []
    if roof_first:      # the caps no single room can take go on roofs first, the others avoid them
        fits = lambda w, l: any(r[2] - r[0] >= w + 0.4 and r[3] - r[1] >= l + 0.4 for r in rooms)  # noqa: E731
        for c in [c for c in caps if not fits(c[3], c[4])]:
            spot = roof(blocks + out, c[3], c[4])
            if spot is not None:
                out.append(B.mim_block(cell, "mim_" + c[0], spot[0], snap(spot[1] - 2.8), [c], tab="b"))
                roofed.append(out[-1].box)
                caps = [x for x in caps if x is not c]
    for name, top, bot, w, l in caps:          # first: each block's own room
        pw, ph = snap(w) + 0.4, snap(l) + 0.4
        best = None
        for r in rooms:
            x0, y0, x1, y1, tab, cx, cy, sh = r
            for px, py in ((cx, cy), (x0, cy + sh + 5.6 if sh else cy)):
                if any(px - MIM_KEEP < h.x1 and h.x0 < px + pw + MIM_KEEP and py - 2.8 - MIM_KEEP < h.y1
                       and h.y0 < py + ph + MIM_KEEP for h in roofed):
                    continue
                if px + pw <= x1 + 1e-9 and py + ph <= y1 + 1e-9:
                    waste = (x1 - px - pw) + (0 if py == cy else 100)
                    if best is None or waste < best[0]:
                        best = (waste, r, px, py)
                    break
        if best is None:
            pending.append((name, top, bot, w, l))
            continue
        _, r, px, py = best
        if py != r[6]:
            r[6], r[7] = py, 0.0
        px, py = snap(px), snap(py)
        y = snap(py - 2.8) if r[4] == "b" else py
        out.append(B.mim_block(cell, "mim_" + name, px, y, [(name, top, bot, w, l)], tab=r[4]))
        r[5] = snap(px + pw + 1.2)
        r[7] = max(r[7], ph)
    missing: list[str] = []
    for name, top, bot, w, l in pending:       # then: a roof over several transistor blocks
        spot = roof(blocks + out, w, l)
        if spot is not None:
            px, py = spot
            out.append(B.mim_block(cell, "mim_" + name, px, snap(py - 2.8), [(name, top, bot, w, l)], tab="b"))
        elif leftover:
            missing.append(name)
        else:
            raise IbrisError(f"{cell.name}: no room for {name} ({w:.2f} x {l:.2f} um) over the blocks; rooms: "
                             + ", ".join(f"{r[2] - r[0]:.1f}x{r[3] - r[1]:.1f}" for r in rooms))
    return missing if leftover else out


ROOF_STEP = 1.4
ROOF_CORRIDOR = 0.35      # a free corridor of this fraction of the width beside the MIMs at every height
MIM_KEEP = 1.34 + 0.35      # capm clearance for other m3, plus a little


def roof(blocks: list, w: float, l: float) -> tuple[float, float] | None:
    """A place for a w x l MIM over the transistor blocks (its plates on m3/m4 over their rows), inside
    the blocks' bounding box, clear of resistor, pnp and MIM blocks, where every row under it keeps one
    end free with an escape column per net of its block on that side. Returns the plate's lower-left
    (the tabs go down 2.8 um from there) or None."""
    if not blocks:
        return None
    bb = bbox(blocks)
    pw, ph = snap(w) + 0.4, snap(l) + 0.4
    keep = MIM_KEEP
    hard = []
    hard_mims = []
    mos = []
    for b in blocks:
        if getattr(b, "rows", None):
            mos.append(b)
        else:
            hard.append(b.box)
            if b.name.startswith("mim"):
                hard_mims.append(b.box)
    best = None
    ys = [snap(bb.y0 + 2.8 + k * ROOF_STEP) for k in range(int((bb.h - ph - 2.8) / ROOF_STEP) + 1)]
    xs = [snap(bb.x0 + k * ROOF_STEP) for k in range(int((bb.w - pw) / ROOF_STEP) + 1)]
    for py in ys:
        for px in xs:
            fx0, fy0, fx1, fy1 = px - keep, py - 2.8 - keep, px + pw + keep, py + ph + keep
            if any(fx0 < h.x1 and h.x0 < fx1 and fy0 < h.y1 and h.y0 < fy1 for h in hard):
                continue
            # keep a free corridor beside the MIMs at these heights (vertical routing across the cell)
            spans = sorted([(fx0, fx1)] + [(h.x0 - keep, h.x1 + keep) for h in hard_mims
                                            if fy0 < h.y1 and h.y0 < fy1])
            gaps_, cur = [], bb.x0
            for a, c in spans:
                if a > cur:
                    gaps_.append(a - cur)
                cur = max(cur, c)
            gaps_.append(bb.x1 - cur)
            if max(gaps_) < max(6.0, ROOF_CORRIDOR * bb.w):
                continue
            ok, covered = True, False
            for b in mos:
                if not (fx0 < b.box.x1 and b.box.x0 < fx1 and fy0 < b.box.y1 and b.box.y0 < fy1):
                    continue
                sides: dict[str, set] = {"l": set(), "r": set()}
                room = {"l": 1e9, "r": 1e9}
                for r in b.rows:
                    if not (fy0 < r.box.y1 and r.box.y0 < fy1) or fx1 <= r.box.x0 or fx0 >= r.box.x1:
                        continue
                    covered = True
                    fl, fr = fx0 - r.box.x0, r.box.x1 - fx1
                    s_ = "l" if fl >= fr else "r"
                    sides[s_] |= {n for n in r.tracks if n != b.ring.net}
                    room[s_] = min(room[s_], max(fl, fr))
                for s_ in "lr":
                    if sides[s_] and room[s_] < G * len(sides[s_]) + 0.7:
                        ok = False
                if not ok:
                    break
            if ok and covered:
                return px, py
    return best


def room_area(blocks: list) -> float:
    return sum((h[2] - h[0]) * (h[3] - h[1]) for b in blocks for h in b.hosts)


# ------------------------------------------------------------------ routing, pins, shields

class _NoRoom(Exception):
    pass


class RouteFailed(IbrisError):
    """The router found no way for a net: the generator may try again with more room between blocks."""


GAPS = (1.4, 2.1, 2.8, 3.5)      # block spacings tried in turn (routing channels widen)


def open_cell(name: str, params: dict):
    """A generator's start: the cell's LVS netlist with its sizes (checked buildable), an empty cell, and
    L(device), the device's channel length."""
    from .. import netlist as NL
    nl = Netlist(NL.ensure(name, "lvs"), name, params)
    nl.check_buildable()
    return nl, Cell(name), (lambda n: nl.mos(n)[5])


def with_retries(name: str, make, tries=GAPS):
    """make(t) -> Cell for each t of `tries` in turn (a block gap, or whatever the generator varies: wider
    channels, another floorplan shape) until one routes. One line if none does."""
    last = None
    for t in tries:
        try:
            cell = make(t)
            cell.notes["attempt"] = t
            return cell
        except RouteFailed as e:
            last = e
    raise IbrisError(f"{name}: not routable in {len(tries)} floorplans {list(tries)}: {last}")


@dataclass
class Shield:
    """Signals leaving the cell on m3 rows at one edge ('l' or 'r'), each between grounded m3 rows,
    under a grounded m4 plate: rows gnd, sig0, gnd, sig1, ..., gnd (bottom to top)."""
    edge: str
    nets: list[str]
    length: float = 20.0
    gnd: str = "vss"
    row: int | None = None        # bottom row index wanted (None: the highest free one)
    label: bool = True            # pins at the run's end
    y: float | None = None        # wanted height of the run's middle (um; None: the highest free rows)
    reach: float | None = None    # the run's inner end (um), instead of `length` from the edge


@dataclass
class Routed:
    grid: dict
    shields: list[dict] = field(default_factory=list)
    pins: dict = field(default_factory=dict)


def assemble(cell: Cell, nl: Netlist, placed: list, pins: dict | None = None,
             shields: list[Shield] | None = None, margin: int | tuple = 1,
             extra_terms: dict | None = None, extra_obstacles: list | None = None,
             min_size: tuple[float, float] | None = None, grow: int = 0,
             skip_ports: tuple = ()) -> Routed:
    """Route the nets between the placed blocks on m3/m4, put the ports on the boundary.

    pins: port -> list of (edge, fraction along it) ('l','r' on m4, 't','b' on m3); ports not listed:
    signals spread along the top edge, supplies on the left edge at 1/3 and 2/3.
    """
    ml, mb, mr, mt = margin if isinstance(margin, tuple) else (margin,) * 4
    xmax = max(b.box.x1 for b in placed) + mr * G
    ymax = max(b.box.y1 for b in placed) + mt * G + grow * G
    xmin = min(b.box.x0 for b in placed) - ml * G
    ymin = min(b.box.y0 for b in placed) - mb * G
    if min_size:
        xmax = max(xmax, xmin + min_size[0])
        ymax = max(ymax, ymin + min_size[1])
    gx0, gy0 = B.gdown(xmin), B.gdown(ymin)
    nx = int(round((B.gup(xmax) - gx0) / G)) + 1
    ny = int(round((B.gup(ymax) - gy0) / G)) + 1
    obst = list(extra_obstacles or [])

    def make_grid() -> RT.Grid:
        g = RT.Grid(gx0, gy0, nx, ny)
        for layer, (l, bo, r, t), net in obst:
            g.obstacle(layer, l, bo, r, t, net)
        for b in placed:
            for layer, (l, bo, r, t), net in b.obstacles:
                g.obstacle(layer, l, bo, r, t, net)
            for (l, bo, r, t) in b.novia:
                g.no_via(l, bo, r, t)
        for b in placed:
            for L, x, y, net, di, dj in b.opens:
                i, j = g.i_of(x), g.j_of(y)
                if not (0 <= i < g.nx and 0 <= j < g.ny):
                    continue
                g.node[L, i, j] = g.net_id(net)
                g.novia[i, j] = True
                a, c = i + di, j + dj
                if 0 <= a < g.nx and 0 <= c < g.ny:
                    if di:
                        g.hedge[L, min(i, a), j] = RT.FREE
                    else:
                        g.vedge[L, i, min(j, c)] = RT.FREE
        return g

    g0 = make_grid()
    nets: dict[str, list[RT.Terminal]] = {}
    for b in placed:
        for net, ts in b.terminals(g0).items():
            nets.setdefault(net, []).extend(ts)
    for net, ts in (extra_terms or {}).items():
        nets.setdefault(net, []).extend(t(g0) if callable(t) else t for t in ts)
    routed = Routed({"x0": gx0, "y0": gy0, "nx": nx, "ny": ny, "pitch": G})
    taken_edge: dict[str, set] = {"l": set(), "r": set(), "t": set(), "b": set()}
    mark = (len(cell.rects), len(cell.pins), len(cell.notes.get("shields", [])))
    taken_runs: list = []
    for sh in shields or []:
        try:
            res = _shield(cell, g0, nets, sh, obst, taken_runs)
        except _NoRoom:
            if grow > 20:
                raise IbrisError(f"{cell.name}: no free rows for the shielded run of {sh.nets} at edge {sh.edge}")
            del cell.rects[mark[0]:], cell.pins[mark[1]:]
            if "shields" in cell.notes:
                del cell.notes["shields"][mark[2]:]
            return assemble(cell, nl, placed, pins, shields, margin, extra_terms, extra_obstacles, min_size,
                            grow + 2 * len(sh.nets) + 3, skip_ports)
        routed.shields.append(res)
        for j in range(res["j0"] - 1, res["j0"] + res["rows"] + 1):
            taken_edge[sh.edge].add(j)
    # pins
    pins = dict(pins or {})
    shielded = {n for sh in shields or [] for n in sh.nets if sh.label}
    sig = [p for p in nl.ports if p not in pins and p not in SUPPLY_USE and p not in shielded
           and p not in skip_ports]
    for k, p in enumerate(sig):
        pins[p] = [("t", (k + 1) / (len(sig) + 1))]
    for p in SUPPLY_USE:
        if p in nl.ports and p not in pins and p not in skip_ports:
            pins[p] = [("l", 1 / 3 if p == "vdd" else 2 / 3)]
    for p, where in pins.items():
        for edge, frac in where:
            L, i, j = _edge_node(nx, ny, edge, frac, taken_edge, g0)
            nets.setdefault(p, []).append(pin_terminal(g0, p, L, [(i, j)]))
            routed.pins.setdefault(p, []).append((edge, i, j))
    if os.environ.get("IBRIS_LAYOUT_NOROUTE"):   # floorplan view only (not LVS clean)
        for b in placed:
            cell.notes.setdefault("floorplan", []).append([b.name, b.box.x0, b.box.y0, b.box.x1, b.box.y1])
        for p, where in routed.pins.items():
            for edge, i, j in where:
                P.pin_on(cell, p, cell.add("m3", g0.x(i) - 0.15, g0.y(j) - 0.15, g0.x(i) + 0.15, g0.y(j) + 0.15, p))
        return routed
    try:
        g, r = RT.route_all(make_grid, nets)
    except RT.RouteError as e:
        raise RouteFailed(f"{cell.name}: {e}") from None
    RT.draw(cell, g, r)
    cell.notes["grid"] = routed.grid
    return routed


def _edge_node(nx: int, ny: int, edge: str, frac: float, taken: dict, g=None) -> tuple[int, int, int]:
    n = ny if edge in "lr" else nx

    def free(L, i, j):
        return g is None or g.node[L, i, j] == RT.FREE
    k = min(n - 2, max(1, int(round((n - 1) * frac))))
    for d in range(n):
        for kk in (k + d, k - d):
            if 1 <= kk <= n - 2 and kk not in taken[edge] and kk - 1 not in taken[edge] and kk + 1 not in taken[edge]:
                node = {"l": (RT.M4, 0, kk), "r": (RT.M4, nx - 1, kk), "t": (RT.M3, kk, ny - 1),
                        "b": (RT.M3, kk, 0)}[edge]
                if not free(*node):
                    continue
                taken[edge].add(kk)
                return node
    raise IbrisError(f"no free pin place on edge {edge}")


def pin_terminal(g: RT.Grid, net: str, layer: int, ij: list[tuple[int, int]]) -> RT.Terminal:
    nodes = [(layer, i, j) for i, j in ij if 0 <= i < g.nx and 0 <= j < g.ny]

    def draw(cell: Cell, n, net=net) -> None:
        x, y = g.x(n[1]), g.y(n[2])
        lay = RT.LAYER[n[0]]
        r = cell.add(lay, x - 0.15, y - 0.15, x + 0.15, y + 0.15, net)  # as wide as the wire: no notch
        P.pin_on(cell, net, r, use=SUPPLY_USE.get(net, "signal"))
    return RT.Terminal(net, nodes, draw, True, f"pin {net}")


def _shield(cell: Cell, g0: RT.Grid, nets: dict, sh: Shield, obst: list, taken: list) -> dict:
    nx, ny = g0.nx, g0.ny
    run_len = int(round(sh.length / G))
    if sh.reach is not None:
        k = min(nx - 8, max(6, g0.i_of(sh.reach)))
        run_len = (nx - 1 - k) if sh.edge == "r" else k
    if sh.edge == "r":
        i0, i1 = nx - 1 - run_len, nx - 1
    else:
        i0, i1 = 0, run_len
    nrows = 2 * len(sh.nets) + 1
    all_terms = [t for ts in nets.values() for t in ts]
    lo, hi = min(i0, i1) - 3, max(i0, i1) + 3

    def fits(j: int) -> bool:
        inside = lambda n: lo <= n[1] <= hi and j - 1 <= n[2] <= j + nrows  # noqa: E731
        if any(lo <= a1 and a0 <= hi and j - 1 <= b1 and b0 <= j + nrows for a0, a1, b0, b1 in taken):
            return False
        if any(g0.node[L, i, jj] != RT.FREE for L in (RT.M3, RT.M4)
               for i in range(max(0, lo), min(nx, hi + 1)) for jj in range(j - 1, j + nrows + 1)):
            return False
        return all(not any(inside(n) for n in t.nodes) or sum(not inside(n) for n in t.nodes) >= 2
                   for t in all_terms)

    cands = range(ny - nrows - 1, 0, -1)
    if sh.row is not None:
        cands = sorted(range(1, ny - nrows - 1), key=lambda j: abs(j - sh.row))
    elif sh.y is not None:
        cands = sorted(range(1, ny - nrows - 1), key=lambda j: abs(g0.y(j + nrows // 2) - sh.y))
    j0 = next((j for j in cands if fits(j)), None)
    if j0 is None:
        raise _NoRoom()
    res = shielded_run(cell, g0, i0, i1, j0, [(sh.gnd, n) for n in sh.nets], sh.gnd, edge=sh.edge,
                       label=sh.label)
    taken.append((lo, hi, j0 - 1, j0 + nrows))
    obst += res["obstacles"]
    for net, ts in res["terms"].items():
        nets.setdefault(net, []).extend(ts)
    return {"edge": sh.edge, "j0": j0, "rows": nrows, "i0": i0, "i1": i1, "nets": sh.nets,
            "y": [g0.y(j0 + k) for k in range(nrows)], "x": [g0.x(i0), g0.x(i1)]}


def shielded_run(cell: Cell, g: RT.Grid, i0: int, i1: int, j0: int, lines: list[tuple[str, str]],
                 gnd: str, edge: str = "r", label: bool = True) -> dict:
    """Signals on m3 rows, each with a grounded m3 row on both sides and an m4 ground plate over all
    (via3 every 2.8 um along the ground rows). The signals end at the cell edge (column i1 for 'r',
    i0 for 'l') with a pin. Returns the obstacles (for the router) and the terminals at the inner end."""
    rows: list[str] = []
    for gnd_, sig in lines:
        rows += [gnd_, sig]
    rows.append(gnd)
    x0, x1 = g.x(i0), g.x(i1)
    inner, outer = (i0, i1) if edge == "r" else (i1, i0)
    step = -1 if edge == "r" else 1      # from the inner end, into the cell
    obstacles, terms = [], {}
    gnd_nodes = []
    for k, net in enumerate(rows):
        y = g.y(j0 + k)
        # the signals start two columns inside, the ground rows and the plate one: each signal end is
        # open above and below (m3), and its row beyond it is closed (no other wire lengthens it)
        xs = g.x(inner + step) if net == gnd else g.x(inner + 2 * step)
        r = P.wire(cell, "m3", xs, y, g.x(outer), y, w=RT.WIRE, net=net)
        obstacles.append((RT.M3, (r.l, r.b, r.r, r.t), net))
        if net == gnd:
            gnd_nodes.append((RT.M3, inner, j0 + k))
            for i in range(min(i0, i1) + 2, max(i0, i1) + 1, 4):
                x = g.x(i)
                cell.add("v3", x - 0.16, y - 0.16, x + 0.16, y + 0.16, gnd)
                cell.add("m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19, gnd)
        else:
            terms.setdefault(net, []).append(RT.node_terminal(net, [(RT.M3, inner + 2 * step, j0 + k)],
                                                              name=f"{net}:shielded run"))
            xb = g.x(inner + 3 * step)
            obstacles.append((RT.M3, (xb, y, xb, y), None))
            if label:
                xo = g.x(outer)
                P.pin_on(cell, net, cell.add("m3", xo - 0.15, y - 0.15, xo + 0.15, y + 0.15, net))
    xp = g.x(inner + step)
    plate = cell.add("m4", min(xp, g.x(outer)) - 0.2, g.y(j0) - 0.2, max(xp, g.x(outer)) + 0.2,
                     g.y(j0 + len(rows) - 1) + 0.2, gnd)
    # a plate wider than 3 um keeps 0.4 um from other m4 (met4.5b)
    obstacles.append((RT.M4, (plate.l - 0.1, plate.b - 0.1, plate.r + 0.1, plate.t + 0.1), None))
    terms.setdefault(gnd, []).append(RT.node_terminal(gnd, gnd_nodes, name="shield"))
    for net in dict.fromkeys(n for n in rows if n != gnd):
        cell.notes.setdefault("shields", []).append(
            {"net": net, "gnd": gnd, "layer": "m3", "above": "m4", "x": [min(x0, x1), max(x0, x1)],
             "rows": [g.y(j0 + k) for k in range(len(rows))], "nets": rows, "edge": edge})
    return {"obstacles": obstacles, "terms": terms}


def cc_rows(nl: Netlist, a: str, b: str, wf_max: float = 6.0) -> list[list[B.Unit]]:
    """A matched pair as a common centroid: two rows ABBA / BAAB of four units each when a quarter of
    the device is a legal finger (>= 0.42 um), else one row A B B A of two units each."""
    w = nl.mos(a)[4]
    if w / 4 >= 0.42 - 1e-9:
        r1, r2 = B.abba(unit(nl, a, wf_max, units=4), unit(nl, b, wf_max, units=4))
        return [r1, r2]
    if w / 2 >= 0.42 - 1e-9:
        ua, ub = unit(nl, a, wf_max, units=2), unit(nl, b, wf_max, units=2)
        return [[ua[0], ub[0], ub[1], ua[1]]]
    return [unit(nl, a, wf_max) + unit(nl, b, wf_max)]
