"""Numeric schematic netlists for LVS and for the layout generators.

The cells' SPICE uses {ctle_*} expressions whose values are the `.param` lines of design/params.spice.
netgen cannot evaluate them, so `resolve()` writes the subcircuit with every {expr} replaced by its
number (and `read_params()` gives the generators the same numbers: one source for both sides).
"""
from __future__ import annotations

import ast
import math
import operator
import re
from pathlib import Path

from ..errors import IbrisError

_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}
_FUNCS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "int": int, "round": round}
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


def number(text: str) -> float | None:
    m = _NUM.match(text.strip())
    if not m:
        return None
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def evaluate(expr: str, env: dict[str, float], where: str = "") -> float:
    """Evaluate a SPICE parameter expression (numbers, names, + - * / **, a few functions)."""
    n = number(expr)
    if n is not None:
        return n
    try:
        tree = ast.parse(expr.strip().replace("^", "**"), mode="eval")
    except SyntaxError:
        raise IbrisError(f"{where}: cannot parse expression '{expr}'") from None

    def ev(node: ast.AST) -> float:
        if isinstance(node, ast.Expression):
            return ev(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in env:
                raise IbrisError(f"{where}: unknown parameter '{node.id}' in '{expr}'")
            return env[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.left), ev(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](ev(node.operand))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _FUNCS:
            return float(_FUNCS[node.func.id](*[ev(a) for a in node.args]))
        raise IbrisError(f"{where}: unsupported expression '{expr}'")

    return ev(tree)


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_params(*files: Path) -> dict[str, float]:
    """All `.param name=value` of the files, evaluated in order (later ones may use earlier ones)."""
    env: dict[str, float] = {}
    for f in files:
        f = Path(f)
        if not f.is_file():
            raise IbrisError(f"{f}: parameter file not found")
        for i, line in enumerate(_logical_lines(f.read_text()), 1):
            s = line.split("$")[0].strip()
            if not s.lower().startswith(".param"):
                continue
            for name, val in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", s[6:]):
                env[name.lower()] = evaluate(val.strip("{}'"), env, f"{f}:{i}")
    return env


def _subckt_lines(lines: list[str], cell: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    inside = False
    for i, line in enumerate(lines, 1):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt" and len(tok) > 1 and tok[1] == cell:
            inside = True
            out = []
        if inside:
            out.append((i, line))
            if tok and tok[0].lower() == ".ends":
                return out
    return out if out and out[-1][1].split() and out[-1][1].split()[0].lower() == ".ends" else []


def resolve(spice: Path, cell: str, params: dict[str, float], out: Path, children: bool = True) -> Path:
    """Write `.subckt cell` of `spice` with every {expr} evaluated to a number into `out`; with
    `children`, also every subcircuit of the same file that it instances (recursively), so a hierarchical
    schematic (rx_lane) is complete."""
    spice = Path(spice)
    if not spice.is_file():
        raise IbrisError(f"{spice}: schematic netlist not found")
    lines = _logical_lines(spice.read_text())
    order = [cell]
    blocks: list[list[str]] = []
    k = 0
    while k < len(order):
        name = order[k]
        k += 1
        sub = _subckt_lines(lines, name)
        if not sub:
            raise IbrisError(f"{spice}: no complete .subckt {name}")
        body = []
        for i, line in sub:
            def sub_(m: re.Match, i=i) -> str:
                v = evaluate(m.group(1), params, f"{spice}:{i}")
                return f"{v:.6g}"
            body.append(re.sub(r"\{([^}]*)\}", sub_, line))
            tok = line.split("$")[0].split()
            if children and tok and tok[0][0].lower() == "x":
                pos = [t for t in tok[1:] if "=" not in t]
                model = pos[-1] if pos else ""
                if not model.startswith("sky130_") and model not in order and _subckt_lines(lines, model):
                    order.append(model)
        blocks.append(body)
    out.parent.mkdir(parents=True, exist_ok=True)
    text = f"* {cell}: {spice.name} with parameters resolved to numbers (ibris.layout.resolve)\n"
    # children first (netgen reads them before the cell that instances them)
    for body in reversed(blocks):
        text += "\n".join(body) + "\n"
    out.write_text(text)
    return out


def ports(spice: Path, cell: str) -> list[str]:
    for line in _logical_lines(Path(spice).read_text()):
        tok = line.split()
        if len(tok) > 1 and tok[0].lower() == ".subckt" and tok[1] == cell:
            return [t for t in tok[2:] if "=" not in t]
    raise IbrisError(f"{spice}: no .subckt {cell}")


def devices(spice: Path, cell: str) -> dict[str, tuple[list[str], str, dict[str, float]]]:
    """Instance name -> (nodes, model, numeric params) of a resolved subckt."""
    out: dict[str, tuple[list[str], str, dict[str, float]]] = {}
    inside = False
    for line in _logical_lines(Path(spice).read_text()):
        tok = line.split("$")[0].split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt" and tok[1] == cell:
            inside = True
            continue
        if inside and tok[0].lower() == ".ends":
            break
        if inside and tok[0][0].lower() == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            kv = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    kv[k.lower()] = number(v) if number(v) is not None else v
            out[tok[0]] = (pos[:-1], pos[-1], kv)
    return out
