"""docs/datasheet.md: the lane's datasheet, generated (`make datasheet`; never edited by hand).

Sources, one per fact: pin names, order and directions from the symbol (design/rx_lane/rx_lane.sym); what
each pin is for and how to use the lane from spec/datasheet.yaml; every limit from spec/spec.yaml; every
measured figure from the checker's JSON (build/check.json from `make sim check`, and
build/check_full.json from `make sim-full check-full` where that sign-off run exists). A pin named in one
of symbol and yaml but not the other is an error: the datasheet never describes a pin the cell lacks.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import yaml

from . import corners as cornerlib
from . import spec as speclib
from . import unmet as unmetlib
from .errors import IbrisError
from .paths import BUILD, ROOT, SPEC, atomic_write

SOURCE = SPEC / "datasheet.yaml"
OUT = ROOT / "docs" / "datasheet.md"
CHECK = BUILD / "check.json"
CHECK_FULL = BUILD / "check_full.json"
TYP = "tt_1v80_27"
_PIN = re.compile(r"^B 5 .*\{name=(\S+) dir=(\S+)")


def symbol_pins(cell: str) -> list[tuple[str, str]]:
    """(name, direction) of each pin of design/<cell>/<cell>.sym, in the symbol's order."""
    path = ROOT / "design" / cell / f"{cell}.sym"
    if not path.is_file():
        raise IbrisError(f"{path}: no symbol for the datasheet's cell '{cell}'")
    pins = [(m.group(1), m.group(2)) for m in map(_PIN.match, path.read_text().splitlines()) if m]
    if not pins:
        raise IbrisError(f"{path}: no pins found")
    return pins


def load_source(path: Path = SOURCE) -> dict:
    try:
        doc = yaml.safe_load(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise IbrisError(f"{path}: cannot read: {e.strerror}") from None
    except yaml.YAMLError as e:
        raise IbrisError(f"{path}: malformed datasheet source ({str(e).splitlines()[0]})") from None
    if not isinstance(doc, dict):
        raise IbrisError(f"{path}: malformed datasheet source (top level must be a mapping)")
    for key in ("cell", "title", "summary", "pins", "use"):
        if key not in doc:
            raise IbrisError(f"{path}: malformed datasheet source (missing '{key}')")
    if not isinstance(doc["pins"], dict) or not all(isinstance(v, dict) and "what" in v
                                                     for v in doc["pins"].values()):
        raise IbrisError(f"{path}: malformed datasheet source ('pins' maps a name to {{kind, what}})")
    return doc


def pin_table(doc: dict, source: Path = SOURCE) -> list[tuple[str, str, str, str]]:
    """(name, direction, kind, what) in the symbol's order; the yaml must describe exactly its pins."""
    sym = symbol_pins(doc["cell"])
    names = [n for n, _ in sym]
    extra, missing = sorted(set(doc["pins"]) - set(names)), [n for n in names if n not in doc["pins"]]
    if extra or missing:
        raise IbrisError(f"{source.name}: pins differ from design/{doc['cell']}/{doc['cell']}.sym "
                         f"(not in the symbol: {', '.join(extra) or '-'}; undescribed: {', '.join(missing) or '-'})")
    return [(n, d, doc["pins"][n].get("kind", ""), doc["pins"][n]["what"]) for n, d in sym]


def _load_check(path: Path, what: str) -> dict | None:
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise IbrisError(f"{path}: not JSON ({e.msg}); rerun {what}") from None


def _value(v: dict | None) -> str:
    if v is None:
        return "missing"
    return f"{v['value']:.4g}" + (" (est.)" if v["estimate"] else "")


def _worst(r: dict | None) -> str:
    if r is None:
        return "not run"
    if r["margin"] is None:
        return "missing"
    return f"{_value(r['values'][r['worst_corner']])} at {r['worst_corner']}, margin {r['margin']:+.3g}"


def _layout_lines(cell: str) -> list[str]:
    """The layout's own figures where `make layout drc lvs` ran in this build; said plainly otherwise."""
    folder = BUILD / "layout" / cell
    lay = _load_check(folder / "layout.json", "`make layout`")
    if lay is None:
        return ["Not built in this build (`make layout drc lvs`): the area row above is then missing, "
                "and fails."]
    verdict = {k: _load_check(folder / f"{k}.json", f"`make {k}`") for k in ("drc", "lvs")}
    said = ", ".join(f"{k.upper()} {'clean' if v and v.get('ok') else ('not run' if v is None else 'NOT clean')}"
                     for k, v in verdict.items())
    return [f"`make layout drc lvs`: {lay['width_um']:.1f} x {lay['height_um']:.1f} um, "
            f"{lay['area_mm2']:.4f} mm² ({said}); breakdown: `python -m ibris.layout area {cell}`."]


def write(check_path: Path = CHECK, full_path: Path = CHECK_FULL, out: Path = OUT,
          source: Path = SOURCE) -> str:
    doc = load_source(source)
    check = _load_check(check_path, "`make sim check`")
    if check is None:
        raise IbrisError(f"{check_path}: missing (run `make sim check` first)")
    full = _load_check(full_path, "`make sim-full check-full`")
    sp = speclib.load()
    rows = {r["id"]: r for r in check["rows"]}
    full_rows = {r["id"]: r for r in full["rows"]} if full else {}
    ct = cornerlib.default()
    lines = [f"# {doc['title']}", "",
             "<!-- GENERATED by `make datasheet` (python -m ibris datasheet) from spec/datasheet.yaml, "
             f"spec/spec.yaml, design/{doc['cell']}/{doc['cell']}.sym and the checker's JSON. Do not edit. -->", "",
             doc["summary"], "", "## Pins", "", "| pin | direction | kind | function |", "|---|---|---|---|"]
    lines += [f"| `{n}` | {d} | {k} | {w} |" for n, d, k, w in pin_table(doc, source)]
    lines += ["", "## Operating range", "",
              f"- supply: {min(ct.vdds):g} to {max(ct.vdds):g} V; junction temperature {min(ct.temps):g} to "
              f"{max(ct.temps):g} °C; process: {', '.join(f'{p} ({ct.libs[p]})' for p in ct.libs)} "
              "(kit sections in brackets; skews named by what they measure, spec/corners.yaml).",
              "- data rate 800 Mb/s per pin (Nyquist 400 MHz) through a channel of 4.0 dB loss at 400 MHz "
              "(lumped RLGC, docs/channel.md).", "",
              "## Characteristics", "",
              "Every figure below was measured by the bench named beside it (`make sim check`: the short "
              "form, typ plus each row's extreme corners; the last column from `make sim-full check-full` "
              "at every point of the row's corner set, where that sign-off run exists). No figure is an "
              "estimate. A row that fails stands on the unmet list below.", "",
              "| parameter | brief | limit | typ | worst (short form) | worst (full PVT) | status | bench |",
              "|---|---|---|---|---|---|---|---|"]
    for row in sp.rows:
        r = rows.get(row.id)
        if r is None:
            raise IbrisError(f"{check_path}: no row '{row.id}' (rerun `make check`)")
        typ = _value(r["values"].get(TYP)) if TYP in r["values"] else "-"
        lines.append(f"| **{row.id}**: {row.what} | {row.brief or 'derived'} | {row.limit.text(row.unit)} | {typ} | "
                     f"{_worst(r)} | {_worst(full_rows.get(row.id)) if full else 'not run'} | {r['status']} | "
                     f"`{row.bench}` |")
    n_fail = sum(r["status"] != "PASS" for r in check["rows"])
    um = unmetlib.load(spec=sp)
    lines += ["", f"{len(check['rows'])} rows, {n_fail} not passing (short form).", "",
              "## Not met, not built (spec/unmet.yaml)", "",
              "The project's one list of what is not met yet; `make check` holds it against the "
              "measurements and prints it last. No release is cut while it holds a row.", "",
              "| row | view | value at failing corners | limit | attempts |", "|---|---|---|---|---|"]
    for f in um.figures:
        r = sp.row(f.row)
        lines.append(f"| {f.row} | {f.view} | " + ", ".join(f"{c} {x:.4g}" for c, x in f.values.items())
                     + f" {r.unit} | {r.limit.text(r.unit)} | {len(f.attempts)} |")
    lines += ["", "Not built yet:", ""] + [f"- **{it.id}**: {it.what} (proved by: {it.proof})" for it in um.items]
    lines += ["",
              "## Use", ""] + [f"- {u}" for u in doc["use"]] + [
              "", "## Layout", ""] + _layout_lines(doc["cell"]) + [
              "", "## Views", "",
              f"- schematic and symbol: `design/{doc['cell']}/{doc['cell']}.{{sch,sym}}`; sizes "
              "`design/params.spice`; layout from `make layout` (build product; docs/layout.md).", ""]
    text = "\n".join(lines) + "\n"
    atomic_write(out, text)
    return text
