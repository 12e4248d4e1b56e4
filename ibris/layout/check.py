"""Layout check: read the drawn layout (the Magic .mag, geometry only, no net names) and assert that
  - every transistor gate is enclosed by a tap ring of its substrate type (p+ tap around nfets, n+ tap
    around pfets): on a 0.1 um raster, the gate cannot reach the cell's edge without crossing tap;
  - each net named in `shielded` (a port) leaves the cell on a wire with metal of the same layer on both
    sides (within 0.5 um, along >= 90 % of it) and metal of the layer above over >= 90 % of it.
A removed ring side or shield makes it fail (tests plant both).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import ndimage

from ..errors import IbrisError

PTAP = {"psubdiff", "psubdiffcont"}
NTAP = {"nsubdiff", "nsubdiffcont"}
NGATE = {"nmos"}
PGATE = {"pmos"}
ABOVE = {"metal1": "metal2", "metal2": "metal3", "metal3": "metal4", "metal4": "metal5"}
# the types that are metal on a plane (a contact is metal on both planes it joins)
PLANE = {"metal1": {"metal1", "viali", "via1"}, "metal2": {"metal2", "via1", "via2"},
         "metal3": {"metal3", "via2", "via3"}, "metal4": {"metal4", "via3", "via4", "mimcapcontact"},
         "metal5": {"metal5", "via4"}}


@dataclass
class Mag:
    unit: float                                  # um per .mag unit
    rects: dict[str, list[tuple[int, int, int, int]]]
    labels: list[tuple[str, str, tuple[int, int, int, int]]]  # (text, layer, rect)


def read_mag(path: Path) -> Mag:
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise IbrisError(f"{path}: cannot read layout: {e}") from None
    unit = 0.01
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    if m:
        unit = 0.01 * int(m.group(1)) / int(m.group(2))
    rects: dict[str, list] = {}
    labels = []
    layer = None
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3].strip()
            continue
        tok = line.split()
        if tok and tok[0] == "rect" and layer:
            rects.setdefault(layer, []).append(tuple(int(v) for v in tok[1:5]))
        elif tok and tok[0] in ("rlabel", "flabel") and layer == "labels":
            lay = tok[1]
            k = 3 if tok[2] == "s" else 2          # flabel may carry a sticky flag
            xy = tuple(int(v) for v in tok[k:k + 4])
            labels.append((tok[-1], lay, xy))
    return Mag(unit, rects, labels)


def _raster(m: Mag, layers: set[str], box, res: float) -> np.ndarray:
    x0, y0, x1, y1 = box
    s = res / m.unit
    nx, ny = int((x1 - x0) / s) + 3, int((y1 - y0) / s) + 3
    a = np.zeros((nx, ny), dtype=bool)
    for lay in layers:
        for (l, b, r, t) in m.rects.get(lay, []):
            i0, i1 = int((l - x0) / s) + 1, int(np.ceil((r - x0) / s)) + 1
            j0, j1 = int((b - y0) / s) + 1, int(np.ceil((t - y0) / s)) + 1
            a[i0:i1, j0:j1] = True
    return a


def rings(m: Mag, res: float = 0.1) -> list[str]:
    """Errors: gates that are not enclosed by a tap of their kind."""
    allr = [r for rs in m.rects.values() for r in rs]
    if not allr:
        return ["empty layout"]
    box = (min(r[0] for r in allr), min(r[1] for r in allr), max(r[2] for r in allr), max(r[3] for r in allr))
    s = res / m.unit
    errs = []
    for gates, taps, what in ((NGATE, PTAP, "nfet gate not enclosed by a p+ tap ring"),
                              (PGATE, NTAP, "pfet gate not enclosed by an n+ tap ring")):
        gs = [g for lay in gates for g in m.rects.get(lay, [])]
        if not gs:
            continue
        wall = _raster(m, taps, box, res)
        lab, _ = ndimage.label(~wall)
        outside = set(np.unique(np.concatenate([lab[0, :], lab[-1, :], lab[:, 0], lab[:, -1]]))) - {0}
        bad = 0
        for (l, b, r, t) in gs:
            i = int(((l + r) / 2 - box[0]) / s) + 1
            j = int(((b + t) / 2 - box[1]) / s) + 1
            if lab[i, j] in outside:
                bad += 1
                if bad <= 3:
                    errs.append(f"{what} at ({(l + r) / 2 * m.unit:.2f}, {(b + t) / 2 * m.unit:.2f}) um")
        if bad > 3:
            errs.append(f"... {bad} such gates in all")
    return errs


def shields(m: Mag, nets: list[str], gap: float = 0.5, cover: float = 0.9) -> list[str]:
    """Errors: a named output whose wire to the cell edge lacks metal on both sides or above."""
    errs = []
    g = gap / m.unit
    for net in nets:
        pins = [(lay, r) for text, lay, r in m.labels if text == net]
        if not pins:
            errs.append(f"{net}: no pin label")
            continue
        lay, (pl, pb, pr, pt) = pins[0]
        # the longest wire on the pin's layer that touches the pin
        wires = [w for w in m.rects.get(lay, []) if w[0] <= pr and w[2] >= pl and w[1] <= pt and w[3] >= pb]
        if not wires:
            errs.append(f"{net}: no {lay} wire at the pin")
            continue
        w = max(wires, key=lambda w: max(w[2] - w[0], w[3] - w[1]))
        horiz = (w[2] - w[0]) >= (w[3] - w[1])
        length = (w[2] - w[0]) if horiz else (w[3] - w[1])
        same = [r for t in PLANE.get(lay, {lay}) for r in m.rects.get(t, [])]

        def covered(side: int) -> float:
            tot = 0
            for o in same:
                if o == w:
                    continue
                if horiz:
                    near = (o[1] >= w[3] and o[1] - w[3] <= g) if side > 0 else (o[3] <= w[1] and w[1] - o[3] <= g)
                    if near:
                        tot += max(0, min(o[2], w[2]) - max(o[0], w[0]))
                else:
                    near = (o[0] >= w[2] and o[0] - w[2] <= g) if side > 0 else (o[2] <= w[0] and w[0] - o[2] <= g)
                    if near:
                        tot += max(0, min(o[3], w[3]) - max(o[1], w[1]))
            return tot / length

        for side, name in ((1, "above/right"), (-1, "below/left")):
            if covered(side) < cover:
                errs.append(f"{net}: no {lay} shield line on the {name} side of its output wire")
        up = [r for t in PLANE.get(ABOVE.get(lay, ""), set()) for r in m.rects.get(t, [])]
        area = sum(max(0, min(o[2], w[2]) - max(o[0], w[0])) * max(0, min(o[3], w[3]) - max(o[1], w[1])) for o in up)
        if area < cover * (w[2] - w[0]) * (w[3] - w[1]):
            errs.append(f"{net}: no {ABOVE.get(lay)} over its output wire")
    return errs


def _cover(m: Mag, plane: str, y: float, x0: float, x1: float) -> float:
    """Fraction of the horizontal line y, x0..x1 (um) that lies on metal of `plane`."""
    yy = y / m.unit
    a, b = x0 / m.unit, x1 / m.unit
    spans = sorted((max(r[0], a), min(r[2], b)) for t in PLANE[plane] for r in m.rects.get(t, [])
                   if r[1] <= yy <= r[3] and r[2] > a and r[0] < b)
    tot, cur = 0.0, a
    for lo, hi in spans:
        lo = max(lo, cur)
        if hi > lo:
            tot += hi - lo
            cur = hi
    return tot / (b - a) if b > a else 0.0


def runs(m: Mag, notes: list[dict], cover: float = 0.9) -> list[str]:
    """Errors: a shielded run the generator drew (its rows and x range from the layout's notes) that
    lacks, in the drawn geometry, its signal line, a metal line on each side, or metal above."""
    errs = []
    above = {"metal3": "metal4", "m3": "metal4"}
    for s in notes:
        if "rows" not in s:
            continue
        lay = {"m3": "metal3", "m4": "metal4"}.get(s.get("layer", "m3"), s.get("layer"))
        up = above.get(lay, ABOVE.get(lay))
        x0, x1 = s["x"]
        rows, nets = s["rows"], s["nets"]
        for k, net in enumerate(nets):
            if net != s["net"]:
                continue
            where = f"{net} ({s.get('edge', '?')} run at x {x0:.1f}..{x1:.1f}, y {rows[k]:.2f})"
            if _cover(m, lay, rows[k], x0, x1) < cover:
                errs.append(f"{where}: its {lay} line is not there")
            for kk, side in ((k - 1, "below"), (k + 1, "above")):
                if not (0 <= kk < len(rows)) or _cover(m, lay, rows[kk], x0, x1) < cover:
                    errs.append(f"{where}: no {lay} shield line {side} it")
            if _cover(m, up, rows[k], x0, x1) < cover:
                errs.append(f"{where}: no {up} over it")
    return errs


def check(mag: Path, shielded: list[str], notes: list[dict] | None = None) -> list[str]:
    m = read_mag(mag)
    return rings(m) + shields(m, shielded) + runs(m, notes or [])
