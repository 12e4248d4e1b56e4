"""Geometry core: a cell is a list of rectangles on named layers, pins, and kit-cell instances.

Coordinates are microns at the API and integers of the 5 nm manufacturing grid inside (`q()`), so
every shape is on grid by construction. `Cell.tcl()` writes the Magic commands that paint the cell.

Layer names (ours -> Magic paint type) are in LAYERS. Contacts are drawn the Magic way: a contact
area (e.g. `v1` >= 0.26 um) that Magic cuts into real vias when it writes GDS.
"""
from __future__ import annotations

from dataclasses import dataclass, field

GRID = 0.005  # um

# our name -> Magic type; the order is the paint order (wells, diffusion, poly, metals, then contacts,
# so a contact painted over its metals stays a contact)
LAYERS = {
    "nwell": "nwell",
    "ndiff": "ndiff", "pdiff": "pdiff", "ptap": "psubdiff", "ntap": "nsubdiff",
    "poly": "poly", "rpoly": "ppolyres",
    "li": "locali", "m1": "metal1", "m2": "metal2", "m3": "metal3", "m4": "metal4",
    "ndc": "ndiffc", "pdc": "pdiffc", "psc": "psubdiffcont", "nsc": "nsubdiffcont",
    "pc": "polycont", "xpc": "xpolycontact",
    "mcon": "viali", "v1": "via1", "v2": "via2", "v3": "via3",
    "mim": "mimcap", "mimcc": "mimcapcontact",
}
ORDER = {name: i for i, name in enumerate(LAYERS)}
METALS = ("li", "m1", "m2", "m3", "m4")


def q(x: float) -> int:
    """Microns -> grid units (5 nm)."""
    return int(round(x / GRID))


def um(n: int) -> float:
    return round(n * GRID, 4)


def snap(x: float) -> float:
    return um(q(x))


def snap_down(x: float) -> float:
    """Largest grid value <= x (for finger widths: never draw more than asked, stay within tolerance)."""
    n = int(x / GRID + 1e-9)
    return um(n)


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    # microns
    @property
    def l(self) -> float: return um(self.x0)
    @property
    def b(self) -> float: return um(self.y0)
    @property
    def r(self) -> float: return um(self.x1)
    @property
    def t(self) -> float: return um(self.y1)
    @property
    def cx(self) -> float: return um((self.x0 + self.x1) // 2)
    @property
    def cy(self) -> float: return um((self.y0 + self.y1) // 2)
    @property
    def w(self) -> float: return um(self.x1 - self.x0)
    @property
    def h(self) -> float: return um(self.y1 - self.y0)

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.layer, self.x0 + q(dx), self.y0 + q(dy), self.x1 + q(dx), self.y1 + q(dy), self.net)

    def overlaps(self, o: "Rect") -> bool:
        return self.x0 < o.x1 and o.x0 < self.x1 and self.y0 < o.y1 and o.y0 < self.y1


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    rect: Rect
    index: int
    use: str = "signal"  # signal | power | ground


@dataclass(frozen=True)
class Use:
    """An instance of a kit cell by reference (e.g. the fixed pnp): cell name, instance name, lower-left."""
    cell: str
    gencell: str
    inst: str
    x: float
    y: float


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def w(self) -> float: return round(self.x1 - self.x0, 4)
    @property
    def h(self) -> float: return round(self.y1 - self.y0, 4)


@dataclass
class Cell:
    name: str
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    uses: list[Use] = field(default_factory=list)
    use_boxes: list[Box] = field(default_factory=list)
    notes: dict = field(default_factory=dict)  # facts for the layout-check script (rings, shields)

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None) -> Rect:
        if layer not in LAYERS:
            raise ValueError(f"unknown layer {layer}")
        a, b, c, d = q(min(x0, x1)), q(min(y0, y1)), q(max(x0, x1)), q(max(y0, y1))
        if a == c or b == d:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0}, {x1}, {y1})")
        r = Rect(layer, a, b, c, d, net)
        self.rects.append(r)
        return r

    def add_rect(self, r: Rect) -> Rect:
        self.rects.append(r)
        return r

    def pin(self, name: str, layer: str, r: Rect, index: int, use: str = "signal") -> Pin:
        p = Pin(name, layer, Rect(layer, r.x0, r.y0, r.x1, r.y1, name), index, use)
        self.pins.append(p)
        return p

    def bbox(self, layers: tuple[str, ...] | None = None) -> Box:
        rs = [r for r in self.rects if layers is None or r.layer in layers]
        xs0 = [r.x0 for r in rs] + [q(b.x0) for b in self.use_boxes]
        ys0 = [r.y0 for r in rs] + [q(b.y0) for b in self.use_boxes]
        xs1 = [r.x1 for r in rs] + [q(b.x1) for b in self.use_boxes]
        ys1 = [r.y1 for r in rs] + [q(b.y1) for b in self.use_boxes]
        return Box(um(min(xs0)), um(min(ys0)), um(max(xs1)), um(max(ys1)))

    def merge(self, other: "Cell", dx: float = 0.0, dy: float = 0.0) -> None:
        self.rects += [r.moved(dx, dy) for r in other.rects]

    def tcl(self) -> str:
        """Magic commands painting this cell into the current edit cell (no load/save)."""
        out = [f"# {self.name}: {len(self.rects)} rectangles, {len(self.pins)} pins, {len(self.uses)} kit instances"]
        for u in self.uses:
            out.append(f"box values {u.x}um {u.y}um {u.x}um {u.y}um")
            out.append(f"magic::gencell sky130::{u.gencell} {u.inst}")  # placed lower-left at the box
        by_layer: dict[str, list[Rect]] = {}
        for r in self.rects:
            by_layer.setdefault(r.layer, []).append(r)
        for layer in sorted(by_layer, key=ORDER.__getitem__):
            t = LAYERS[layer]
            for r in sorted(set(by_layer[layer]), key=lambda r: (r.x0, r.y0, r.x1, r.y1)):
                out.append(f"box values {um(r.x0)}um {um(r.y0)}um {um(r.x1)}um {um(r.y1)}um; paint {t}")
        for p in sorted(self.pins, key=lambda p: p.index):
            r = p.rect
            out.append(f"box values {um(r.x0)}um {um(r.y0)}um {um(r.x1)}um {um(r.y1)}um")
            out.append(f"label {p.name} FreeSans 0.2um 0 0 0 c {LAYERS[p.layer]}")
            out.append(f"port make {p.index}")
            out.append(f"port use {p.use}")
            out.append("port class inout")
        return "\n".join(out) + "\n"
