#!/usr/bin/env python3
"""Bootstrap a label-connected xschem schematic (.sch) and a box symbol (.sym) from a SPICE subcircuit.

Used once per cell to enter a topology drafted in SPICE; from then on the .sch is the cell's source of
truth (edited in xschem, netlisted by `make netlist` into build/netlist/). Kit devices become kit symbols
(sky130_fd_pr/*.sym) with a lab_pin on every terminal; instances of the project's own cells become their
symbols (<cell>/<cell>.sym, found through design/xschemrc). SPICE comment blocks become text on the sheet,
so the reasons written beside the devices stay with them.

    python tools/spice2sch.py CELL.spice OUT_DIR [--in a,b] [--out c,d] [--sym]
"""
from __future__ import annotations

import argparse
import re
from pathlib import Path

# kit symbol, terminal offsets in SPICE pin order, rotation; offsets measured from the kit's .sym files
KIT = {
    "nfet_01v8": ("sky130_fd_pr/nfet_01v8.sym", [(20, -30), (-20, 0), (20, 30), (20, 0)], 0),
    "pfet_01v8": ("sky130_fd_pr/pfet_01v8.sym", [(20, 30), (-20, 0), (20, -30), (20, 0)], 0),
    "cap_mim_m3_1": ("sky130_fd_pr/cap_mim_m3_1.sym", [(0, -30), (0, 30)], 0),
    "res": (None, [(0, -30), (0, 30), (20, 0)], 2),          # rotated 180: P on top, M below, body right
    "pnp": ("sky130_fd_pr/pnp_05v5.sym", [(20, 30), (-20, 0), (20, -30)], 0),  # C B E
}
DX, DY, PER_ROW = 260, 240, 8


def parse(path: Path):
    lines, comments = [], []
    for raw in path.read_text().splitlines():
        s = raw.rstrip()
        if s.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + s[1:], lines[-1][1])
        elif s.strip().startswith("*"):
            comments.append(s.strip().lstrip("*").strip())
        elif s.strip():
            lines.append((s.strip(), list(comments)))
            comments = []
    name = ports = None
    devs, pending = [], []
    for text, com in lines:
        tok = text.split()
        low = tok[0].lower()
        if low == ".subckt":
            name, ports = tok[1], [t for t in tok[2:] if "=" not in t]
        elif low == ".ends":
            break
        elif low.startswith("x") and name:
            pos = [t for t in tok[1:] if "=" not in t]
            params = [t for t in tok[1:] if "=" in t]
            devs.append((tok[0], pos[:-1], pos[-1], params, com))
    if not name:
        raise SystemExit(f"{path}: no .subckt")
    return name, ports, devs


def esc(v: str) -> str:
    return v.replace("{", "\\{").replace("}", "\\}")


def device(inst, nodes, model, params, x, y, cells: dict):
    """Lines of one instance and its labels."""
    short = inst[1:] if inst.upper().startswith("X") else inst
    p = dict(t.split("=", 1) for t in params)
    if model.startswith("sky130_fd_pr__"):
        m = model[len("sky130_fd_pr__"):]
        if m.startswith("res_high_po"):
            sym, offs, rot = f"sky130_fd_pr/{m}.sym", KIT["res"][1], 2
            props = f"name={short} L={esc(p['L'])} model={m} spiceprefix=X mult=1"
        elif m.startswith("pnp_05v5"):
            sym, offs, rot = KIT["pnp"][0], KIT["pnp"][1], 0
            props = f"name={short} model={m} m=1 spiceprefix=X"
        elif m == "cap_mim_m3_1":
            sym, offs, rot = KIT[m][0], KIT[m][1], 0
            props = (f"name={short} W={esc(p['W'])} L={esc(p['L'])} MF={esc(p.get('MF', '1'))} "
                     f"model=cap_mim_m3_1 spiceprefix=X")
        elif m in ("nfet_01v8", "pfet_01v8"):
            sym, offs, rot = KIT[m][0], KIT[m][1], 0
            props = (f"name={short} W={esc(p['W'])} L={esc(p['L'])} nf={esc(p.get('nf', '1'))} mult=1 "
                     f"model={m} spiceprefix=X")
        else:
            raise SystemExit(f"{inst}: unsupported kit model {model}")
    else:
        if model not in cells:
            raise SystemExit(f"{inst}: unknown cell {model} (give --cells DIR)")
        sym, offs, rot = f"{model}/{model}.sym", cells[model], 0
        props = f"name={inst.lower() if inst[0] in 'Xx' else inst}"
    if len(offs) != len(nodes):
        raise SystemExit(f"{inst}: {len(nodes)} nodes for a symbol with {len(offs)} pins")
    out = [f"C {{{sym}}} {x} {y} {rot} 0 {{{props}}}"]
    for (dx, dy), net in zip(offs, nodes):
        side = "0 1" if dx >= 0 else "0 0"
        out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} {side} {{name=l_{short}_{dx}_{dy} sig_type=std_logic lab={net}}}")
    return out


def sym_pins(ports, ins, outs):
    """Box symbol: inputs left, outputs right, vdd top, vss bottom, other inouts right. -> [(name,x,y,dir)]"""
    left = [p for p in ports if p in ins]
    right = [p for p in ports if p in outs or (p not in ins and p not in ("vdd", "vss"))]
    h = 20 * max(len(left), len(right), 4) + 40
    pins = []
    for i, p in enumerate(left):
        pins.append((p, -160, -h // 2 + 40 + 20 * i, "in"))
    for i, p in enumerate(right):
        pins.append((p, 160, -h // 2 + 40 + 20 * i, "out" if p in outs else "inout"))
    if "vdd" in ports:
        pins.append(("vdd", 0, -h // 2 - 20, "inout"))
    if "vss" in ports:
        pins.append(("vss", 0, h // 2 + 20, "inout"))
    order = {p: i for i, p in enumerate(ports)}
    return sorted(pins, key=lambda t: order[t[0]]), h


def write_sym(path: Path, ports, ins, outs):
    pins, h = sym_pins(ports, ins, outs)
    y0, y1 = -h // 2, h // 2
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
           f"L 4 -120 {y0} 120 {y0} {{}}", f"L 4 120 {y0} 120 {y1} {{}}", f"L 4 120 {y1} -120 {y1} {{}}",
           f"L 4 -120 {y1} -120 {y0} {{}}", f"T {{@symname}} -50 {y0 + 4} 0 0 0.3 0.3 {{}}",
           f"T {{@name}} 125 {y0 - 20} 0 0 0.2 0.2 {{}}"]
    for n, (p, x, y, d) in enumerate(pins, 1):
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d} pinnumber={n}}}")
        if x < 0:
            out += [f"L 7 {x} {y} -120 {y} {{}}", f"T {{{p}}} -115 {y - 6} 0 0 0.2 0.2 {{}}"]
        elif x > 0:
            out += [f"L 7 120 {y} {x} {y} {{}}", f"T {{{p}}} 115 {y - 6} 0 1 0.2 0.2 {{}}"]
        else:
            yy = y0 if y < 0 else y1
            out += [f"L 7 0 {y} 0 {yy} {{}}", f"T {{{p}}} 4 {yy + (2 if y < 0 else -14)} 0 0 0.2 0.2 {{}}"]
    path.write_text("\n".join(out) + "\n")


def read_sym_pins(path: Path) -> list[tuple[int, int]]:
    """Pin coordinates of a project symbol, in pin-number (= subckt port) order."""
    pins = []
    for line in path.read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) .*pinnumber=(\d+)", line)
        if m:
            x = (float(m[1]) + float(m[3])) / 2
            y = (float(m[2]) + float(m[4])) / 2
            pins.append((int(m[6]), (int(round(x)), int(round(y)))))
    return [xy for _, xy in sorted(pins)]


def write_sch(path: Path, name, ports, devs, ins, outs, cells, title):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{{title}}} -200 -300 0 0 0.8 0.8 {{}}",
           "T {Connectivity is by net label: every terminal carries a lab_pin with its net name. "
           "This schematic is the cell's topology source.} -200 -250 0 0 0.4 0.4 {}"]
    for i, p in enumerate(ports):
        sym = "ipin.sym" if p in ins else "opin.sym" if p in outs else "iopin.sym"
        out.append(f"C {{{sym}}} -160 {-180 + 40 * i + 400} 0 0 {{name=p{i + 1} lab={p}}}")
    x0, y = 200, 0
    col = 0
    for inst, nodes, model, params, com in devs:
        if com and col:
            col, y = 0, y + DY
        if com:
            out.append(f"T {{{esc(chr(10).join(c for c in com if c.strip('- ')))}}} {x0} {y - 60 - 14 * max(0, len(com) - 3)} 0 0 0.3 0.3 {{layer=4}}")
            y += 14 * max(0, len(com) - 3)
        out += device(inst, nodes, model, params, x0 + DX * col, y + 60, cells)
        col += 1
        if col == PER_ROW:
            col, y = 0, y + DY
    path.write_text("\n".join(out) + "\n")


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("spice", type=Path)
    ap.add_argument("outdir", type=Path)
    ap.add_argument("--in", dest="ins", default="")
    ap.add_argument("--out", dest="outs", default="")
    ap.add_argument("--cells", type=Path, default=None, help="design/ (for symbols of instanced cells)")
    ap.add_argument("--title", default=None)
    a = ap.parse_args()
    name, ports, devs = parse(a.spice)
    ins, outs = set(filter(None, a.ins.split(","))), set(filter(None, a.outs.split(",")))
    cells = {}
    if a.cells:
        for sym in a.cells.glob("*/*.sym"):
            cells[sym.stem] = read_sym_pins(sym)
    a.outdir.mkdir(parents=True, exist_ok=True)
    write_sym(a.outdir / f"{name}.sym", ports, ins, outs)
    write_sch(a.outdir / f"{name}.sch", name, ports, devs, ins, outs, cells, a.title or name)
    print(f"wrote {a.outdir / name}.sch and .sym ({len(devs)} instances)")


if __name__ == "__main__":
    main()
