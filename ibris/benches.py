"""The bench registry `make sim` walks. Each bench measures spec rows and writes one result file per
corner, build/results/<bench>/<corner>.json, in the format ibris.check reads.

The area row carries the hand analysis' estimate, flagged `"estimate": true` so the checker prints it as
such, until the layout measures it (issue 6). `make sim` runs every bench here in its short form
(IBRIS_FORM=full for the full forms); `python -m ibris sim --only NAME[,NAME]` runs a subset.
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Callable, Iterator

from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write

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
    # the draft layout, where one was built: said beside the estimate, so the estimate cannot hide it
    lay = BUILD / "layout" / "rx_lane" / "layout.json"
    if lay.exists():
        got = json.loads(lay.read_text()).get("area_mm2")
        if got is not None:
            yield (f"layout_area: the draft layout (issue 6, not yet signed off) measures {got:.4f} mm2 "
                   f"({lay.relative_to(ROOT)}, `make layout`)")


def _ctle(name: str) -> Callable[[int | None], Iterator[str]]:
    """CTLE benches (ibris/bench_ctle.py); form from IBRIS_FORM=short|full (default short, CI)."""
    def run(jobs: int | None) -> Iterator[str]:
        from . import bench_ctle

        yield from bench_ctle.run_bench(name, jobs)
    return run


def _lane(name: str) -> Callable[[int | None], Iterator[str]]:
    """Lane benches (ibris/bench_lane.py); form from IBRIS_FORM=short|full (default short, CI)."""
    def run(jobs: int | None) -> Iterator[str]:
        from . import bench_lane

        yield from bench_lane.run_bench(name, jobs)
    return run


def _bias(jobs: int | None) -> Iterator[str]:
    from . import bench_bias

    yield from bench_bias.run_bench("tb_bias_cgm", jobs)


BENCHES: dict[str, Callable[[int | None], Iterator[str]]] = {
    "channel": _channel,
    "layout_area": _area_estimate,
    "tb_ac_boost": _ctle("tb_ac_boost"),
    "tb_icmr_sweep": _ctle("tb_icmr_sweep"),
    "tb_bias_cgm": _bias,
    "tb_eye_prbs7": _lane("tb_eye_prbs7"),
    "tb_sensitivity": _lane("tb_sensitivity"),
    "tb_offset_mc": _lane("tb_offset_mc"),
    "tb_kickback": _lane("tb_kickback"),
    "tb_supply_step": _lane("tb_supply_step"),
    "tb_dcc_lock": _lane("tb_dcc_lock"),
}


def run_all(jobs: int | None = None, only: list[str] | None = None) -> Iterator[str]:
    unknown = sorted(set(only or []) - set(BENCHES))
    if unknown:
        raise IbrisError(f"unknown bench(es) {', '.join(unknown)} (known: {', '.join(BENCHES)})")
    for name, bench in BENCHES.items():
        if not only or name in only:
            yield from bench(jobs)
