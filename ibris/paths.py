"""Where things live. The kit is used where it lies ($PDK_ROOT/$PDK); nothing of it is copied."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import IbrisError

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("IBRIS_BUILD", ROOT / "build"))
SPEC = ROOT / "spec"
SIM = ROOT / "sim"
REPORTS = ROOT / "reports"


def pdk_dir() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IbrisError("PDK_ROOT is not set (export PDK_ROOT=/path/to/pdks, e.g. /opt/pdk)")
    d = Path(root) / os.environ.get("PDK", "sky130A")
    if not (d / "libs.tech/combined/sky130.lib.spice").is_file():
        raise IbrisError(f"no sky130 ngspice library under {d} (check PDK_ROOT and PDK)")
    return d


def pdk_lib() -> Path:
    """The combined model library: loads ~3x faster than libs.tech/ngspice's (TOOLCHAIN.md)."""
    return pdk_dir() / "libs.tech/combined/sky130.lib.spice"


def atomic_write(path: Path, text: str) -> None:
    """Write whole or not at all: an interrupted run never leaves half a result behind."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
