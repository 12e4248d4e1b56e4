"""Planted layout faults shared by the layout tests (tests/test_layout_*.py)."""
from __future__ import annotations

from ibris.layout.geom import Rect


def bridge(rects: list[Rect], a: str, b: str) -> Rect | None:
    """The shortest 0.3 um bar joining a wire of net a to a wire of net b on one layer (m3 or m4) that
    touches no other net's shape on that layer."""
    w = 60  # grid units: 0.3 um
    cands = []
    for layer in ("m3", "m4"):
        ra = [r for r in rects if r.layer == layer and r.net == a]
        rb = [r for r in rects if r.layer == layer and r.net == b]
        for p in ra:
            for q in rb:
                lo, hi = max(p.x0, q.x0), min(p.x1, q.x1)
                if hi - lo >= w:        # one above the other: a vertical bar
                    y0, y1 = sorted((p.y0 + p.y1, q.y0 + q.y1))
                    for x in range(lo, hi - w + 1, 140):
                        cands.append((y1 - y0, Rect(layer, x, y0 // 2, x + w, y1 // 2, "short")))
                lo, hi = max(p.y0, q.y0), min(p.y1, q.y1)
                if hi - lo >= w:        # side by side: a horizontal bar
                    x0, x1 = sorted((p.x0 + p.x1, q.x0 + q.x1))
                    for y in range(lo, hi - w + 1, 140):
                        cands.append((x1 - x0, Rect(layer, x0 // 2, y, x1 // 2, y + w, "short")))
    cands.sort(key=lambda c: c[0])
    for _, bar in cands[:2000]:
        if not any(o.layer == bar.layer and o.net not in (a, b) and bar.overlaps(o) for o in rects):
            return bar
    return None
