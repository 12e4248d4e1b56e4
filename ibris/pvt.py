"""`make pvt`: every corner bench at the full 45-point set (process x VDD x T, spec/corners.yaml `full`),
then a table of the worst case per row. Sign-off, hours of simulation; not run by CI.

Why not `make sim-full`: the full form takes every point of each row's own set (two to four points), the
45-point product is what this target adds. The runs go to their own build folder, build/pvt (each bench in a
child process with IBRIS_BUILD=build/pvt, like the planted faults), so they never mix with, or race with,
the results `make check` reads. A bench whose result files exist for every requested point is not rerun
(`--only NAME` reruns one).

Rows not simulated here: eye_yield (the brief defines the yield at ss/1.62 V/-40 C only; a 40-sample
Monte Carlo at 45 points would be ~17 CPU-hours), area (layout). The power row is written at every point
from the eye runs, and so is the sensitivity row (the lane's eye bench writes them only at their own
corners): tb_eye_prbs7 and tb_sensitivity are one run per point and input CM (ibris/bench_lane.py).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path
from typing import Iterator

from . import corners as cornerlib
from . import spec as speclib
from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write

FOLDER = BUILD / "pvt"
# bench -> rows it measures (the spec's `bench` field; tb_eye_prbs7 also gives tb_power)
BENCHES = ("tb_ac_boost", "tb_icmr_sweep", "tb_bias_cgm", "tb_eye_prbs7", "tb_sensitivity", "tb_offset_lane",
           "tb_offset_mc", "tb_kickback", "tb_supply_step", "tb_dcc_lock", "tb_dcc_pump")
NOT_RUN = {"eye_yield": "defined at ss/1.62 V/-40 C only (make mc, make mc500)",
           "duty_mc": "a Monte Carlo at its own corners (tb_dcc_mc)",
           "area": "a layout figure, no corner"}


def _done(bench: str, points: list[str]) -> bool:
    d = FOLDER / "results" / bench
    return all((d / f"{p}.json").is_file() for p in points)


def _dcc():
    """The corrector's benches (ibris/bench_dcc.py; bench_lane before they moved there)."""
    try:
        from . import bench_dcc
        return bench_dcc
    except ImportError:
        from . import bench_lane
        return bench_lane


def child(bench: str, points: list[str], form: str, workers: int | None) -> None:
    """One bench at the given points (run with IBRIS_BUILD=build/pvt: BUILD comes from it at import)."""
    from . import bench_bias, bench_ctle, bench_lane
    if bench == "tb_ac_boost":
        bench_ctle.ac_boost(points, form, workers)
    elif bench == "tb_icmr_sweep":
        bench_ctle.icmr_sweep(points, form, workers)
    elif bench == "tb_bias_cgm":
        bench_bias.run(form, workers, points)
    elif bench in ("tb_eye_prbs7", "tb_sensitivity"):
        # one run per corner and input CM writes tb_eye_prbs7, tb_power and tb_sensitivity (the bisection's
        # 100 mV trial is the eye run), here at every point
        bench_lane.eye_prbs7(points, form, workers, sens_points=points, power_points=points)
    elif bench == "tb_offset_lane":
        from . import bench_offset
        bench_offset.offset_lane(points, form, workers=workers)
    elif bench == "tb_offset_mc":
        # offset_mc starts every (corner, batch) at once: hand it as many corners as the workers allow
        step = max(1, (workers or 2) // bench_lane.MC_BATCHES)
        for k in range(0, len(points), step):
            bench_lane.offset_mc(points[k:k + step], form)
    elif bench == "tb_kickback":
        bench_lane.kickback(points, form, workers)
    elif bench == "tb_supply_step":
        bench_lane.supply_step(points, form, workers)
    elif bench == "tb_dcc_lock":
        _dcc().dcc_lock(points, form, workers)
    elif bench == "tb_dcc_pump":
        _dcc().dcc_pump(points, form, workers)
    else:
        raise IbrisError(f"unknown PVT bench '{bench}' (known: {', '.join(BENCHES)})")


def run(only: list[str] | None = None, points: list[str] | None = None, form: str = "full",
        workers: int | None = None) -> Iterator[str]:
    unknown = sorted(set(only or []) - set(BENCHES))
    if unknown:
        raise IbrisError(f"unknown PVT bench(es) {', '.join(unknown)} (known: {', '.join(BENCHES)})")
    pts = points or cornerlib.points("full")
    for p in pts:
        cornerlib.parse(p)
    env = {**os.environ, "IBRIS_BUILD": str(FOLDER), "IBRIS_FORM": form}
    lane_ran = False
    for bench in BENCHES:
        if only and bench not in only:
            continue
        if bench == "tb_sensitivity" and lane_ran:
            yield "pvt tb_sensitivity: measured inside tb_eye_prbs7 (same runs)"
            continue
        if not only and _done(bench, pts):
            yield f"pvt {bench}: results at all {len(pts)} points exist in {FOLDER} (kept)"
            continue
        code = (f"from ibris import pvt; pvt.child({bench!r}, {pts!r}, {form!r}, {workers!r})")
        r = subprocess.run([sys.executable, "-c", code], env=env, cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            tail = (r.stderr or r.stdout).strip().splitlines()[-1:] or ["?"]
            yield f"pvt {bench}: FAILED: {tail[0]}"
        else:
            lane_ran = lane_ran or bench in ("tb_eye_prbs7", "tb_sensitivity")
            yield f"pvt {bench}: {len(pts)} points ({form} form)"


def worst_cases(results: Path, sp: speclib.Spec, expected: list[str]) -> dict:
    """Per row: the worst corner and margin over every result file of the row's bench, how many of the
    expected points were measured, and PASS only if all were and none violates the limit."""
    vals: dict[str, dict[str, float]] = {}
    for f in sorted(results.rglob("*.json")) if results.is_dir() else []:
        doc = json.loads(f.read_text())
        for k, v in doc.get("values", {}).items():
            vals.setdefault(f"{doc['bench']}/{k}", {})[doc["corner"]] = float(v)
    rows = []
    for r in sp.rows:
        if r.id in NOT_RUN:
            rows.append({"id": r.id, "brief": r.brief, "limit": r.limit.text(r.unit), "status": "not run",
                         "why": NOT_RUN[r.id], "measured": 0, "expected": len(expected)})
            continue
        got = {c: v for c, v in vals.get(f"{r.bench}/{r.id}", {}).items() if c in expected}
        if not got:
            rows.append({"id": r.id, "brief": r.brief, "limit": r.limit.text(r.unit), "status": "not run",
                         "why": "no result", "measured": 0, "expected": len(expected)})
            continue
        worst = min(got, key=lambda c: r.limit.margin(got[c]))
        m = r.limit.margin(got[worst])
        complete = len(got) == len(expected)
        status = "FAIL" if m < 0 else ("PASS" if complete else "incomplete")
        rows.append({"id": r.id, "brief": r.brief, "limit": r.limit.text(r.unit), "unit": r.unit,
                     "worst_corner": worst, "worst_value": got[worst], "margin": m,
                     "failing": sorted(c for c, v in got.items() if r.limit.margin(v) < 0),
                     "measured": len(got), "expected": len(expected), "status": status})
    return {"results": str(results), "points": len(expected), "rows": rows}


def table(points: list[str] | None = None) -> dict:
    t = worst_cases(FOLDER / "results", speclib.load(), points or cornerlib.points("full"))
    atomic_write(FOLDER / "worst.json", json.dumps(t, indent=1) + "\n")
    return t


def format_table(t: dict) -> str:
    out = [f"PVT worst cases over {t['points']} points ({t['results']})",
           f"{'row':<12}  {'limit':<14}  {'worst corner':<14}  {'value':>10}  {'margin':>10}  {'points':>7}  status"]
    for r in t["rows"]:
        if "worst_corner" in r:
            out.append(f"{r['id']:<12}  {r['limit']:<14}  {r['worst_corner']:<14}  {r['worst_value']:>10.4g}  "
                       f"{r['margin']:>+10.4g}  {r['measured']:>3}/{r['expected']:<3}  {r['status']}")
        else:
            out.append(f"{r['id']:<12}  {r['limit']:<14}  {'-':<14}  {'-':>10}  {'-':>10}  "
                       f"{r['measured']:>3}/{r['expected']:<3}  {r['status']} ({r['why']})")
    return "\n".join(out)
