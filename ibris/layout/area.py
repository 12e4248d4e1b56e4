"""Where a cell's area goes, measured on the drawn geometry (the Cell a generator built, with its notes).

For a leaf cell (every block in its notes):
  blocks   per block (transistor group, resistor array, pnp array): its box; inside the ring the device
           area (diffusion incl. contact columns, gate = poly over diffusion, res_high_po body + heads, the
           pnp cells' boxes), the dummies' share (all terminals on the ring net), and the rest inside the
           ring (m2 tracks, gate bars, spacing, clearance to the ring); the ring band (tap + n-well
           enclosure) is the box outside the ring's inner edge.
  mims     capm area per MIM, and where it sits: over a block (no area of its own) or standalone
           (its plate box counts outside the blocks).
  outside  the bounding box minus the union of the blocks: split on the router's 0.7 um grid into
           channels (cells holding m3/m4 metal: wires, shields, standalone MIMs) and empty space.
For the lane (notes['cells'], the placed cells' regions): each cell's region with the same breakdown of
its blocks, the lane's separation rings (their band outside the cell regions), its own blocks, and the
channels/empty space outside every region.
`python -m ibris.layout area <cell...>` prints it; the layout flow writes it into layout.json ('area').
"""
from __future__ import annotations

import numpy as np

from .geom import GRID, Cell, q

RES = 0.1          # raster (um) for unions
PITCH = 0.7        # router grid: a channel cell
DIFF = ("ndiff", "pdiff", "ndc", "pdc")


def _ibox(b) -> tuple[int, int, int, int]:
    return q(b[0]), q(b[1]), q(b[2]), q(b[3])


def _inside(r, b) -> bool:
    return r.x0 >= b[0] and r.x1 <= b[2] and r.y0 >= b[1] and r.y1 <= b[3]


def _a(x0, y0, x1, y1) -> float:
    return max(0, x1 - x0) * max(0, y1 - y0) * GRID * GRID


def _union_area(boxes, frame) -> tuple[float, np.ndarray]:
    """Area of the union of integer boxes inside frame (raster RES), and the raster."""
    k = int(round(RES / GRID))
    fx0, fy0, fx1, fy1 = frame
    nx, ny = (fx1 - fx0) // k + 1, (fy1 - fy0) // k + 1
    m = np.zeros((nx, ny), bool)
    for x0, y0, x1, y1 in boxes:
        m[max(0, (x0 - fx0) // k):max(0, (x1 - fx0 + k - 1) // k), max(0, (y0 - fy0) // k):max(0, (y1 - fy0 + k - 1) // k)] = True
    return float(m.sum()) * RES * RES, m


def _xsect(a: list, b: list) -> float:
    """Summed pairwise overlap area of two rect lists (a's rects do not overlap each other)."""
    if not a or not b:
        return 0.0
    A = np.array([(r.x0, r.y0, r.x1, r.y1) for r in a], dtype=np.int64)
    tot = 0
    for r in b:
        w = np.minimum(A[:, 2], r.x1) - np.maximum(A[:, 0], r.x0)
        h = np.minimum(A[:, 3], r.y1) - np.maximum(A[:, 1], r.y0)
        tot += int(np.sum(np.where((w > 0) & (h > 0), w * h, 0)))
    return tot * GRID * GRID


def _block(cell: Cell, b: dict, rects_by_layer: dict, rings: list) -> dict:
    box = _ibox(b["box"])
    area = _a(*box)
    ring = None
    for rg in rings:            # the block's own ring: the largest whose outer edge lies inside the box
        o = _ibox(rg["outer"])
        if o[0] >= box[0] - 1 and o[1] >= box[1] - 1 and o[2] <= box[2] + 1 and o[3] <= box[3] + 1:
            if ring is None or _a(*o) > _a(*_ibox(ring["outer"])):
                ring = rg
    inner = _ibox(ring["inner"]) if ring else box
    sel = {L: [r for r in rs if _inside(r, box)] for L, rs in rects_by_layer.items()}
    out = {"name": b["name"], "kind": b["kind"], "w_um": round((box[2] - box[0]) * GRID, 2),
           "h_um": round((box[3] - box[1]) * GRID, 2), "box_um2": round(area, 1),
           "ring_band_um2": round(area - _a(*inner), 1)}
    net = b.get("ring")
    if b["kind"] in ("n", "p"):
        diff = [r for L in DIFF for r in sel.get(L, [])]
        dd = [r for L in ("ndiff", "pdiff") for r in sel.get(L, [])]
        polys = sel.get("poly", [])
        dpoly = [p for p in polys if p.net == net]
        ddiff = [d for d in dd if any(d.overlaps(p) for p in dpoly)]
        dev = sum(_a(r.x0, r.y0, r.x1, r.y1) for r in dd)
        out["device_um2"] = round(dev, 1)
        out["gate_um2"] = round(_xsect(dd, polys), 1)
        out["dummy_um2"] = round(sum(_a(r.x0, r.y0, r.x1, r.y1) for r in ddiff), 1)
        del diff
    elif b["kind"] == "res":
        heads = sel.get("xpc", [])
        bodies = sel.get("rpoly", [])
        dum_x = {r.x0 for r in heads if r.net == net}
        dev = sum(_a(r.x0, r.y0, r.x1, r.y1) for r in heads + bodies)
        out["device_um2"] = round(dev, 1)
        out["body_um2"] = round(sum(_a(r.x0, r.y0, r.x1, r.y1) for r in bodies), 1)
        out["dummy_um2"] = round(sum(_a(r.x0, r.y0, r.x1, r.y1) for r in heads + bodies if r.x0 in dum_x), 1)
    else:       # pnp: the kit cells' boxes
        dev = sum((u.x1 - u.x0) * (u.y1 - u.y0) for u in cell.use_boxes
                  if q(u.x0) >= box[0] and q(u.x1) <= box[2] and q(u.y0) >= box[1] and q(u.y1) <= box[3])
        out["device_um2"] = round(dev, 1)
        out["dummy_um2"] = 0.0
    out["in_block_other_um2"] = round(_a(*inner) - out["device_um2"], 1)
    return out


def breakdown(cell: Cell, region: tuple[float, float, float, float] | None = None, prefix: str = "") -> dict:
    """The area breakdown of a leaf cell (or of one placed cell's region inside the lane: its blocks are
    those named `prefix`...)."""
    bb = cell.bbox()
    frame = _ibox(region) if region else (q(bb.x0), q(bb.y0), q(bb.x1), q(bb.y1))
    rects_by_layer: dict[str, list] = {}
    for r in cell.rects:
        if r.layer in DIFF + ("poly", "xpc", "rpoly"):
            rects_by_layer.setdefault(r.layer, []).append(r)
    rings = cell.notes.get("rings", [])
    blocks = [b for b in cell.notes.get("blocks", []) if b["name"].startswith(prefix)
              and _inside_box(_ibox(b["box"]), frame)]
    rows = [_block(cell, b, rects_by_layer, rings) for b in blocks]
    total = _a(*frame)
    used, mask = _union_area([_ibox(b["box"]) for b in blocks], frame)
    mims = []
    for m in cell.notes.get("mims", []):
        c = _ibox(m)
        if not _inside_box(c, frame):
            continue
        cx, cy = (c[0] + c[2]) // 2, (c[1] + c[3]) // 2
        over = next((b["name"] for b in blocks if _ibox(b["box"])[0] <= cx <= _ibox(b["box"])[2]
                     and _ibox(b["box"])[1] <= cy <= _ibox(b["box"])[3]), None)
        mims.append({"capm_um2": round(_a(*c), 1), "over": over or "standalone",
                     "plate_um2": round(_a(c[0] - q(0.2), c[1] - q(0.2), c[2] + q(0.2), c[3] + q(0.2)), 1)})
    chan, empty = _outside(cell, frame, mask)
    agg = {k: round(sum(r[k] for r in rows), 1) for k in ("box_um2", "device_um2", "dummy_um2", "ring_band_um2",
                                                           "in_block_other_um2")}
    return {"area_um2": round(total, 1), "blocks_um2": round(used, 1), "blocks": rows,
            "blocks_sum": agg,
            "by_kind_um2": {k: round(sum(r["box_um2"] for r in rows if r["kind"] == k), 1)
                            for k in ("n", "p", "res", "pnp") if any(r["kind"] == k for r in rows)},
            "gate_um2": round(sum(r.get("gate_um2", 0) for r in rows), 1),
            "mim_capm_um2": round(sum(m["capm_um2"] for m in mims), 1),
            "mim_over_blocks_um2": round(sum(m["capm_um2"] for m in mims if m["over"] != "standalone"), 1),
            "mim_standalone_plate_um2": round(sum(m["plate_um2"] for m in mims if m["over"] == "standalone"), 1),
            "channels_um2": round(chan, 1), "empty_um2": round(empty, 1),
            "device_density": round(agg["device_um2"] / total, 3) if total else 0.0}


def _inside_box(a, b) -> bool:
    return a[0] >= b[0] - 1 and a[1] >= b[1] - 1 and a[2] <= b[2] + 1 and a[3] <= b[3] + 1


def _outside(cell: Cell, frame, used: np.ndarray) -> tuple[float, float]:
    """Area outside the blocks split into channel cells (PITCH squares holding m3/m4) and empty ones."""
    k = int(round(RES / GRID))
    fx0, fy0, fx1, fy1 = frame
    metal = np.zeros_like(used)
    for r in cell.rects:
        if r.layer in ("m3", "m4", "v3", "mim") and r.x1 > fx0 and r.x0 < fx1 and r.y1 > fy0 and r.y0 < fy1:
            metal[max(0, (r.x0 - fx0) // k):max(0, (r.x1 - fx0 + k - 1) // k),
                  max(0, (r.y0 - fy0) // k):max(0, (r.y1 - fy0 + k - 1) // k)] = True
    c = int(round(PITCH / RES))
    nx, ny = used.shape
    px, py = -nx % c, -ny % c
    free = np.pad(~used, ((0, px), (0, py)))
    met = np.pad(metal, ((0, px), (0, py))) & free
    shape = (free.shape[0] // c, c, free.shape[1] // c, c)
    nfree = free.reshape(shape).sum(axis=(1, 3))
    hot = met.reshape(shape).any(axis=(1, 3))
    a = RES * RES
    return float(nfree[hot].sum()) * a, float(nfree[~hot].sum()) * a


def lane_breakdown(cell: Cell) -> dict:
    """The lane: each placed cell's region (its own breakdown), the lane's separation rings and blocks,
    channels and empty space outside every region."""
    bb = cell.bbox()
    frame = (q(bb.x0), q(bb.y0), q(bb.x1), q(bb.y1))
    total = _a(*frame)
    cells = cell.notes.get("cells", {})
    out_cells = {}
    regions = []
    for inst, c in cells.items():
        reg = tuple(c["region"])
        regions.append(_ibox(reg))
        out_cells[inst] = {"cell": c["cell"], **breakdown(cell, reg, prefix=f"{inst}/")}
    sep = []
    for rg in cell.notes.get("rings", []):
        o = _ibox(rg["outer"])
        if any(_inside_box(o, r) for r in regions):
            continue
        inside = [r for r in regions if _inside_box(r, o)]
        if inside:
            sep.append({"around": [i for i, c in cells.items() if _inside_box(_ibox(tuple(c["region"])), o)],
                        "band_um2": round(_a(*o) - sum(_a(*r) for r in inside), 1)})
    own = [b for b in cell.notes.get("blocks", []) if "/" not in b["name"]]
    reg_area = sum(_a(*r) for r in regions)
    sep_area = sum(s["band_um2"] for s in sep)
    own_area = sum(_a(*_ibox(b["box"])) for b in own)
    _, mask = _union_area(regions + [_ibox(rg["outer"]) for rg in cell.notes.get("rings", [])
                                     if not any(_inside_box(_ibox(rg["outer"]), r) for r in regions)]
                          + [_ibox(b["box"]) for b in own], frame)
    chan, empty = _outside(cell, frame, mask)
    sums = {k: round(sum(v["blocks_sum"][k] for v in out_cells.values()), 1)
            for k in ("box_um2", "device_um2", "dummy_um2", "ring_band_um2", "in_block_other_um2")}
    return {"area_um2": round(total, 1), "cells": out_cells, "cell_regions_um2": round(reg_area, 1),
            "separation_rings": sep, "separation_rings_um2": round(sep_area, 1),
            "own_blocks_um2": round(own_area, 1), "channels_um2": round(chan, 1), "empty_um2": round(empty, 1),
            "blocks_sum": sums,
            "gate_um2": round(sum(v["gate_um2"] for v in out_cells.values()), 1),
            "mim_capm_um2": round(sum(v["mim_capm_um2"] for v in out_cells.values()), 1),
            "device_density": round(sums["device_um2"] / total, 3) if total else 0.0}


def of(cell: Cell) -> dict:
    return lane_breakdown(cell) if cell.notes.get("cells") else breakdown(cell)


def table(name: str, a: dict) -> str:
    """A readable table of a breakdown (um2 and share of the cell's area)."""
    tot = a["area_um2"]
    pct = lambda v: f"{v:9.1f} {100 * v / tot:5.1f} %"  # noqa: E731
    lines = [f"{name}: {tot:.1f} um2 = {tot * 1e-6:.4f} mm2 (device density {a['device_density']:.3f})"]
    if "cells" in a:
        for inst, c in a["cells"].items():
            lines.append(f"  region {inst} ({c['cell']}): {pct(c['area_um2'])}   blocks {c['blocks_um2']:.0f}, "
                         f"devices {c['blocks_sum']['device_um2']:.0f}, channels {c['channels_um2']:.0f}, "
                         f"empty {c['empty_um2']:.0f}")
        lines.append(f"  separation rings (band outside the regions): {pct(a['separation_rings_um2'])}")
        lines.append(f"  lane's own blocks: {pct(a['own_blocks_um2'])}")
        lines.append(f"  lane channels (m3/m4 outside the regions): {pct(a['channels_um2'])}")
        lines.append(f"  lane empty space: {pct(a['empty_um2'])}")
        s = a["blocks_sum"]
        lines.append(f"  all blocks: {pct(s['box_um2'])}: devices {s['device_um2']:.0f} (dummies "
                     f"{s['dummy_um2']:.0f}), rings {s['ring_band_um2']:.0f}, tracks/bars/spacing "
                     f"{s['in_block_other_um2']:.0f}; gate area {a['gate_um2']:.0f}; MIM capm {a['mim_capm_um2']:.0f}")
        return "\n".join(lines)
    lines.append(f"  {'block':14s} {'kind':4s} {'w x h um':>13s} {'box um2':>8s} {'device':>7s} {'dummy':>6s} "
                 f"{'ring':>6s} {'tracks+sp':>9s}")
    for b in sorted(a["blocks"], key=lambda b: -b["box_um2"]):
        lines.append(f"  {b['name']:14s} {b['kind']:4s} {b['w_um']:6.1f}x{b['h_um']:6.1f} {b['box_um2']:8.0f} "
                     f"{b['device_um2']:7.0f} {b['dummy_um2']:6.0f} {b['ring_band_um2']:6.0f} "
                     f"{b['in_block_other_um2']:9.0f}")
    s = a["blocks_sum"]
    lines.append(f"  blocks (union) {pct(a['blocks_um2'])}: devices {s['device_um2']:.0f} (dummies {s['dummy_um2']:.0f}), "
                 f"rings {s['ring_band_um2']:.0f}, tracks/bars/spacing {s['in_block_other_um2']:.0f}")
    lines.append(f"  MIMs: capm {a['mim_capm_um2']:.0f} um2, over blocks {a['mim_over_blocks_um2']:.0f}, "
                 f"standalone plates {a['mim_standalone_plate_um2']:.0f}")
    lines.append(f"  channels (m3/m4 outside blocks): {pct(a['channels_um2'])}")
    lines.append(f"  empty space: {pct(a['empty_um2'])}")
    return "\n".join(lines)


RES_W = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


def device_sizes(cell_name: str) -> list[tuple[float, str, str, str]]:
    """(area um2, kind, device, size) of every device of a cell from its schematic with the sizes resolved:
    mos W*L (gate), res_high_po W*L (body), MIM W*L (capm); the sizes set the area the layout starts from."""
    from .. import netlist as NL
    from . import cells, gen, resolve
    src = cells.find(cell_name)
    params = resolve.read_params(*src.params) if src.params else {}
    nl = gen.Netlist(NL.ensure(cell_name, "lvs") if src.params else src.schematic, cell_name, params)
    out = []
    for name, (nodes, model, p) in nl.dev.items():
        if "fet" in model:
            out.append((float(p["w"]) * float(p["l"]), "mos", name, f"W={float(p['w']):g} L={float(p['l']):g}"))
        elif "res_high_po" in model:
            k = model.rsplit("_", 1)[-1]
            out.append((RES_W.get(k, 0.0) * float(p["l"]), "res", name, f"{k} L={float(p['l']):g}"))
        elif "cap_mim" in model:
            out.append((float(p["w"]) * float(p["l"]), "mim", name, f"{float(p['w']):g} x {float(p['l']):g}"))
    return sorted(out, reverse=True)


def sizes_table(cells_: list[str], top: int = 25) -> str:
    rows = [(a, c, k, n, s) for c in cells_ for a, k, n, s in device_sizes(c)]
    tot: dict[tuple[str, str], float] = {}
    for a, c, k, _, _ in rows:
        tot[(c, k)] = tot.get((c, k), 0.0) + a
    lines = ["device area from the sizes (mos W*L, res_high_po W*L body, MIM W*L), um2:",
             f"  {'cell':12s} {'mos':>8s} {'res':>8s} {'mim':>8s}"]
    for c in cells_:
        lines.append(f"  {c:12s} " + " ".join(f"{tot.get((c, k), 0.0):8.0f}" for k in ("mos", "res", "mim")))
    lines.append(f"  {'total':12s} " + " ".join(f"{sum(v for (c, kk), v in tot.items() if kk == k):8.0f}"
                                                for k in ("mos", "res", "mim")))
    lines.append(f"  the {top} largest:")
    for a, c, k, n, s in sorted(rows, reverse=True)[:top]:
        lines.append(f"    {a:7.0f}  {c:11s} {n:8s} {k:4s} {s}")
    return "\n".join(lines)
