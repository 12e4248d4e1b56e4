"""Benchmark: the batch engine (one model load, many sims) against one `ngspice -b` process per sim.

Both modes run the same N AC simulations of a source-degenerated sky130 common-source stage at one corner,
with the nfet width and the degeneration resistor changed per sim, on one core each (the engine's single
ngspice process vs per-sim processes run one after another). Both times include everything the caller
waits for: process start, model load and the analyses. The two modes must give the same |H| (checked per
sim, at every frequency, 1e-6 relative), otherwise the comparison is meaningless and the run fails.
"""
from __future__ import annotations

import json
import subprocess
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import engine
from .errors import IbrisError
from .paths import BUILD, atomic_write

BENCH = "bench_engine"
POINT = "tt_1v80_27"
F_GAIN = 400e6            # Hz: gain reported and compared per sim
RTOL = 1e-6

# Parameter names must not clash with the kit's model expressions (which use w, l, ...).
_BODY = """
Vdd vdd 0 DC={vdd}
Vin in 0 DC 0.9 AC 1
Rd vdd out 2k
X1 out in s 0 sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1
Rs s 0 {rdeg}
Cl out 0 20f
"""
# dec 10 from 4 MHz lands exactly on 400 MHz (row 20).
COMMANDS = ["ac dec 10 4meg 40g", "wrdata {out} vm(out)"]


def deck(params: dict[str, float]) -> str:
    return ".param " + " ".join(f"{k}={v:.9g}" for k, v in params.items()) + "\n" + _BODY


def sweep(n: int) -> list[dict[str, float]]:
    """N distinct (width, degeneration) points."""
    return [{"wn": 2.0 + 8.0 * i / max(1, n - 1), "rdeg": 100.0 + 300.0 * ((i * 7) % n) / max(1, n)}
            for i in range(n)]


@dataclass
class BenchResult:
    n: int
    point: str
    engine_s: float
    process_s: float
    engine_sims_per_s: float
    process_sims_per_s: float
    ratio: float
    max_rel_diff: float
    agree: bool
    gain_400mhz_db: list[float]
    note: str = ("both modes on one core each: the engine's one ngspice process; "
                 "per-sim ngspice -b processes run serially")


def _gain_db(data: np.ndarray) -> float:
    f, mag = data[:, 0], data[:, 1]
    i = int(np.argmin(abs(f - F_GAIN)))
    if abs(f[i] / F_GAIN - 1) > 1e-6:
        raise engine.SimError(f"{BENCH}: no sweep point at {F_GAIN:g} Hz (nearest {f[i]:g})")
    return 20 * float(np.log10(mag[i]))


def run_engine(points: list[dict[str, float]]) -> list[np.ndarray]:
    jobs = [engine.Job(f"sim{i:03d}", COMMANDS, p) for i, p in enumerate(points)]
    res = engine.run_corner(BENCH, POINT, deck(points[0]), jobs)
    return [res[j.name].data for j in jobs]


def run_one_process(params: dict[str, float], folder: Path, name: str) -> np.ndarray:
    """One full `ngspice -b` run: its own process, its own model load."""
    out = folder / f"{name}.dat"
    out.unlink(missing_ok=True)
    control = "\n".join([".control", *(c.replace("{out}", out.name) for c in COMMANDS), "quit", ".endc"])
    text = (f"* {BENCH} {name} at {POINT}\n" + engine.corner_header(POINT) + engine.COUNT_BOUNDS + "\n"
            + deck(params) + control + "\n.end\n")
    (folder / f"{name}.spice").write_text(text)
    p = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    bad = engine._FATAL.search(log)
    if p.returncode != 0 or bad or not out.exists():
        why = engine._line_of(log, bad) if bad else f"exit {p.returncode}, data file missing or empty"
        raise engine.SimError(f"{BENCH} at {POINT}, {name} (ngspice -b): {why}")
    return engine._load(out)


def run_processes(points: list[dict[str, float]]) -> list[np.ndarray]:
    folder = BUILD / "run" / f"{BENCH}_proc" / POINT
    folder.mkdir(parents=True, exist_ok=True)
    engine.spiceinit(folder)
    return [run_one_process(p, folder, f"sim{i:03d}") for i, p in enumerate(points)]


def bench(n: int = 20) -> BenchResult:
    if n < 1:
        raise IbrisError(f"--n must be >= 1 (got {n})")
    points = sweep(n)
    t0 = time.perf_counter()
    a = run_engine(points)
    t1 = time.perf_counter()
    b = run_processes(points)
    t2 = time.perf_counter()

    worst, agree = 0.0, True
    for x, y in zip(a, b):
        if x.shape != y.shape:
            agree, worst = False, float("inf")
            continue
        rel = float(np.max(np.abs(x - y) / np.maximum(np.abs(y), 1e-300)))
        worst = max(worst, rel)
        ga, gb = _gain_db(x), _gain_db(y)
        if rel > RTOL or abs(ga - gb) > RTOL * max(abs(gb), 1e-12):
            agree = False
    te, tp = t1 - t0, t2 - t1
    return BenchResult(n=n, point=POINT, engine_s=te, process_s=tp, engine_sims_per_s=n / te,
                       process_sims_per_s=n / tp, ratio=tp / te, max_rel_diff=worst, agree=agree,
                       gain_400mhz_db=[round(_gain_db(x), 6) for x in a])


def format_result(r: BenchResult) -> str:
    lines = [
        f"bench-engine: {r.n} AC sims of a degenerated CS stage at {r.point}",
        f"  ({r.note})",
        f"  engine (1 ngspice, 1 model load) : {r.engine_s:8.2f} s  {r.engine_sims_per_s:8.3f} sims/s",
        f"  ngspice -b per sim (serial)      : {r.process_s:8.2f} s  {r.process_sims_per_s:8.3f} sims/s",
        f"ratio: {r.ratio:.2f}x  (goal >= 10x{'' if r.ratio >= 10 else ': NOT MET'})",
        f"results {'agree' if r.agree else 'DISAGREE'}: max relative |H| difference {r.max_rel_diff:.2e} "
        f"(limit {RTOL:g}); gain at 400 MHz {min(r.gain_400mhz_db):.3f}..{max(r.gain_400mhz_db):.3f} dB",
    ]
    return "\n".join(lines)


def write_json(r: BenchResult, path: Path | None = None) -> Path:
    path = path or BUILD / "bench_engine.json"
    atomic_write(path, json.dumps(asdict(r), indent=2) + "\n")
    return path
