"""Where a cell's layout generator and schematic are.

A generator is a Python file defining `build(params: dict[str, float]) -> geom.Cell`, found as
    layout/<cell>.py                 real cells; schematic build/netlist/lvs/<cell>.spice (netlisted from
                                     design/<cell>/<cell>.sch), sizes design/params.spice
    tests/cases/layout/<cell>.py     test cells; schematic tests/cases/layout/<cell>.spice (numbers)
A generator may set SCHEMATIC (path) and PARAMS (list of paths) to override these.
"""
from __future__ import annotations

import importlib.util
import re
from dataclasses import dataclass
from pathlib import Path

from .. import paths
from ..errors import IbrisError

LAYOUT_DIR = paths.ROOT / "layout"
CASES_DIR = paths.ROOT / "tests" / "cases" / "layout"
DESIGN = paths.ROOT / "design"


@dataclass
class CellSource:
    name: str
    generator: Path
    schematic: Path
    params: list[Path]

    def module(self):
        spec = importlib.util.spec_from_file_location(f"ibris_layout_gen_{self.name}", self.generator)
        mod = importlib.util.module_from_spec(spec)
        try:
            spec.loader.exec_module(mod)
        except Exception as e:  # a generator with a bug is the user's to fix: one line
            raise IbrisError(f"{self.generator}: cannot load generator: {type(e).__name__}: {e}") from None
        if not hasattr(mod, "build"):
            raise IbrisError(f"{self.generator}: no build(params) function")
        return mod

    def inputs(self) -> list[Path]:
        """Files the layout depends on (for up-to-date checks)."""
        lib = sorted((paths.ROOT / "ibris" / "layout").glob("*.py"))
        deps = []
        m = re.search(r"^DEPENDS\s*=\s*\[([^\]]*)\]", self.generator.read_text(), re.M)
        if m:   # a generator that places other cells (rx_lane) depends on their generators
            deps = [LAYOUT_DIR / f"{n.strip().strip(chr(34) + chr(39))}.py" for n in m.group(1).split(",") if n.strip()]
        return [self.generator, self.schematic, *self.params, *deps, *lib]


def find(cell: str) -> CellSource:
    if not cell.replace("_", "").isalnum():
        raise IbrisError(f"'{cell}': a cell name is letters, digits and _")
    for gen, sch, prm in (
        (LAYOUT_DIR / f"{cell}.py", None, [DESIGN / "params.spice"]),
        (CASES_DIR / f"{cell}.py", CASES_DIR / f"{cell}.spice", []),
    ):
        if gen.is_file():
            if sch is None:
                from .. import netlist
                sch = netlist.ensure(cell, "lvs")
            src = CellSource(cell, gen, sch, [p for p in prm if p.is_file()])
            text = gen.read_text()
            if "SCHEMATIC" in text or "PARAMS" in text:
                mod = src.module()
                src.schematic = Path(getattr(mod, "SCHEMATIC", src.schematic))
                src.params = [Path(p) for p in getattr(mod, "PARAMS", src.params)]
            if not src.schematic.is_file():
                raise IbrisError(f"{src.schematic}: no schematic netlist for cell '{cell}'")
            return src
    raise IbrisError(f"no layout generator for cell '{cell}' (looked for layout/{cell}.py and "
                     f"tests/cases/layout/{cell}.py)")


def known() -> list[str]:
    return sorted(p.stem for d in (LAYOUT_DIR, CASES_DIR) if d.is_dir() for p in d.glob("*.py")
                  if not p.name.startswith("_"))
