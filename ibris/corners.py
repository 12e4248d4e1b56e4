"""Corner points and named corner sets from spec/corners.yaml.

A point is named ``<process>_<vdd>_<temp>`` (e.g. ``ss_1v62_m40``); the name is the
only key benches and result files share, so parsing and naming live here only.
"""
from __future__ import annotations

import os
from dataclasses import dataclass
from functools import lru_cache
from itertools import product
from pathlib import Path

import yaml

from ibris.errors import IbrisError
from ibris.paths import SPEC

DEFAULT_PATH = SPEC / "corners.yaml"
TYP = "typ"
FULL = "full"
FORMS = ("short", "full")       # benches' forms: short (CI: typ + each set's `short` points), full (sign-off)


def check_form(form: str) -> str:
    if form not in FORMS:
        raise IbrisError(f"unknown bench form '{form}' (known: {', '.join(FORMS)})")
    return form


def form_from_env() -> str:
    """The benches' form from IBRIS_FORM (default short)."""
    return check_form(os.environ.get("IBRIS_FORM", "short"))


@dataclass(frozen=True)
class Corner:
    process: str
    lib_section: str
    vdd: float
    temp: float


def _vdd_tag(vdd: float) -> str:
    return f"{vdd:.2f}".replace(".", "v")


def _temp_tag(temp: float) -> str:
    # '-' is not safe in file names passed around by shells and make, hence 'm'.
    t = int(round(temp))
    return f"m{-t}" if t < 0 else str(t)


class CornerTable:
    """The parsed corners file; module-level functions use the repo's default one."""

    def __init__(self, path: Path | str | None = None) -> None:
        self.path = Path(path) if path else DEFAULT_PATH
        try:
            doc = yaml.safe_load(self.path.read_text(encoding="utf-8"))
            self.libs: dict[str, str] = {p: str(v["lib"]) for p, v in doc["process"].items()}
            self.vdds: list[float] = [float(v) for v in doc["vdd"]]
            self.temps: list[float] = [float(t) for t in doc["temp"]]
            self.sets: dict[str, list[str]] = {
                name: list(body["points"] if isinstance(body, dict) else body)
                for name, body in doc["sets"].items()
            }
            # a set's `short` subset: the points its rows are simulated and checked at in the short
            # (CI) form; the full form takes every point
            self.short: dict[str, list[str]] = {
                name: list(body["short"]) for name, body in doc["sets"].items()
                if isinstance(body, dict) and "short" in body
            }
            icmr = doc["icmr"]
            self.cm_range: tuple[float, float] = (float(icmr["range"][0]), float(icmr["range"][1]))
            self.cm_step: float = float(icmr["step"])
            self.cm_short: list[float] = [float(v) for v in icmr["short"]]
        except OSError as e:
            raise IbrisError(f"{self.path}: cannot read: {e.strerror}") from None
        except (yaml.YAMLError, KeyError, TypeError, ValueError, AttributeError) as e:
            raise IbrisError(f"{self.path}: malformed corners file ({type(e).__name__}: "
                             f"{str(e).splitlines()[0] if str(e) else e!r})") from None
        for set_name, pts in self.sets.items():
            for p in pts:
                self.parse(p, where=f"set '{set_name}'")
        for set_name, sub in self.short.items():
            if not set(sub) <= set(self.sets[set_name]) or len(sub) < 2:
                raise IbrisError(f"{self.path}: set '{set_name}': `short` must be at least two of its points")

    def cm_points(self, form: str | None = None) -> list[float]:
        """The input common modes (V) a row is held at: every step of the ICMR in the full form, the
        `short` points (ends, crossover, nominal) in the short (CI) form (default: IBRIS_FORM)."""
        if (form or form_from_env()) == "short":
            return list(self.cm_short)
        lo, hi = self.cm_range
        n = int(round((hi - lo) / self.cm_step))
        return [round(lo + k * self.cm_step, 3) for k in range(n + 1)]

    def set_names(self) -> list[str]:
        return [*self.sets, FULL] if FULL not in self.sets else list(self.sets)

    def points(self, set_name: str) -> list[str]:
        if set_name == FULL:
            return [self.name(p, v, t) for p, v, t in product(self.libs, self.vdds, self.temps)]
        if set_name not in self.sets:
            raise IbrisError(f"unknown corner set '{set_name}' (known: {', '.join(self.set_names())})")
        return list(self.sets[set_name])

    def row_points(self, set_name: str, form: str | None = None) -> list[str]:
        """Points checked for a row: typ first, then the row's set, without repeats. In the short form
        (default: IBRIS_FORM) a set with a `short` subset gives that subset: the brief's CI check is typ
        plus at least two extreme corners."""
        form = form or form_from_env()
        pts = self.points(set_name)
        if form == "short" and set_name in self.short:
            pts = self.short[set_name]
        return list(dict.fromkeys(self.points(TYP) + pts))

    def name(self, process: str, vdd: float, temp: float) -> str:
        if process not in self.libs:
            raise IbrisError(f"unknown process '{process}' (known: {', '.join(self.libs)})")
        return f"{process}_{_vdd_tag(vdd)}_{_temp_tag(temp)}"

    def parse(self, point: str, where: str = "") -> Corner:
        ctx = f" in {where}" if where else ""
        parts = point.split("_") if isinstance(point, str) else []
        if len(parts) == 3 and parts[0] in self.libs:
            vdd = next((v for v in self.vdds if _vdd_tag(v) == parts[1]), None)
            temp = next((t for t in self.temps if _temp_tag(t) == parts[2]), None)
            if vdd is not None and temp is not None:
                return Corner(parts[0], self.libs[parts[0]], vdd, temp)
        raise IbrisError(f"unknown corner point '{point}'{ctx} "
                         f"(expected <process>_<vdd>_<temp> from {self.path.name}, e.g. tt_1v80_27)")


@lru_cache(maxsize=None)
def default() -> CornerTable:
    return CornerTable()


def points(set_name: str) -> list[str]:
    return default().points(set_name)


def row_points(set_name: str, form: str | None = None) -> list[str]:
    return default().row_points(set_name, form)


def parse(point: str) -> Corner:
    return default().parse(point)


def cm_points(form: str | None = None) -> list[float]:
    return default().cm_points(form)


def name(process: str, vdd: float, temp: float) -> str:
    return default().name(process, vdd, temp)
