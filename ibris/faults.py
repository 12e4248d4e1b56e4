"""Planted schematic faults (issue 5): each is made on a copy and must make its named check FAIL.

    cs_tenth      the CTLE's Cs cut to a tenth (both pairs)      -> row boost        (tb_ac_boost)
    up_doubled    the corrector's UP pump source twice as wide   -> row duty         (tb_dcc_lock's power-up
                                                                                     section, typ)
    pair_resized  one device of the CTLE's n input pair 2x wide  -> row offset_cal   (tb_offset_mc, ss)
                  (the trim's reach: the imbalance drives the trim code to its end where the n pair
                  works, and the residual beyond the trim's reach is offset. The brief's untrimmed offset
                  row already fails without the plant (spec/unmet.yaml), so it could not tell a plant
                  from the design; this row passes without the plant)

A fault runs in its own process with IBRIS_BUILD=build/faults/<name> (its results never mix with the
real ones) and IBRIS_PARAMS / IBRIS_NETLIST pointing at the modified copies (ibris.engine.expand); the
sources are never touched. "Caught" means the row's limit is violated by a value the fault's run measured
(a row that merely lacks corners does not count). A plant that is not caught fails `make faults`.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

from . import netlist, params, spec
from .errors import IbrisError
from .paths import BUILD, ROOT, atomic_write

FAULTS = {
    "cs_tenth": ("boost", "the CTLE's Cs (ctle_w_cs_n/p) cut to a tenth"),
    "up_doubled": ("duty", "the duty-cycle corrector's UP source XMUP twice as wide"),
    "pair_resized": ("offset_cal", "XMN1 of the CTLE's n input pair twice as wide as XMN2"),
}


def _folder(name: str) -> Path:
    return BUILD / "faults" / name


def _copy_netlists(dst: Path) -> Path:
    out = dst / "netlist"
    out.mkdir(parents=True, exist_ok=True)
    for cell in netlist.cells():
        shutil.copy2(netlist.ensure(cell, "sim"), out / f"{cell}.spice")
    return out


def _edit(path: Path, device: str, key: str, new: str) -> None:
    text = path.read_text()
    pat = re.compile(rf"^({device} .*?\b{key}=)(\S+)", re.M)
    if not pat.search(text):
        raise IbrisError(f"{path}: no {key}= on {device} to plant the fault")
    path.write_text(pat.sub(lambda m: m.group(1) + new, text, count=1))


def prepare(name: str) -> dict[str, str]:
    """Make the fault's copies; returns the environment of its run."""
    if name not in FAULTS:
        raise IbrisError(f"unknown fault '{name}' (known: {', '.join(FAULTS)})")
    d = _folder(name)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    env = {"IBRIS_BUILD": str(d)}
    nl = _copy_netlists(d)
    env["IBRIS_NETLIST"] = str(nl)
    pfile = d / "params.spice"
    if name == "cs_tenth":
        s = params.read_sizes()
        atomic_write(pfile, params.to_spice(replace(s, cs_n=s.cs_n / 10), "planted fault: Cs / 10"))
    else:
        shutil.copy2(params.PARAMS, pfile)
    env["IBRIS_PARAMS"] = str(pfile)
    if name == "up_doubled":
        _edit(nl / "dcc_cp.spice", "XMUP", "W", "{2*dcc_wup}")
        # rx_lane's netlist holds its own copy of every child: edit it there too
        _edit(nl / "rx_lane.spice", "XMUP", "W", "{2*dcc_wup}")
    if name == "pair_resized":
        for cell in ("ctle_r2r", "rx_lane"):
            _edit(nl / f"{cell}.spice", "XMN1", "W", "{2*ctle_wn}")
    return env


def child(name: str) -> None:
    """The fault's run (in its own process: BUILD comes from IBRIS_BUILD at import)."""
    from . import bench_ctle, bench_dcc, bench_lane
    if name == "cs_tenth":
        bench_ctle.ac_boost()
    elif name == "up_doubled":
        # the power-up section alone: a doubled UP source takes the duty far out of its window there
        bench_dcc.power_up_duty(["tt_1v80_27"])
    elif name == "pair_resized":
        # a doubled device shifts the mean by ~20 mV: ten samples see it as surely as twenty, at half the cost
        bench_lane.offset_mc(["ss_1v62_m40"], n=10)


def judge(name: str) -> dict:
    """Whether the fault's run violates its row: values measured, worst margin."""
    sp = spec.load()
    row = sp.row(FAULTS[name][0])
    res = _folder(name) / "results" / row.bench
    vals = {}
    for f in sorted(res.glob("*.json")) if res.is_dir() else []:
        doc = json.loads(f.read_text())
        if row.id in doc["values"]:
            vals[doc["corner"]] = doc["values"][row.id]
    if not vals:
        return {"fault": name, "row": row.id, "caught": False, "why": "no measurement", "values": {}}
    worst = min(vals, key=lambda c: row.limit.margin(vals[c]))
    margin = row.limit.margin(vals[worst])
    caught = margin < 0
    # a row that already fails without the plant (on the unmet list) cannot tell the plant from the
    # design: the plant counts only where it makes the row worse than the list's own figure there
    from . import unmet
    listed = unmet.load(spec=sp).figure(row.id, "sch")
    if caught and listed is not None and worst in listed.values:
        caught = row.limit.margin(vals[worst]) < row.limit.margin(listed.values[worst]) - 1e-9
    return {"fault": name, "row": row.id, "caught": caught, "values": vals, "worst": worst,
            "margin": margin, "limit": row.limit.text(row.unit)}


def run(names: list[str] | None = None) -> list[dict]:
    out = []
    for name in names or list(FAULTS):
        env = {**os.environ, **prepare(name)}
        r = subprocess.run([sys.executable, "-c", f"from ibris import faults; faults.child({name!r})"],
                           env=env, cwd=ROOT, capture_output=True, text=True)
        if r.returncode != 0:
            tail = (r.stderr or r.stdout).strip().splitlines()[-1:] or ["?"]
            out.append({"fault": name, "row": FAULTS[name][0], "caught": False,
                        "why": f"the fault's run failed: {tail[0]}", "values": {}})
            continue
        out.append(judge(name))
    atomic_write(BUILD / "faults" / "faults.json", json.dumps(out, indent=1) + "\n")
    return out
