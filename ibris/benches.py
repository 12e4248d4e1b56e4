"""The bench registry `make sim` walks. Each bench measures spec rows and writes one result file per
corner, build/results/<bench>/<corner>.json, in the format ibris.check reads.

Milestone 1a has no lane yet: the channel is verified, and the area row carries the hand analysis'
estimate, flagged `"estimate": true` so the checker prints it as such (replaced by layout, issue 6).
Lane benches (boost, ICMR, eye, power, offset, ...) register here as issue 3 adds them.
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Callable, Iterator

from .errors import IbrisError
from .paths import BUILD, atomic_write

RESULTS = BUILD / "results"


def write_result(bench: str, corner: str, values: dict[str, float], estimate: bool = False) -> Path:
    path = RESULTS / bench / f"{corner}.json"
    doc = {"bench": bench, "corner": corner, "values": values}
    if estimate:
        doc["estimate"] = True
    atomic_write(path, json.dumps(doc, indent=1) + "\n")
    return path


def _channel(jobs: int | None) -> Iterator[str]:
    from . import channel

    meas = channel.measure_ngspice(channel.SUBCKT_PATH)
    yield "channel: " + ", ".join(f"{f / 1e6:g} MHz {db:.3f} dB" for f, db in sorted(meas.items()) if f > 1)


def _area_estimate(jobs: int | None) -> Iterator[str]:
    from . import hand

    if not hand.RESULT.exists():
        raise IbrisError(f"{hand.RESULT} missing: run `make hand` first")
    area = json.loads(hand.RESULT.read_text())["area"]["total_mm2"]
    write_result("layout_area", "layout", {"area": area}, estimate=True)
    yield f"layout_area: {area:.4f} mm2 (estimate from the hand analysis, until issue 6)"


def _ctle(name: str) -> Callable[[int | None], Iterator[str]]:
    """CTLE benches (ibris/bench_ctle.py); form from IBRIS_FORM=short|full (default short, CI)."""
    def run(jobs: int | None) -> Iterator[str]:
        from . import bench_ctle

        yield from bench_ctle.run_bench(name, jobs)
    return run


def _offset_mc(jobs: int | None) -> Iterator[str]:
    """The offset row from the fixed-seed mismatch Monte Carlo of the committed sizes (ibris/size.py),
    CTLE alone: flagged as an estimate until the lane top adds the latch's share (issue 3)."""
    from . import corners, params, size, spec

    s = params.read_sizes()
    for point in corners.row_points(spec.load().row("offset").corners):
        mc = size.offset_mc(s, point=point, tag=f"bench_{point}")
        worst_cm, worst = max(((cm, v["three_sigma"]) for cm, v in mc.items()), key=lambda x: x[1])
        write_result("tb_offset_mc", point, {"offset": worst}, estimate=True)
        yield (f"tb_offset_mc {point}: 3-sigma+|mean| {worst:.1f} mV at CM {worst_cm} V "
               f"({size.MC_SAMPLES} samples; estimate: CTLE alone)")


BENCHES: dict[str, Callable[[int | None], Iterator[str]]] = {
    "channel": _channel,
    "layout_area": _area_estimate,
    "tb_ac_boost": _ctle("tb_ac_boost"),
    "tb_icmr_sweep": _ctle("tb_icmr_sweep"),
    "tb_power": _ctle("tb_power"),
    "tb_offset_mc": _offset_mc,
}


def run_all(jobs: int | None = None) -> Iterator[str]:
    for name, bench in BENCHES.items():
        yield from bench(jobs)
