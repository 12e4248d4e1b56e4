"""A grid maze router on m3 (vertical preferred) and m4 (horizontal preferred).

Blocks keep their own wiring on li/m1/m2; everything between blocks runs on a 0.7 um grid of m3/m4
over the whole cell (over transistor and resistor blocks too), so a wire is 0.30 um with 0.40 um to
the next track: legal by construction. A net's terminals are sets of grid nodes where it may be
reached (e.g. every column along an m2 track of a transistor row: a via2 is drawn at the one used).
Obstacles (MIM plates with their m3 clearance, shields, pre-drawn wires) are rectangles with an owner
net: their neighbourhood is closed to every other net.

Nets are routed one after the other (A* from the growing tree to the nearest unconnected terminal);
when a net fails, the order is changed (the failed net first) and everything is routed again.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field
from typing import Callable

import numpy as np

from . import prims as P
from .geom import Cell, Rect

PITCH = 0.7
M3, M4 = 0, 1
LAYER = {M3: "m3", M4: "m4"}
WIRE = 0.30
SPACE = 0.30
PAD = 0.38          # largest pad at a node (via3 on m3)
WINDOW = 8          # nodes around a connection's sources and targets searched first
HEUR = 2.0          # A* heuristic weight (>1: greedier, far fewer nodes explored, paths a little longer)
FREE, BLOCKED = -1, -2


class RouteError(Exception):
    pass


@dataclass
class Terminal:
    net: str
    nodes: list[tuple[int, int, int]]            # (layer, i, j) candidates, all electrically one
    draw: Callable[[Cell, tuple[int, int, int]], None] | None = None  # access geometry at the used node
    reserve: bool = False                         # keep the candidates free of other nets
    name: str = ""


@dataclass
class Grid:
    x0: float
    y0: float
    nx: int
    ny: int
    pitch: float = PITCH
    nets: list[str] = field(default_factory=list)

    def __post_init__(self) -> None:
        self.node = np.full((2, self.nx, self.ny), FREE, dtype=np.int32)
        self.hedge = np.full((2, self.nx - 1, self.ny), FREE, dtype=np.int32)
        self.vedge = np.full((2, self.nx, self.ny - 1), FREE, dtype=np.int32)
        self.novia = np.zeros((self.nx, self.ny), dtype=bool)

    # coordinates
    def x(self, i: int) -> float:
        return round(self.x0 + i * self.pitch, 4)

    def y(self, j: int) -> float:
        return round(self.y0 + j * self.pitch, 4)

    def i_of(self, x: float) -> int:
        return int(round((x - self.x0) / self.pitch))

    def j_of(self, y: float) -> int:
        return int(round((y - self.y0) / self.pitch))

    def on_grid(self, x: float, y: float) -> bool:
        return abs(self.x(self.i_of(x)) - x) < 1e-6 and abs(self.y(self.j_of(y)) - y) < 1e-6

    def net_id(self, net: str) -> int:
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    # obstacles
    def _claim(self, arr: np.ndarray, sl, owner: int) -> None:
        sub = arr[sl]
        if owner == BLOCKED:
            sub[...] = BLOCKED
        else:
            sub[(sub != FREE) & (sub != owner)] = BLOCKED
            sub[sub == FREE] = owner
        arr[sl] = sub

    def obstacle(self, layer: int, l: float, b: float, r: float, t: float, net: str | None,
                 clear: float = SPACE) -> None:
        """Close the neighbourhood of a shape on m3/m4 to every net but its own (net None: to all)."""
        owner = BLOCKED if net is None else self.net_id(net)
        # nodes: a pad of PAD/2 around the node must keep `clear` from the shape
        m = clear + PAD / 2
        i0, i1 = self._range_x(l - m, r + m)
        j0, j1 = self._range_y(b - m, t + m)
        if i0 <= i1 and j0 <= j1:
            self._claim(self.node[layer], (slice(i0, i1 + 1), slice(j0, j1 + 1)), owner)
        # edges: a wire of WIRE/2 along the edge
        m = clear + WIRE / 2
        j0, j1 = self._range_y(b - m, t + m)
        i0, i1 = self._range_x(l - m - self.pitch, r + m)   # horizontal edge (i, i+1) spans x(i)..x(i+1)
        i0 = max(i0, 0)
        i1 = min(i1, self.nx - 2)
        if i0 <= i1 and j0 <= j1:
            self._claim(self.hedge[layer], (slice(i0, i1 + 1), slice(j0, j1 + 1)), owner)
        i0, i1 = self._range_x(l - m, r + m)
        j0, j1 = self._range_y(b - m - self.pitch, t + m)
        j0 = max(j0, 0)
        j1 = min(j1, self.ny - 2)
        if i0 <= i1 and j0 <= j1:
            self._claim(self.vedge[layer], (slice(i0, i1 + 1), slice(j0, j1 + 1)), owner)

    def no_via(self, l: float, b: float, r: float, t: float, margin: float = 0.5) -> None:
        i0, i1 = self._range_x(l - margin, r + margin)
        j0, j1 = self._range_y(b - margin, t + margin)
        if i0 <= i1 and j0 <= j1:
            self.novia[i0:i1 + 1, j0:j1 + 1] = True

    def _range_x(self, lo: float, hi: float) -> tuple[int, int]:
        """Indices i with lo < x(i) < hi (strict: touching the margin is legal)."""
        import math
        i0 = max(0, math.floor((lo - self.x0) / self.pitch + 1e-9) + 1)
        i1 = min(self.nx - 1, math.ceil((hi - self.x0) / self.pitch - 1e-9) - 1)
        return i0, i1

    def _range_y(self, lo: float, hi: float) -> tuple[int, int]:
        import math
        j0 = max(0, math.floor((lo - self.y0) / self.pitch + 1e-9) + 1)
        j1 = min(self.ny - 1, math.ceil((hi - self.y0) / self.pitch - 1e-9) - 1)
        return j0, j1


def track_terminal(g: Grid, track: Rect, margin: float = 0.25, name: str = "") -> Terminal:
    """Any grid column along an m2 track (its centre on a grid row): a via2 where used."""
    j = g.j_of(track.cy)
    if abs(g.y(j) - track.cy) > 1e-6:
        raise RouteError(f"track {track.net} at y={track.cy} is off the routing grid")
    i0, i1 = g._range_x(track.l + margin - 1e-6, track.r - margin + 1e-6)
    nodes = [(M3, i, j) for i in range(i0, i1 + 1)]
    if not nodes:
        raise RouteError(f"track {track.net} too short for a via")

    def draw(cell: Cell, n, net=track.net) -> None:
        _via2(cell, g.x(n[1]), g.y(n[2]), net)
    return Terminal(track.net, nodes, draw, False, name or f"track {track.net}")


def _via2(cell: Cell, x: float, y: float, net: str) -> None:
    cell.add("v2", x - 0.14, y - 0.14, x + 0.14, y + 0.14, net)
    cell.add("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185, net)
    cell.add("m3", x - 0.17, y - 0.17, x + 0.17, y + 0.17, net)


def _via1(cell: Cell, x: float, y: float, net: str) -> None:
    cell.add("v1", x - 0.13, y - 0.13, x + 0.13, y + 0.13, net)
    cell.add("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)
    cell.add("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)


def m1_point_terminal(g: Grid, net: str, x: float, y: float, name: str = "") -> Terminal:
    """A point on m1 exactly on a grid node: via1 + via2 stacked there when used."""
    if not g.on_grid(x, y):
        raise RouteError(f"{name or net}: m1 access ({x}, {y}) is off the routing grid")
    n = (M3, g.i_of(x), g.j_of(y))

    def draw(cell: Cell, node, net=net) -> None:
        _via1(cell, x, y, net)
        _via2(cell, x, y, net)
    return Terminal(net, [n], draw, True, name or f"m1 {net}")


def m1_multi_terminal(g: Grid, net: str, pts: list[tuple[float, float]], name: str = "") -> Terminal:
    """Several on-grid m1 points of one net (e.g. along a ring): via1 + via2 at the one used."""
    nodes = []
    for x, y in pts:
        if not g.on_grid(x, y):
            raise RouteError(f"{name or net}: m1 access ({x}, {y}) is off the routing grid")
        nodes.append((M3, g.i_of(x), g.j_of(y)))

    def draw(cell: Cell, node, net=net) -> None:
        x, y = g.x(node[1]), g.y(node[2])
        _via1(cell, x, y, net)
        _via2(cell, x, y, net)
    return Terminal(net, nodes, draw, False, name or f"m1 {net}")


def node_terminal(net: str, nodes: list[tuple[int, int, int]], draw=None, reserve: bool = True,
                  name: str = "") -> Terminal:
    return Terminal(net, nodes, draw, reserve, name or net)


# ------------------------------------------------------------------ A*

_DIRS = ((1, 0), (-1, 0), (0, 1), (0, -1))


class Router:
    def __init__(self, g: Grid, via_cost: float = 4.0, wrong_way: float = 2.5):
        self.g = g
        self.via_cost = via_cost
        self.wrong_way = wrong_way
        self.paths: dict[str, list[list[tuple[int, int, int]]]] = {}
        self.used: dict[str, list[tuple[Terminal, tuple[int, int, int]]]] = {}
        self.soft: dict = {}
        self.own: set = set()

    def _flat(self) -> None:
        """Plain lists for the search loop (numpy scalar indexing is slow in Python)."""
        g = self.g
        self.NX, self.NY = g.nx, g.ny
        self.fn = g.node.ravel().tolist()                 # (L*nx + i)*ny + j
        self.fh = g.hedge.ravel().tolist()                # (L*(nx-1) + i)*ny + j
        self.fv = g.vedge.ravel().tolist()                # (L*nx + i)*(ny-1) + j
        self.fvia = g.novia.ravel().tolist()              # i*ny + j

    def _astar(self, sources: set, targets: dict, k: int, allowed: set, win=None) -> list | None:
        NX, NY = self.NX, self.NY
        wx0, wx1, wy0, wy1 = win if win else (0, NX - 1, 0, NY - 1)
        fn, fh, fv, fvia = self.fn, self.fh, self.fv, self.fvia
        xs = [n[1] for n in targets]
        ys = [n[2] for n in targets]
        tx0, tx1, ty0, ty1 = min(xs), max(xs), min(ys), max(ys)
        tset = set(targets)
        soft, own = self.soft, self.own
        ww, vc, hw = self.wrong_way, self.via_cost, HEUR

        def h(i: int, j: int) -> float:   # distance to the targets' bounding box (weighted a little)
            return hw * (max(0, tx0 - i, i - tx1) + max(0, ty0 - j, j - ty1))

        openh: list = []
        best: dict = {}
        prev: dict = {}
        for s in sources:
            best[s] = 0.0
            prev[s] = None
            heapq.heappush(openh, (h(s[1], s[2]), 0.0, s))
        while openh:
            f, c, s = heapq.heappop(openh)
            if c > best.get(s, 1e18):
                continue
            if s in tset:
                path = [s]
                while prev[path[-1]] is not None:
                    path.append(prev[path[-1]])
                return path[::-1]
            L, i, j = s
            for di, dj in _DIRS:
                a, b = i + di, j + dj
                if a < wx0 or b < wy0 or a > wx1 or b > wy1:
                    continue
                if di:
                    e = fh[(L * (NX - 1) + min(i, a)) * NY + j]
                    step = 1.0 if L == M4 else ww
                else:
                    e = fv[(L * NX + i) * (NY - 1) + min(j, b)]
                    step = 1.0 if L == M3 else ww
                if e != FREE and e != k:
                    continue
                v = fn[(L * NX + a) * NY + b]
                t = (L, a, b)
                if v != FREE and v != k and t not in allowed:
                    continue
                nc = c + step + (0.0 if t in own else soft.get(t, 0.0))
                if nc < best.get(t, 1e18):
                    best[t] = nc
                    prev[t] = s
                    heapq.heappush(openh, (nc + h(a, b), nc, t))
            if not fvia[i * NY + j] and s not in own:
                t = (1 - L, i, j)
                v = fn[((1 - L) * NX + i) * NY + j]
                if (v == FREE or v == k) and t not in own:
                    nc = c + vc
                    if nc < best.get(t, 1e18):
                        best[t] = nc
                        prev[t] = s
                        heapq.heappush(openh, (nc + h(i, j), nc, t))
        return None

    def _commit(self, path: list, k: int) -> None:
        g = self.g
        NX, NY = self.NX, self.NY
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                continue
            L = a[0]
            if a[1] != b[1]:
                i = min(a[1], b[1])
                g.hedge[L, i, a[2]] = k
                self.fh[(L * (NX - 1) + i) * NY + a[2]] = k
            else:
                j = min(a[2], b[2])
                g.vedge[L, a[1], j] = k
                self.fv[(L * NX + a[1]) * (NY - 1) + j] = k
        for n in path:
            g.node[n] = k
            self.fn[(n[0] * NX + n[1]) * NY + n[2]] = k

    def _free(self, arr, idx, k: int) -> bool:
        v = self.fn[(idx[0] * self.NX + idx[1]) * self.NY + idx[2]]
        return v == FREE or v == k

    def route_net(self, net: str, terms: list[Terminal]) -> bool:
        g = self.g
        k = g.net_id(net)
        if len(terms) < 2:
            self.paths[net], self.used[net] = [], []
            return True
        # the largest terminal first (a track, a ring): a good trunk
        terms = sorted(terms, key=lambda t: -len(t.nodes))
        owner_of: dict = {}
        for t in terms:
            for n in t.nodes:
                owner_of.setdefault(n, t)
        self.own = {n for t in terms for n in t.nodes}
        connected = [terms[0]]
        tree: set = set()
        used: list = []
        paths: list = []
        src_nodes = {n for n in terms[0].nodes if self._free(g.node, n, k)}
        pending = terms[1:]
        while pending:
            targets = {n: t for t in pending for n in t.nodes if self._free(g.node, n, k)}
            if not targets:
                return False
            sources = tree | src_nodes
            allowed = set(targets) | sources
            # first within a window around the sources and targets (fast), then over the whole grid
            pts = [n for n in sources] + list(targets)
            m = WINDOW
            win = (max(0, min(n[1] for n in pts) - m), min(self.NX - 1, max(n[1] for n in pts) + m),
                   max(0, min(n[2] for n in pts) - m), min(self.NY - 1, max(n[2] for n in pts) + m))
            path = self._astar(sources, targets, k, allowed, win)
            if path is None:
                path = self._astar(sources, targets, k, allowed)
            if path is None:
                self._failed = (net, [t.name for t in pending])
                return False
            t_hit = targets[path[-1]]
            # record terminal accesses at both ends
            for end in (path[0], path[-1]):
                t = owner_of.get(end)
                if t is not None and end not in tree and (t, end) not in used:
                    used.append((t, end))
            self._commit(path, k)
            tree |= set(path)
            paths.append(path)
            pending.remove(t_hit)
            connected.append(t_hit)
            src_nodes |= {n for n in t_hit.nodes if self._free(g.node, n, k)}
        self.paths[net] = paths
        self.used[net] = used
        return True


def route_all(make_grid: Callable[[], Grid], nets: dict[str, list[Terminal]], order: list[str] | None = None,
              tries: int = 6) -> tuple[Grid, Router]:
    """Route every net; on failure move the failed net to the front and start again."""
    order = list(order or sorted(nets, key=lambda n: _span(nets[n])))
    last = None
    for _ in range(tries):
        g = make_grid()
        r = Router(g)
        # reserved terminals are closed to other nets from the start; every other terminal keeps one
        # candidate (the middle one) for itself, and its other candidates cost other nets extra
        r.soft = {}
        for net, ts in nets.items():
            k = g.net_id(net)
            for t in ts:
                if t.reserve:
                    keep = t.nodes
                else:   # the free candidate nearest the middle
                    mid = len(t.nodes) // 2
                    free = sorted((abs(q - mid), q) for q, n in enumerate(t.nodes) if g.node[n] in (FREE, k))
                    keep = [t.nodes[free[0][1]]] if free else []
                for n in keep:
                    if g.node[n] in (FREE, k):
                        g.node[n] = k
                    else:
                        g.node[n] = BLOCKED
                if not t.reserve:
                    for n in t.nodes:
                        r.soft[n] = r.soft.get(n, 0.0) + 6.0 / len(t.nodes)
        r._flat()
        failed = None
        for net in order:
            if not r.route_net(net, nets[net]):
                failed = net
                break
        if failed is None:
            return g, r
        last = getattr(r, "_failed", (failed, []))
        order.remove(failed)
        order.insert(0, failed)
    raise RouteError(f"could not route net {last[0]} (unreached: {', '.join(last[1][:4])})")


def _span(ts: list[Terminal]) -> float:
    pts = [(n[1], n[2]) for t in ts for n in t.nodes[:1]]
    if len(pts) < 2:
        return 0
    xs, ys = zip(*pts)
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def draw(cell: Cell, g: Grid, r: Router) -> None:
    """Paint the routed wires, via3s and terminal accesses."""
    for net, paths in r.paths.items():
        for path in paths:
            # merge straight runs on one layer into single wires
            run = [path[0]]
            for n in path[1:] + [None]:
                if n is not None and n[0] == run[-1][0] and (len(run) < 2 or _collinear(run[-2], run[-1], n)):
                    run.append(n)
                    continue
                if len(run) >= 2:
                    a, b = run[0], run[-1]
                    P.wire(cell, LAYER[a[0]], g.x(a[1]), g.y(a[2]), g.x(b[1]), g.y(b[2]), w=WIRE, net=net)
                if n is None:
                    break
                if n[0] != run[-1][0]:
                    x, y = g.x(n[1]), g.y(n[2])
                    cell.add("v3", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)
                    cell.add("m3", x - 0.19, y - 0.19, x + 0.19, y + 0.19, net)
                    cell.add("m4", x - 0.19, y - 0.19, x + 0.19, y + 0.19, net)
                run = [run[-1], n] if n[0] == run[-1][0] else [n]
        for t, n in r.used.get(net, []):
            if t.draw:
                t.draw(cell, n)


def _collinear(a, b, c) -> bool:
    return (a[1] == b[1] == c[1]) or (a[2] == b[2] == c[2])
