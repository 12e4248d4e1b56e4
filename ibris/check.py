"""Hold measured figures (JSON result files) against the specification table.

A bench writes one file per corner:
    {"bench": "tb_ac_boost", "corner": "tt_1v80_27", "values": {"boost": 5.1}}
Value keys are row ids. Rows whose corner set is `none` (layout figures) take their value
from a file with corner "layout"; every other row needs typ plus its set's points.
A value flagged `"estimate": true` is shown but never counted: its corner stays missing, and the row fails.
The table is followed by the unmet list (ibris.unmet, spec/unmet.yaml), which must equal the measurements.
"""
from __future__ import annotations

import json
import math
import os
import tempfile
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Any

from ibris.errors import IbrisError
from ibris.paths import BUILD
from ibris.corners import form_from_env
from ibris.spec import Row, Spec

DEFAULT_RESULTS = BUILD / "results"
DEFAULT_JSON = BUILD / "check.json"
LAYOUT = "layout"
NO_CORNER_SET = "none"


@dataclass(frozen=True)
class Measured:
    value: float
    estimate: bool
    file: str


@dataclass
class RowReport:
    id: str
    brief: str | None
    limit: str
    unit: str
    values: dict[str, Measured | None]  # corner -> measurement, None = missing
    worst_corner: str | None
    margin: float | None
    margin_pct: float | None
    status: str  # PASS | FAIL

    @property
    def missing(self) -> list[str]:
        """Corners without a measurement; an estimate is not one."""
        return [c for c, m in self.values.items() if m is None or m.estimate]


@dataclass
class Report:
    spec: str
    results: str
    rows: list[RowReport] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return all(r.status == "PASS" for r in self.rows)


Key = tuple[str, str, str]  # (bench, corner, row id)


def _read_result(path: Path, spec: Spec) -> tuple[str, str, dict[str, float], bool]:
    def bad(msg: str) -> IbrisError:
        return IbrisError(f"{path}: malformed result file: {msg}")

    try:
        doc = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError) as e:
        raise bad(f"cannot read ({e})") from None
    except json.JSONDecodeError as e:
        raise bad(f"not JSON ({e.msg} at line {e.lineno})") from None
    if not isinstance(doc, dict):
        raise bad("top level must be an object")
    for key in ("bench", "corner", "values"):
        if key not in doc:
            raise bad(f"missing key '{key}'")
    bench, corner, values = doc["bench"], doc["corner"], doc["values"]
    if not isinstance(bench, str) or not isinstance(corner, str):
        raise bad("'bench' and 'corner' must be strings")
    if not isinstance(values, dict):
        raise bad("'values' must be an object")
    est = doc.get("estimate", False)
    if not isinstance(est, bool):
        raise bad("'estimate' must be true or false")
    for k, v in values.items():
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise bad(f"value '{k}' is not a finite number: {v!r}")
    if corner == LAYOUT:
        for k in values:
            if any(r.id == k and r.corners != NO_CORNER_SET for r in spec.rows):
                raise bad(f"corner 'layout' given for row '{k}', which is measured at corners")
    else:
        try:
            spec.corners.parse(corner)
        except IbrisError as e:
            raise bad(str(e)) from None
    return bench, corner, {k: float(v) for k, v in values.items()}, est


def load_results(results_dir: Path | str, spec: Spec) -> dict[Key, Measured]:
    root = Path(results_dir)
    if not root.is_dir():
        raise IbrisError(f"{root}: no results directory (run the benches first, e.g. `make sim`)")
    found: dict[Key, Measured] = {}
    for path in sorted(root.rglob("*.json")):
        bench, corner, values, est = _read_result(path, spec)
        for row_id, v in values.items():
            key = (bench, corner, row_id)
            if key in found:
                raise IbrisError(f"{path}: '{row_id}' at {corner} from {bench} "
                                 f"already given by {found[key].file}")
            found[key] = Measured(v, est, str(path))
    return found


def required_corners(row: Row, spec: Spec) -> list[str]:
    if row.corners == NO_CORNER_SET:
        return [LAYOUT]
    return spec.corners.row_points(row.corners)


def _check_row(row: Row, spec: Spec, found: dict[Key, Measured]) -> RowReport:
    values = {c: found.get((row.bench, c, row.id)) for c in required_corners(row, spec)}
    present = {c: m for c, m in values.items() if m is not None and not m.estimate}
    worst = min(present, key=lambda c: row.limit.margin(present[c].value), default=None)
    margin = pct = None
    if worst is not None:
        margin = row.limit.margin(present[worst].value)
        pct = row.limit.relative_margin(present[worst].value)
    ok = len(present) == len(values) and margin is not None and margin >= 0
    return RowReport(id=row.id, brief=row.brief, limit=row.limit.text(row.unit), unit=row.unit,
                     values=values, worst_corner=worst, margin=margin, margin_pct=pct,
                     status="PASS" if ok else "FAIL")


def check(spec: Spec, results_dir: Path | str | None = None,
          rows: list[str] | None = None) -> Report:
    """Check every row (or the named subset) against the result files under results_dir."""
    results_dir = results_dir or DEFAULT_RESULTS
    selected = [spec.row(r) for r in rows] if rows else spec.rows
    found = load_results(results_dir, spec)
    return Report(spec=str(spec.path), results=str(results_dir),
                  rows=[_check_row(r, spec, found) for r in selected])


# ------------------------------------------------------------------ presentation

def _num(x: float) -> str:
    return f"{x:.4g}"


def _cell(corner: str, m: Measured | None) -> str:
    if m is None:
        return f"{corner}=missing"
    return f"{corner}={_num(m.value)}" + (" est. (not counted)" if m.estimate else "")


def _margin_text(r: RowReport) -> str:
    if r.margin is None:
        return "-"
    pct = "n/a" if r.margin_pct is None else f"{r.margin_pct:+.1f}%"
    return f"{r.margin:+.4g} {r.unit} ({pct})"


_COLS = ("row", "brief figure", "project limit", "worst corner", "margin", "status")
_WIDTHS = (12, 38, 16, 14, 26, 6)


def _line(cells: tuple[str, ...]) -> str:
    return "  ".join(c.ljust(w) for c, w in zip(cells, _WIDTHS)).rstrip()


def format_table(report: Report) -> str:
    """One table, a block per row: a summary line, then the measured cells indented."""
    indent = " " * (_WIDTHS[0] + 2)
    out = [_line(_COLS), "-" * (sum(_WIDTHS) + 2 * (len(_WIDTHS) - 1))]
    for r in report.rows:
        status = f"{r.status} (missing)" if r.missing else r.status
        brief = r.brief or "derived"
        brief = brief if len(brief) <= _WIDTHS[1] else brief[:_WIDTHS[1] - 3] + "..."
        out.append(_line((r.id, brief, r.limit, r.worst_corner or "-",
                          _margin_text(r), status)))
        out.append(indent + "  ".join(_cell(c, m) for c, m in r.values.items()))
    n_fail = sum(r.status == "FAIL" for r in report.rows)
    if form_from_env() == "short":
        out.append("corners: the short (CI) form, typ + each set's `short` points (spec/corners.yaml); "
                   "IBRIS_FORM=full (`make sim-full check-full`) checks every point")
    out.append(f"{len(report.rows)} rows: {len(report.rows) - n_fail} PASS, {n_fail} FAIL")
    return "\n".join(out)


def to_json(report: Report) -> dict[str, Any]:
    doc = asdict(report)
    doc["passed"] = report.passed
    return doc


def write_json(report: Report, path: Path | str = DEFAULT_JSON) -> None:
    """Atomic write so a reader (CI, datasheet) never sees a half-written report."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=path.name, suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            json.dump(to_json(report), f, indent=1)
            f.write("\n")
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
