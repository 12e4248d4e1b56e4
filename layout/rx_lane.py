"""Layout generator of rx_lane, the receiver lane laid out whole (schematic design/rx_lane/rx_lane.sch,
netlisted to build/netlist/lvs/rx_lane.spice with its five cells; sizes from design/params.spice).

The five cells are built by their own generators (layout/<cell>.py) and placed as they are; the lane
routes the nets between their pins on m3/m4 in the channels between them (every instance's nets and the
lane's ports are read from the schematic). Floorplan:
  left        ctle_r2r, the full height
  right       latch_gain on the CTLE's right output run (continued across the gap into the latch's
              shielded input run: one straight shielded bus), cml2cmos beside it; then bias_cgm, dcc_cp
              (each in a lane-level p-tap ring: the separation between the bias/DCC and the CTLE, vss) and
              the lane's own device XDSP, one after the other at the candidate corner that keeps the lane
              smallest (both orders, a few lifts of the cells above), never above the latch
The CTLE sits at the lane's left edge: its left output run ends there as the ports ctle_outp/ctle_outn,
its inp/inn/bst1/bst2/vdd/vss pins there are the lane's ports as well; the other ports are routed to
pins on the right and bottom edges, the latch's offset-trim code os0..os4 straight up to the top edge
(the latch's bottom edge, where it has those pins, faces up here: the latch is mirrored).
The layout is flat (one cell); LVS compares it with the hierarchical schematic (netgen flattens it).
"""
from __future__ import annotations

from ibris import netlist as NL
from ibris.errors import IbrisError
from ibris.layout import blocks as B
from ibris.layout import cells as CELLS
from ibris.layout import gen
from ibris.layout import prims as P
from ibris.layout import resolve
from ibris.layout import route as RT
from ibris.layout.geom import Box, Cell, Rect, Use, q, snap

CELL = "rx_lane"
DEPENDS = ["ctle_r2r", "latch_gain", "cml2cmos", "dcc_cp", "bias_cgm"]   # their generators rebuild the lane
SHIELDED = ["ctle_outp", "ctle_outn"]
G = RT.PITCH
GAP = 6            # pitches between cells (routing channels)
JUNCTION = 3       # pitches of shielded bus between the CTLE and the latch
SEPARATED = ("bias_cgm", "dcc_cp")   # cells inside a lane-level p-tap ring


class Sub:
    """A built cell placed in the lane: its geometry is merged (nets renamed to lane nets), its pins are
    router terminals (opened through the region's obstacle from outside)."""

    def __init__(self, inst: str, model: str, cell: Cell, netmap: dict[str, str], flip: bool = False):
        self.inst, self.model, self.cell, self.netmap = inst, model, cell, netmap
        g = cell.notes["grid"]
        self.gx0, self.gy0 = g["x0"], g["y0"]
        self.w = snap((g["nx"] - 1) * G)
        self.h = snap((g["ny"] - 1) * G)
        self.dx = self.dy = 0.0
        self.flip = flip            # mirrored top to bottom within its region
        if flip and cell.uses:
            raise IbrisError(f"{CELL}: {inst} has kit instances: not mirrored by this generator")

    def fy(self, y: float) -> float:
        """A y of the cell (its own coordinates), mirrored if the cell is."""
        return snap(2 * self.gy0 + self.h - y) if self.flip else y

    def net(self, n: str | None) -> str | None:
        if n is None:
            return None
        return self.netmap.get(n, f"{self.inst}/{n}")

    def region(self) -> Box:
        x0, y0 = snap(self.gx0 + self.dx), snap(self.gy0 + self.dy)
        return Box(x0, y0, snap(x0 + self.w), snap(y0 + self.h))

    def at(self, x: float, y: float) -> "Sub":
        """Put the region's lower-left at (x, y) (grid points)."""
        self.dx, self.dy = snap(x - self.gx0), snap(y - self.gy0)
        return self

    def shields(self, edge: str) -> dict:
        runs = [self._run(s) for s in self.cell.notes.get("shields", []) if s.get("edge") == edge]
        if not runs:
            raise IbrisError(f"{CELL}: {self.inst} ({self.model}) has no shielded run at edge {edge}")
        return runs[0]

    def _run(self, s: dict) -> dict:
        """A run's notes in the cell's coordinates after mirroring (rows bottom to top)."""
        if not self.flip:
            return s
        rows = [self.fy(y) for y in s["rows"]][::-1]
        return {**s, "rows": rows, "nets": list(s["nets"])[::-1]}

    def pins(self):
        """(port, layer, x, y, edge) of every pin, lane coordinates."""
        r = self.region()
        out = []
        for p in self.cell.pins:
            x, y = snap(p.rect.cx + self.dx), snap(self.fy(p.rect.cy) + self.dy)
            edge = ("l" if abs(x - r.x0) < 1e-6 else "r" if abs(x - r.x1) < 1e-6 else
                    "b" if abs(y - r.y0) < 1e-6 else "t" if abs(y - r.y1) < 1e-6 else None)
            if edge is None:
                raise IbrisError(f"{CELL}: pin {p.name} of {self.inst} is not on its cell's grid edge")
            out.append((p.name, p.layer, x, y, edge, p))
        return out

    def merge(self, lane: Cell) -> None:
        dx, dy = self.dx, self.dy
        m = q(2 * self.gy0 + self.h)
        for r in self.cell.rects:
            y0, y1 = (m - r.y1, m - r.y0) if self.flip else (r.y0, r.y1)
            lane.rects.append(Rect(r.layer, r.x0 + q(dx), y0 + q(dy), r.x1 + q(dx), y1 + q(dy), self.net(r.net)))
        for u in self.cell.uses:
            lane.uses.append(Use(u.cell, u.gencell, f"{self.inst}_{u.inst}", snap(u.x + dx), snap(u.y + dy)))
        for b in self.cell.use_boxes:
            lane.use_boxes.append(Box(b.x0 + dx, b.y0 + dy, b.x1 + dx, b.y1 + dy))
        for sh in self.cell.notes.get("shields", []):
            if "rows" in sh:
                sh = self._run(sh)
                lane.notes.setdefault("shields", []).append(
                    {**sh, "net": self.net(sh["net"]), "gnd": self.net(sh["gnd"]), "nets": [self.net(n) for n in sh["nets"]],
                     "x": [snap(v + dx) for v in sh["x"]], "rows": [snap(v + dy) for v in sh["rows"]],
                     "edge": f"{self.inst}:{sh.get('edge')}"})
        for b in self.cell.notes.get("blocks", []):
            x0, y0, x1, y1 = b["box"]
            y0, y1 = (self.fy(y1), self.fy(y0)) if self.flip else (y0, y1)
            lane.notes.setdefault("blocks", []).append(
                {**b, "name": f"{self.inst}/{b['name']}", "ring": self.net(b["ring"]),
                 "box": [snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)]})
        def moved(b):           # a box of the cell in lane coordinates (mirrored if the cell is)
            x0, y0, x1, y1 = b
            y0, y1 = (self.fy(y1), self.fy(y0)) if self.flip else (y0, y1)
            return [snap(x0 + dx), snap(y0 + dy), snap(x1 + dx), snap(y1 + dy)]
        for rg in self.cell.notes.get("rings", []):     # for the area breakdown (ibris.layout.area)
            lane.notes.setdefault("rings", []).append({**rg, "net": self.net(rg["net"]), "outer": moved(rg["outer"]),
                                                       "inner": moved(rg["inner"])})
        for m in self.cell.notes.get("mims", []):
            lane.notes.setdefault("mims", []).append(moved(m))
        lane.notes.setdefault("cells", {})[self.inst] = {
            "cell": self.model, "region": list(vars(self.region()).values()),
            "area_um2": round(self.w * self.h, 1)}

    def block(self, skip: set[str]) -> B.Block:
        r = self.region()
        blk = B.Block(self.inst, Box(r.x0, r.y0, r.x1, r.y1))
        for L in (RT.M3, RT.M4):
            blk.obstacles.append((L, (r.x0 - 0.2, r.y0 - 0.2, r.x1 + 0.2, r.y1 + 0.2), None))
        xmax, ymax = r.x1, r.y1
        for name, layer, x, y, edge, _ in self.pins():
            if name in skip:
                continue
            net = self.net(name)
            L = RT.M3 if layer == "m3" else RT.M4
            di, dj = {"l": (-1, 0), "r": (1, 0), "b": (0, -1), "t": (0, 1)}[edge]
            blk.opens.append((L, x, y, net, di, dj))
            blk.terms.setdefault(net, []).append(
                lambda g, n=net, L=L, x=x, y=y, di=di, dj=dj, nm=f"{self.inst}:{name}":
                _sub_pin(g, n, L, x, y, di, dj, nm))
        del xmax, ymax
        return blk


def _sub_pin(g: RT.Grid, net: str, L: int, x: float, y: float, di: int, dj: int, name: str):
    i, j = g.i_of(x), g.j_of(y)
    a, b = i + di, j + dj
    if not (0 <= a < g.nx and 0 <= b < g.ny):     # on the lane's edge: reached inside its own cell
        return None
    return RT.node_terminal(net, [(L, i, j)], name=name)


def build(params: dict) -> Cell:
    sch = NL.ensure(CELL, "lvs")
    nl = gen.Netlist(sch, CELL, params)
    lane = Cell(CELL)
    subs: dict[str, Sub] = {}
    devices = []
    for inst, (nodes, model, _) in nl.dev.items():
        if model.startswith("sky130_"):
            devices.append(inst)
            continue
        ports = resolve.ports(sch, model)
        if len(ports) != len(nodes):
            raise IbrisError(f"{CELL}: {inst} has {len(nodes)} nodes, {model} {len(ports)} ports")
        from ibris.layout import flows      # the cell as its own flow built it (cached), else built now
        cell = flows.generate(CELLS.find(model), params)
        # the latch is mirrored: its input run (rows inn, inp bottom to top in the cell) meets the CTLE's
        # output run (outp, outn) and its body hangs below the bus
        subs[model] = Sub(inst, model, cell, dict(zip(ports, nodes)), flip=model == "latch_gain")
        nl.used.add(inst)
    need = ("ctle_r2r", "latch_gain", "cml2cmos", "dcc_cp", "bias_cgm")
    if sorted(subs) != sorted(need):
        raise IbrisError(f"{CELL}: the lane instances {sorted(subs)}, the floorplan places {list(need)}")
    ctle, lat, c2c, dcc, bias = (subs[n] for n in need)

    # ---------------------------------------------------------------- floorplan
    ring_pad = 2      # pitches between a separated cell's region and its ring

    def spare(c, x, y):
        units = []
        for d in devices:
            dd, gg, ss, bb, w, l = nl.mos(d)
            units.append(B.RowSpec(B.split(d, gg, dd, ss, w, 4.0), l))
        return B.mos_block(c, "lane_nfets", "n", x, y, units, nl.mos(devices[0])[3])

    # CTLE at the left edge; the latch (aligned to the CTLE's output run) and the converter on the right at
    # the top; below them the bias and the DCC, each in its separation ring, side by side (or stacked, when
    # that gives the smaller lane), the lane's own spare diode after them
    pad = ring_pad * G
    sp = gen.bbox([spare(Cell("scratch"), 0.0, 0.0)]) if devices else None
    run_c = ctle.shields("r")
    run_l = lat.shields("l")
    lx = snap(ctle.region().x1 + JUNCTION * G)
    ctle.at(0.0, 0.0)
    ly0 = snap(run_c["rows"][0] + ctle.dy - (run_l["rows"][0] - lat.gy0))

    y_bot = snap(pad + 2 * G)

    def place_top(lift: float) -> None:
        ctle.at(0.0, lift)
        lat.at(lx, snap(ly0 + lift))
        c2c.at(B.gup(lat.region().x1 + GAP * G), snap(lat.region().y1 - c2c.h))

    def fits(box: Box, m: float, taken: list) -> bool:
        """box (a region with half-margin m) keeps m + m' from every taken (region, half-margin m'), stays
        above the lane's bottom ring row and off the latch's top edge (the trim code goes straight up)."""
        if box.y0 < y_bot - 1e-6:
            return False
        t = lat.region()
        if box.x0 < t.x1 + m and t.x0 < box.x1 + m and box.y1 > t.y0:
            return False
        for r, mr in taken:
            k = m + mr - 1e-6
            if box.x0 < r.x1 + k and r.x0 < box.x1 + k and box.y0 < r.y1 + k and r.y0 < box.y1 + k:
                return False
        return True

    def extent(extra: list) -> tuple[float, float]:
        regs = [s.region() for s in (ctle, lat, c2c)]
        return (max([r.x1 for r in regs] + [b.x1 for b in extra]), max([r.y1 for r in regs] + [b.y1 for b in extra]))

    def plan(lift: float, order: tuple) -> tuple[float, float, dict]:
        """The CTLE, latch and converter lifted by `lift`; the bias, the DCC (each with its ring) and the
        spare placed one after the other at the candidate corner that keeps the lane smallest."""
        place_top(lift)
        # margins: the fixed cells count GAP only, a separated cell its ring pad as well
        taken = [(s.region(), GAP * G / 2) for s in (ctle, lat, c2c)]
        pos: dict = {}
        boxes: list = []
        for name, w, h, m in order:
            xs = {y_bot} | {B.gup(r.x1 + m + mr) for r, mr in taken}
            ys = {y_bot} | {B.gup(r.y1 + m + mr) for r, mr in taken}
            best = None
            for x in sorted(xs):
                for y in sorted(ys):
                    bx = Box(x, y, snap(x + w), snap(y + h))
                    if not fits(bx, m, taken):
                        continue
                    e = m - GAP * G / 2          # its ring (the spare: none)
                    X, Y = extent(boxes + [Box(bx.x0, bx.y0, bx.x1 + e, bx.y1 + e)])
                    key = (X * Y, y, x)
                    if best is None or key < best[0]:
                        best = (key, bx)
            if best is None:
                return 1e12, 1e12, {}
            bx = best[1]
            pos[name] = (bx.x0, bx.y0)
            taken.append((bx, m))
            e = m - GAP * G / 2
            boxes.append(Box(bx.x0, bx.y0, bx.x1 + e, bx.y1 + e))
        X, Y = extent(boxes)
        return X, Y, pos

    movers = [("bias", bias.w, bias.h, pad + GAP * G / 2), ("dcc", dcc.w, dcc.h, pad + GAP * G / 2)]
    if sp is not None:
        movers.append(("spare", sp.w, sp.h, GAP * G / 2))
    hm = GAP * G / 2
    lifts = {0.0}
    for _, w, h, m in movers[:2]:
        lifts.add(max(0.0, B.gup(y_bot + h + m + hm - ly0)))
    (_, _, ha, ma), (_, _, hb, mb) = movers[:2]
    lifts.add(max(0.0, B.gup(y_bot + ha + ma + mb + hb + mb + hm - ly0)))
    options = [(lf, tuple(o)) for lf in sorted(lifts)
               for o in (movers, [movers[1], movers[0]] + movers[2:])]
    best = min(options, key=lambda o: (lambda r: r[0] * r[1])(plan(*o)))
    _, _, pos = plan(*best)
    if not pos:
        raise IbrisError(f"{CELL}: no floorplan for the bias and the DCC")
    bias.at(*pos["bias"])
    dcc.at(*pos["dcc"])
    if sp is not None:
        sp_x, sp_y = B.gup(pos["spare"][0] - sp.x0), B.gup(pos["spare"][1] - sp.y0)
    run_c = ctle.shields("r")
    for s in subs.values():
        s.merge(lane)
    lane.notes["block_area_um2"] = round(sum(s.w * s.h for s in subs.values()), 1)

    # ---------------------------------------------------------------- the shielded bus CTLE -> latch
    xa = snap(run_c["x"][1] + ctle.dx)
    xb = snap(run_l["x"][0] + lat.dx)
    bus_nets = []
    for k, (yc, nc, nlat) in enumerate(zip(run_c["rows"], run_c["nets"], run_l["nets"])):
        y = snap(yc + ctle.dy)
        a, b = ctle.net(nc), lat.net(nlat)
        if a != b:
            raise IbrisError(f"{CELL}: the CTLE run's row {k} ({a}) meets the latch run's row ({b})")
        P.wire(lane, "m3", xa, y, xb, y, w=RT.WIRE, net=a)
        bus_nets.append(a)
        if a == ctle.net(run_c["gnd"]):
            xm = snap((xa + xb) / 2)
            lane.add("v3", xm - 0.16, y - 0.16, xm + 0.16, y + 0.16, a)
            lane.add("m3", xm - 0.19, y - 0.19, xm + 0.19, y + 0.19, a)
    ys = [snap(y + ctle.dy) for y in run_c["rows"]]
    gnd = ctle.net(run_c["gnd"])
    lane.add("m4", xa - 0.2, ys[0] - 0.2, xb + 0.2, ys[-1] + 0.2, gnd)
    bus_obst = [(RT.M3, (xa, ys[0] - 0.15, xb, ys[-1] + 0.15), None),
                (RT.M4, (xa - 0.3, ys[0] - 0.3, xb + 0.3, ys[-1] + 0.3), None)]
    for n in dict.fromkeys(x for x in bus_nets if x != gnd):
        lane.notes.setdefault("shields", []).append(
            {"net": n, "gnd": gnd, "layer": "m3", "above": "m4", "x": [xa, xb], "rows": ys, "nets": bus_nets,
             "edge": "bus"})

    # ---------------------------------------------------------------- lane ports
    # promoted: sub-cell pins that lie on the lane's boundary become the lane's ports there
    skip: dict[str, set] = {s.inst: set() for s in subs.values()}
    for n in run_c["nets"]:
        if n != run_c["gnd"]:
            skip[ctle.inst].add(n)
    for n in run_l["nets"]:
        if n != run_l["gnd"]:
            skip[lat.inst].add(n)
    ports = nl.ports
    promoted: set[str] = set()
    lx0 = ctle.region().x0
    for name, layer, x, y, edge, p in ctle.pins():
        lanenet = ctle.net(name)
        if lanenet in ports and edge == "l" and abs(x - lx0) < 1e-6:
            P.pin_on(lane, lanenet, Rect(layer, q(x - 0.15), q(y - 0.15), q(x + 0.15), q(y + 0.15), lanenet),
                     use=gen.SUPPLY_USE.get(lanenet, "signal"))
            promoted.add(lanenet)
    for s in (bias, dcc):
        r = s.region()
        pad = ring_pad * G
        rg = P.ring(lane, Box(snap(r.x0 - pad + 0.085), snap(r.y0 - pad + 0.085),
                              snap(r.x1 + pad - 0.085), snap(r.y1 + pad - 0.085)), "p", "vss")
        del rg
    placed = [s.block(skip[s.inst]) for s in subs.values()]
    for s in (bias, dcc):
        r = s.region()
        pad = ring_pad * G
        pts = B._ring_nodes(snap(r.x0 - pad), snap(r.y0 - pad), snap(r.x1 + pad), snap(r.y1 + pad))
        rb = B.Block(f"{s.inst}_ring", Box(r.x0 - pad - 0.1, r.y0 - pad - 0.1, r.x1 + pad + 0.1, r.y1 + pad + 0.1))
        rb.terms["vss"] = [lambda g, pts=pts: RT.m1_multi_terminal(g, "vss", pts, name="separation ring")]
        placed.append(rb)
    if devices:
        placed.append(spare(lane, sp_x, sp_y))
    nl.missing()
    routed_ports = [p for p in ports if p not in promoted]
    edges = {"out": ("r", 0.3), "outb": ("r", 0.25), "lat_outp": ("r", 0.8), "lat_outn": ("r", 0.75),
             "vdcc": ("r", 0.5), "pd": ("b", 0.5), "dcc_en": ("b", 0.6), "vdd": ("r", 0.9), "vss": ("r", 0.1)}
    # the trim code: each lane pin on the top edge right above the latch's own pin of that net
    gx0 = B.gdown(min(b.box.x0 for b in placed))
    gx1 = B.gup(max(b.box.x1 for b in placed) + 2 * G)
    for name, _, x, _, edge, _ in lat.pins():
        if lat.net(name) in routed_ports and name.startswith("os") and edge == "t":
            edges[lat.net(name)] = ("t", (x - gx0) / (gx1 - gx0))
    pins = {p: [edges.get(p, ("r", 0.5))] for p in routed_ports}
    gen.assemble(lane, nl, placed, pins=pins, margin=(0, 0, 2, 2), skip_ports=tuple(promoted),
                 extra_obstacles=bus_obst)
    for p in ports:
        if not any(pp.name == p for pp in lane.pins):
            raise IbrisError(f"{CELL}: port {p} has no pin")
    return lane
