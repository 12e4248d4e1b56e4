"""Write the checker's crafted result sets from the real spec/spec.yaml.

    python tests/cases/check/make_cases.py [OUT_DIR]     (default: this folder)

Generated rather than hand-written so they follow the spec; tests/test_check.py fails if
the committed folders differ from this script's output.

gates.json: for every row and each side of its limit, a value just past the limit (must FAIL), one at
the limit and one just inside (both must PASS); tests/test_check.py plants each into the all_pass set.
"""
from __future__ import annotations

import json
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))  # run as a script from anywhere in the repo

from ibris import spec as spec_mod  # noqa: E402
from ibris.check import required_corners  # noqa: E402
from ibris.spec import Row, Spec  # noqa: E402

CASES = ("all_pass", "one_fail", "one_missing", "malformed")
GATES = "gates.json"
STEP = 1e-3        # "just": a thousandth of the limit's scale (of 1 unit where the limit is 0)
FAIL_AT = ("boost", "ss_1v62_m40", 3.5)  # row, corner, violating value
MISSING_AT = ("tb_power", "ff_1v98_m40")  # bench, corner whose file is dropped
BROKEN_FILE = "tb_ac_boost/broken.json"


def passing_value(row: Row, i: int) -> float:
    """A value inside the limit, a little closer to the edge at each further corner."""
    lim, inward = row.limit, (0.3 - 0.05 * i) * row.limit.scale()
    if lim.min is not None and lim.max is not None:
        return round((lim.min + lim.max) / 2 + inward, 6)
    return round(lim.min + inward if lim.min is not None else lim.max - inward, 6)


def files_for(spec: Spec) -> dict[tuple[str, str], dict[str, float]]:
    """(bench, corner) -> values, for every row at every required corner."""
    files: dict[tuple[str, str], dict[str, float]] = {}
    for row in spec.rows:
        for i, corner in enumerate(required_corners(row, spec)):
            files.setdefault((row.bench, corner), {})[row.id] = passing_value(row, i)
    return files


def gates(spec: Spec) -> list[dict]:
    """Per row and side: the limit, a value just past it, and one just inside it."""
    out = []
    for row in spec.rows:
        eps = STEP * (row.limit.scale() or 1.0)
        for side, lim, outward in (("min", row.limit.min, -1), ("max", row.limit.max, +1)):
            if lim is not None:
                out.append({"row": row.id, "side": side, "limit": lim, "past": round(lim + outward * eps, 9),
                            "inside": round(lim - outward * eps, 9)})
    return out


def write_case(out: Path, files: dict[tuple[str, str], dict[str, float]]) -> None:
    if out.exists():
        shutil.rmtree(out)
    for (bench, corner), values in sorted(files.items()):
        doc: dict = {"bench": bench, "corner": corner, "values": dict(sorted(values.items()))}
        path = out / bench / f"{corner}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(doc, indent=1) + "\n", encoding="utf-8")


def main(out_dir: Path = HERE) -> None:
    spec = spec_mod.load()
    files = files_for(spec)
    write_case(out_dir / "all_pass", files)

    row_id, corner, bad = FAIL_AT
    failing = {k: dict(v) for k, v in files.items()}
    failing[(spec.row(row_id).bench, corner)][row_id] = bad
    write_case(out_dir / "one_fail", failing)

    write_case(out_dir / "one_missing", {k: v for k, v in files.items() if k != MISSING_AT})

    write_case(out_dir / "malformed", files)
    (out_dir / "malformed" / BROKEN_FILE).write_text('{"bench": "tb_ac_boost", "corner": \n',
                                                     encoding="utf-8")
    (out_dir / GATES).write_text(json.dumps(gates(spec), indent=1) + "\n", encoding="utf-8")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else HERE)
