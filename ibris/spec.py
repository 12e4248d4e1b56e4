"""The specification table (spec/spec.yaml): loading, validation and margins.

Every limit in the project comes from this file, so a malformed row must stop the flow
with one line that names the file, the row and the field.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

from ibris.corners import CornerTable, default as default_corners
from ibris.errors import IbrisError
from ibris.paths import SPEC

DEFAULT_PATH = SPEC / "spec.yaml"
HAND = "docs/hand_analysis.md"
ORIGINS = ("brief", "derived")
REQUIRED = ("id", "what", "origin", "limit", "unit", "bench", "corners", "reason")
OPTIONAL = ("brief", "revision")


@dataclass(frozen=True)
class Limit:
    min: float | None = None
    max: float | None = None

    def margin(self, measured: float) -> float:
        """Distance inside the limit (negative = violated); two-sided: the nearer edge."""
        sides = []
        if self.min is not None:
            sides.append(measured - self.min)
        if self.max is not None:
            sides.append(self.max - measured)
        return min(sides)

    def scale(self) -> float:
        # Two-sided windows are judged against their half-width: 50 +-2 % with 1 % left
        # is half the window used, not 2 % of 50.
        if self.min is not None and self.max is not None:
            return (self.max - self.min) / 2
        return abs(self.min if self.min is not None else self.max)  # type: ignore[arg-type]

    def relative_margin(self, measured: float) -> float | None:
        """Margin in % of the limit magnitude; None for a zero limit (e.g. 0 bit errors)."""
        s = self.scale()
        return None if s == 0 else 100.0 * self.margin(measured) / s

    def text(self, unit: str) -> str:
        # Numbers are shown as written in the spec (4.0 stays 4.0, 0 errors stays 0).
        if self.min is not None and self.max is not None:
            return f"{self.min}..{self.max} {unit}"
        if self.min is not None:
            return f">= {self.min} {unit}"
        return f"<= {self.max} {unit}"


@dataclass(frozen=True)
class Row:
    id: str
    what: str
    origin: str
    limit: Limit
    unit: str
    bench: str
    corners: str
    reason: str
    brief: str | None = None
    revision: dict[str, Any] | None = None


@dataclass
class Spec:
    path: Path
    rows: list[Row]
    milestone_fixed: int | None = None
    corners: CornerTable = field(default_factory=default_corners, repr=False)

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise IbrisError(f"{self.path}: no row '{row_id}' (known: {', '.join(r.id for r in self.rows)})")


def _is_number(x: Any) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


class _RowParser:
    """Validates one raw row; every failure is one line naming file, row and field."""

    def __init__(self, path: Path, index: int, raw: Any, corners: CornerTable) -> None:
        self.path, self.raw, self.corners = path, raw, corners
        rid = raw.get("id") if isinstance(raw, dict) else None
        self.where = f"row {index}" + (f" ({rid})" if isinstance(rid, str) else "")

    def fail(self, fld: str, msg: str) -> IbrisError:
        return IbrisError(f"{self.path}: {self.where}: field '{fld}': {msg}")

    def text(self, fld: str, required: bool = True) -> str | None:
        v = self.raw.get(fld)
        if v is None and not required:
            return None
        if not isinstance(v, str) or not v.strip():
            raise self.fail(fld, "missing" if v is None else "must be non-empty text")
        return v

    def limit(self) -> Limit:
        v = self.raw.get("limit")
        if not isinstance(v, dict) or not v:
            raise self.fail("limit", "must be a mapping {min: x} | {max: x} | {min: x, max: y}")
        extra = set(v) - {"min", "max"}
        if extra:
            raise self.fail("limit", f"unknown key(s) {', '.join(sorted(map(str, extra)))}")
        for k, x in v.items():
            if not _is_number(x):
                raise self.fail("limit", f"{k} must be a number, got {x!r}")
        lim = Limit(min=v.get("min"), max=v.get("max"))
        if lim.min is not None and lim.max is not None and lim.min >= lim.max:
            raise self.fail("limit", f"min {lim.min} must be below max {lim.max}")
        return lim

    def parse(self) -> Row:
        if not isinstance(self.raw, dict):
            raise IbrisError(f"{self.path}: {self.where}: must be a mapping of fields")
        unknown = set(self.raw) - set(REQUIRED) - set(OPTIONAL)
        if unknown:
            raise self.fail(sorted(map(str, unknown))[0], "unknown field")
        unit = self.raw.get("unit")
        if not isinstance(unit, str):  # '%' and similar are fine, but it must be text
            raise self.fail("unit", "missing" if unit is None else "must be text")
        row = Row(id=self.text("id"), what=self.text("what"), origin=self.text("origin"),
                  limit=self.limit(), unit=unit, bench=self.text("bench"),
                  corners=self.text("corners"), reason=self.text("reason"),
                  brief=self.text("brief", required=False), revision=self.raw.get("revision"))
        if row.origin not in ORIGINS:
            raise self.fail("origin", f"must be one of {'|'.join(ORIGINS)}, got '{row.origin}'")
        if row.corners not in self.corners.set_names():
            raise self.fail("corners", f"unknown corner set '{row.corners}' "
                                       f"(known: {', '.join(self.corners.set_names())})")
        if row.origin == "brief" and row.brief is None:
            raise self.fail("brief", "missing (brief rows quote the brief's figure)")
        if row.origin == "derived":
            if row.brief is not None:
                raise self.fail("brief", "derived rows have no brief figure")
            if HAND not in row.reason:
                raise self.fail("reason", f"derived rows must cite {HAND}")
        if row.revision is not None:
            rev = row.revision
            if not isinstance(rev, dict) or not isinstance(rev.get("reason"), str) \
                    or HAND not in rev["reason"]:
                raise self.fail("revision", f"must be a mapping with a reason citing {HAND}")
        return row


def _read_yaml(path: Path) -> Any:
    try:
        return yaml.safe_load(path.read_text(encoding="utf-8"))
    except OSError as e:
        raise IbrisError(f"{path}: cannot read: {e.strerror}") from None
    except yaml.YAMLError as e:
        mark = getattr(e, "problem_mark", None)
        at = f" at line {mark.line + 1}" if mark else ""
        problem = getattr(e, "problem", None) or "invalid YAML"
        raise IbrisError(f"{path}: YAML error{at}: {problem}") from None


def load(path: Path | str | None = None, corners: CornerTable | None = None) -> Spec:
    path = Path(path) if path else DEFAULT_PATH
    corners = corners or default_corners()
    doc = _read_yaml(path)
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"]:
        raise IbrisError(f"{path}: must be a mapping with a non-empty list 'rows'")
    rows = [_RowParser(path, i, raw, corners).parse() for i, raw in enumerate(doc["rows"], 1)]
    seen: set[str] = set()
    for i, r in enumerate(rows, 1):
        if r.id in seen:
            raise IbrisError(f"{path}: row {i} ({r.id}): field 'id': duplicate id")
        seen.add(r.id)
    return Spec(path=path, rows=rows, milestone_fixed=doc.get("milestone_fixed"), corners=corners)
