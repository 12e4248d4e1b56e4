"""The one list of what is not met: spec/unmet.yaml, held against what was measured.

Two kinds of entry:
  figures  a spec row that fails: its view (sch, pex, or layout for rows measured on the layout), the
           value at each failing corner as last measured, the command that measured it, and the attempts
           made so far to meet it (each with its best figure and the doc that records it);
  items    a part of the brief that is not built yet (a cell, a view, a bench, a flow, a run), with the
           command or check that will prove it and the paths that will exist once it is built.

`make check` prints the list last and fails when it does not equal the measurements:
  regression  a (row, corner) that fails but is not listed, or a row that lacks a measurement;
  stale       a listed (row, corner) that now passes, a listed value that moved from the measured one by
              more than TOL of the limit's scale, or a listed item whose paths now exist.
A listed corner that the run did not measure (the short form checks a subset of the points) is reported
as not measured here, neither proved nor disproved. So the list leaves a row only by measurement.
"""
from __future__ import annotations

import glob
import math
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

from .check import NO_CORNER_SET, Report, RowReport
from .corners import form_from_env
from .errors import IbrisError
from .paths import ROOT, SPEC
from .spec import Spec, _read_yaml

DEFAULT_PATH = SPEC / "unmet.yaml"
VIEWS = ("sch", "pex", "layout")
TOL = 0.02          # a listed value may differ from the measured one by 2 % of the limit's scale
TOL_ZERO = 0.05     # ... or by this, in the row's unit, where the limit is 0 (no scale)


def current_view() -> str:
    """The netlist the benches ran on: IBRIS_VIEW (sch, the default, or pex)."""
    v = os.environ.get("IBRIS_VIEW", "sch")
    if v not in ("sch", "pex"):
        raise IbrisError(f"IBRIS_VIEW: unknown view '{v}' (known: sch, pex)")
    return v


@dataclass(frozen=True)
class Attempt:
    what: str
    figure: float
    doc: str


@dataclass(frozen=True)
class Figure:
    row: str
    view: str
    values: dict[str, float]        # failing corner -> value as last measured
    command: str
    attempts: tuple[Attempt, ...] = ()
    note: str = ""


@dataclass(frozen=True)
class Item:
    id: str
    what: str
    proof: str
    exists: tuple[str, ...]


@dataclass
class Unmet:
    path: Path
    figures: list[Figure]
    items: list[Item]

    def figure(self, row: str, view: str) -> Figure | None:
        return next((f for f in self.figures if f.row == row and f.view == view), None)


@dataclass
class Verdict:
    regressions: list[str] = field(default_factory=list)
    stale: list[str] = field(default_factory=list)
    unmeasured: list[str] = field(default_factory=list)

    @property
    def ok(self) -> bool:
        return not self.regressions and not self.stale


def _num(x: Any) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def load(path: Path | str | None = None, spec: Spec | None = None) -> Unmet:
    """Read and validate the list; every problem is one line naming the file, the entry and the field."""
    path = Path(path) if path else DEFAULT_PATH
    doc = _read_yaml(path)
    if not isinstance(doc, dict) or set(doc) - {"figures", "items"}:
        raise IbrisError(f"{path}: must be a mapping with the lists 'figures' and 'items' only")
    for key in ("figures", "items"):
        if not isinstance(doc.get(key) or [], list):
            raise IbrisError(f"{path}: '{key}' must be a list")
    row_ids = {r.id: r for r in spec.rows} if spec else None

    def fail(where: str, fld: str, msg: str) -> IbrisError:
        return IbrisError(f"{path}: {where}: field '{fld}': {msg}")

    def text(raw: dict, where: str, fld: str) -> str:
        v = raw.get(fld)
        if not isinstance(v, str) or not v.strip():
            raise fail(where, fld, "missing" if v is None else "must be non-empty text")
        return v

    figures: list[Figure] = []
    for i, raw in enumerate(doc.get("figures") or [], 1):
        where = f"figure {i}" + (f" ({raw.get('row')})" if isinstance(raw, dict) else "")
        if not isinstance(raw, dict):
            raise IbrisError(f"{path}: {where}: must be a mapping")
        extra = set(raw) - {"row", "view", "values", "command", "attempts", "note"}
        if extra:
            raise fail(where, sorted(extra)[0], "unknown field")
        row = text(raw, where, "row")
        if row_ids is not None and row not in row_ids:
            raise fail(where, "row", "no such row in the spec")
        view = text(raw, where, "view")
        if view not in VIEWS:
            raise fail(where, "view", f"must be one of {', '.join(VIEWS)}")
        if row_ids is not None and (view == "layout") != (row_ids[row].corners == NO_CORNER_SET):
            raise fail(where, "view", "'layout' is the view of the rows measured on the layout, and only theirs")
        vals = raw.get("values")
        if not isinstance(vals, dict) or not vals or not all(isinstance(k, str) and _num(v) for k, v in vals.items()):
            raise fail(where, "values", "must map each failing corner to its measured value")
        attempts = []
        for j, a in enumerate(raw.get("attempts") or [], 1):
            if not isinstance(a, dict) or not _num(a.get("figure")) or not all(
                    isinstance(a.get(k), str) and a[k].strip() for k in ("what", "doc")):
                raise fail(where, "attempts", f"attempt {j} needs what, figure (a number) and doc")
            attempts.append(Attempt(a["what"], float(a["figure"]), a["doc"]))
        note = raw.get("note", "")
        if not isinstance(note, str):
            raise fail(where, "note", "must be text")
        if any(f.row == row and f.view == view for f in figures):
            raise fail(where, "row", f"listed twice in view {view}")
        figures.append(Figure(row, view, {k: float(v) for k, v in vals.items()}, text(raw, where, "command"),
                              tuple(attempts), note))
    items: list[Item] = []
    for i, raw in enumerate(doc.get("items") or [], 1):
        where = f"item {i}" + (f" ({raw.get('id')})" if isinstance(raw, dict) else "")
        if not isinstance(raw, dict):
            raise IbrisError(f"{path}: {where}: must be a mapping")
        extra = set(raw) - {"id", "what", "proof", "exists"}
        if extra:
            raise fail(where, sorted(extra)[0], "unknown field")
        ex = raw.get("exists")
        if not isinstance(ex, list) or not ex or not all(isinstance(e, str) and e.strip() for e in ex):
            raise fail(where, "exists", "must list the paths that will exist once the item is built")
        iid = text(raw, where, "id")
        if any(it.id == iid for it in items):
            raise fail(where, "id", "duplicate id")
        items.append(Item(iid, text(raw, where, "what"), text(raw, where, "proof"), tuple(ex)))
    return Unmet(path, figures, items)


def _tolerance(spec: Spec, row: str) -> float:
    s = spec.row(row).limit.scale()
    return TOL * s if s else TOL_ZERO


def _view_of(r: RowReport, spec: Spec, view: str) -> str:
    return "layout" if spec.row(r.id).corners == NO_CORNER_SET else view


def compare(unmet: Unmet, report: Report, spec: Spec, view: str | None = None,
            root: Path = ROOT, form: str | None = None) -> Verdict:
    """Hold the list against one checker report (the rows it checked, in one view). The listed values are
    the short (CI) form's; in the full form a listed corner is held to failing, not to its value (more
    common modes and samples move it)."""
    view = view or current_view()
    form = form or form_from_env()
    v = Verdict()
    checked = {r.id for r in report.rows}
    for r in report.rows:
        rv = _view_of(r, spec, view)
        lim = spec.row(r.id).limit
        listed = unmet.figure(r.id, rv)
        for c in r.missing:
            v.regressions.append(f"{r.id} [{rv}] {c}: no measurement")
        failing = {c: m.value for c, m in r.values.items()
                   if m is not None and not m.estimate and lim.margin(m.value) < 0}
        for c, x in failing.items():
            if listed is None or c not in listed.values:
                v.regressions.append(f"{r.id} [{rv}] {c} = {x:.4g} {r.unit} fails {r.limit} and is not on the list")
        if listed is None:
            continue
        tol = _tolerance(spec, r.id)
        for c, x in listed.values.items():
            m = r.values.get(c)
            if c not in r.values:
                v.unmeasured.append(f"{r.id} [{rv}] {c}: not measured in this run (listed {x:.4g} {r.unit})")
            elif m is None or m.estimate:
                continue                                  # missing: already a regression
            elif c not in failing:
                v.stale.append(f"{r.id} [{rv}] {c} now passes ({m.value:.4g} {r.unit} against {r.limit}): "
                               "take it off the list")
            elif form == "short" and abs(m.value - x) > tol:
                v.stale.append(f"{r.id} [{rv}] {c}: listed {x:.4g}, measured {m.value:.4g} {r.unit}: "
                               "update the list")
    for f in unmet.figures:
        if f.row not in checked or f.view not in (view, "layout"):
            v.unmeasured.extend(f"{f.row} [{f.view}] {c}: not measured in this run" for c in f.values)
    for it in unmet.items:
        found = [p for pat in it.exists for p in glob.glob(str(root / pat))]
        if found:
            v.stale.append(f"item {it.id} now exists ({Path(found[0]).relative_to(root)}): prove it "
                           f"({it.proof}) and take it off the list")
    return v


def _figure_line(f: Figure, spec: Spec) -> list[str]:
    row = spec.row(f.row)
    worst = min(f.values, key=lambda c: row.limit.margin(f.values[c]))
    vals = ", ".join(f"{c} {x:.4g}" for c, x in f.values.items())
    lines = [f"  {f.row} [{f.view}]: {vals} {row.unit} against {row.limit.text(row.unit)} "
             f"(worst {worst}, {row.limit.margin(f.values[worst]):+.4g} {row.unit}); measured by `{f.command}`"]
    if f.attempts:
        best = min(f.attempts, key=lambda a: -row.limit.margin(a.figure))
        lines.append(f"      {len(f.attempts)} attempt(s), best {best.figure:.4g} {row.unit} ({best.doc})")
    else:
        lines.append("      no attempt recorded yet")
    if f.note:
        lines.append(f"      {f.note}")
    return lines


def format_list(unmet: Unmet, spec: Spec, verdict: Verdict | None = None) -> str:
    """The list as CI prints it last: figures, items, and whether it equals the measurements."""
    out = [f"UNMET LIST ({unmet.path.relative_to(ROOT) if unmet.path.is_relative_to(ROOT) else unmet.path}): "
           f"{len(unmet.figures)} figure(s) not met, {len(unmet.items)} item(s) of the brief not built"]
    if unmet.figures:
        out.append("figures not met:")
        for f in unmet.figures:
            out += _figure_line(f, spec)
    if unmet.items:
        out.append("not built yet:")
        for it in unmet.items:
            out.append(f"  {it.id}: {it.what}; proved by: {it.proof}")
    if not unmet.figures and not unmet.items:
        out.append("(empty: the whole brief is built and met)")
    if verdict is not None:
        for s in verdict.unmeasured:
            out.append(f"  (not measured here) {s}")
        for s in verdict.regressions:
            out.append(f"REGRESSION: {s}")
        for s in verdict.stale:
            out.append(f"STALE LIST: {s}")
        out.append("the list equals what was measured" if verdict.ok else
                   f"the list does NOT equal what was measured: {len(verdict.regressions)} regression(s), "
                   f"{len(verdict.stale)} stale entr(y/ies)")
    return "\n".join(out)
