"""The bench registry `make sim` walks. Each bench measures spec rows and writes one result file per
corner, build/results/<bench>/<corner>.json, in the format ibris.check reads.

The area row is measured on the rx_lane layout, which `make sim` builds in the same build folder when it
is missing or older than its generators, schematic and sizes (the layout flow is incremental); there is
no estimate. `make sim` runs every bench here in its short form (IBRIS_FORM=full for the full forms);
`python -m ibris sim --only NAME[,NAME]` runs a subset.
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Callable, Iterator

from .errors import IbrisError
from .paths import BUILD, atomic_write

RESULTS = BUILD / "results"


def write_result(bench: str, corner: str, values: dict[str, float]) -> Path:
    path = RESULTS / bench / f"{corner}.json"
    doc = {"bench": bench, "corner": corner, "values": values}
    atomic_write(path, json.dumps(doc, indent=1) + "\n")
    return path


def write_detail(bench: str, point: str, detail: dict) -> Path:
    """A bench's full figures at one corner, beside the engine's run folder:
    build/run/<bench>/<point>/measured.json (atomic; numpy scalars written as floats)."""
    path = BUILD / "run" / bench / point / "measured.json"
    atomic_write(path, json.dumps(detail, indent=1, default=float) + "\n")
    return path


def _channel(jobs: int | None) -> Iterator[str]:
    from . import channel

    meas = channel.measure_ngspice(channel.SUBCKT_PATH)
    yield "channel: " + ", ".join(f"{f / 1e6:g} MHz {db:.3f} dB" for f, db in sorted(meas.items()) if f > 1)


def _area(jobs: int | None) -> Iterator[str]:
    """The lane area, measured on the rx_lane layout in this build folder (built here when missing or
    stale: `python -m ibris.layout layout rx_lane`). DRC and LVS verdicts are reported beside it."""
    from .layout import flows

    v = flows.layout("rx_lane")
    got = v.get("area_mm2")
    if got is None:
        raise IbrisError(f"layout_area: the rx_lane layout flow gave no area ({v.get('gds')})")
    write_result("layout_area", "layout", {"area": got})
    lay = BUILD / "layout" / "rx_lane"
    signed = [f"{k} {'PASS' if (d := flows._verdict(lay / f'{k}.json')) and d.get('ok') else 'not run here'}"
              for k in ("drc", "lvs")]
    yield (f"layout_area: {got:.4f} mm2 measured on the rx_lane layout ({v['width_um']:.1f} x "
           f"{v['height_um']:.1f} um; {', '.join(signed)}){' (up to date)' if v.get('cached') else ''}")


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


def _offset(jobs: int | None) -> Iterator[str]:
    """The brief's offset row: the whole lane untrimmed, decided at `out` (ibris/bench_offset.py)."""
    from . import bench_offset

    yield from bench_offset.run_bench("tb_offset_lane", jobs)


def _mc(jobs: int | None) -> Iterator[str]:
    """The eye-yield Monte Carlo of the whole lane (ibris/bench_mc.py)."""
    from . import bench_mc

    yield from bench_mc.run_bench("tb_eye_mc", jobs)


def _dcc(name: str) -> Callable[[int | None], Iterator[str]]:
    """Duty-cycle corrector benches (ibris/bench_dcc.py); form from IBRIS_FORM (default short, CI)."""
    def run(jobs: int | None) -> Iterator[str]:
        from . import bench_dcc

        yield from bench_dcc.run_bench(name, jobs)
    return run


def _bias(jobs: int | None) -> Iterator[str]:
    from . import bench_bias

    yield from bench_bias.run_bench("tb_bias_cgm", jobs)


BENCHES: dict[str, Callable[[int | None], Iterator[str]]] = {
    "channel": _channel,
    "layout_area": _area,
    # the longest bench first (microseconds of the whole lane per corner): on few cores it then runs beside
    # the tests, and the run does not end on one long process while the other cores idle
    "tb_dcc_lock": _dcc("tb_dcc_lock"),
    "tb_ac_boost": _ctle("tb_ac_boost"),
    "tb_icmr_sweep": _ctle("tb_icmr_sweep"),
    "tb_bias_cgm": _bias,
    "tb_eye_prbs7": _lane("tb_eye_prbs7"),
    "tb_sensitivity": _lane("tb_sensitivity"),
    "tb_offset_lane": _offset,
    "tb_offset_mc": _lane("tb_offset_mc"),
    "tb_eye_mc": _mc,
    "tb_kickback": _lane("tb_kickback"),
    "tb_supply_step": _lane("tb_supply_step"),
    "tb_dcc_pump": _dcc("tb_dcc_pump"),
    "tb_dcc_mc": _dcc("tb_dcc_mc"),
}


def run_all(jobs: int | None = None, only: list[str] | None = None) -> Iterator[str]:
    unknown = sorted(set(only or []) - set(BENCHES))
    if unknown:
        raise IbrisError(f"unknown bench(es) {', '.join(unknown)} (known: {', '.join(BENCHES)})")
    for name, bench in BENCHES.items():
        if not only or name in only:
            yield from bench(jobs)
