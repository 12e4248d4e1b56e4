"""Running the EDA tools in batch: Magic, netgen, KLayout. Always under a timeout, stdin from /dev/null,
output captured to a log beside the results; a tool that cannot start, times out or crashes is a
one-line IbrisError."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

from .. import paths
from ..errors import IbrisError

DONE = "IBRIS-DONE"   # every Magic script prints this last: its absence means Magic did not finish


def tool(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise IbrisError(f"{name} not found on PATH (see /work/shared/TOOLCHAIN.md)")
    return exe


def pdk() -> Path:
    d = paths.pdk_dir()
    for f in ("libs.tech/magic/sky130A.magicrc", "libs.tech/netgen/sky130A_setup.tcl",
              "libs.tech/klayout/drc/sky130A_mr.drc"):
        if not (d / f.replace("sky130A", d.name)).is_file():
            raise IbrisError(f"{d / f}: missing from the kit (check PDK_ROOT and PDK)")
    return d


def magicrc() -> Path:
    d = pdk()
    return d / "libs.tech/magic" / f"{d.name}.magicrc"


def run(cmd: list[str], what: str, cwd: Path, log: Path, timeout: float) -> tuple[int, str, float]:
    """Run; return (exit code, combined output, seconds). Writes the output to `log`."""
    t0 = time.monotonic()
    try:
        r = subprocess.run(cmd, stdin=subprocess.DEVNULL, capture_output=True, text=True, cwd=cwd,
                           timeout=timeout, errors="replace")
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log.write_text(out)
        raise IbrisError(f"{what}: timed out after {timeout:.0f} s (log: {log})") from None
    except OSError as e:
        raise IbrisError(f"{what}: cannot run {cmd[0]}: {e}") from None
    dt = time.monotonic() - t0
    out = (r.stdout or "") + (r.stderr or "")
    log.write_text(out)
    return r.returncode, out, dt


def _kit_state() -> dict[str, float]:
    """mtimes of the kit's Magic device library (where the device generators read fixed cells):
    Magic writes .ext or .mag files next to a cell it did not load from the working folder unless told
    otherwise, so every run checks that it left the kit alone."""
    d = pdk() / "libs.ref" / "sky130_fd_pr" / "mag"
    if not d.is_dir():
        return {}
    st = {str(d): d.stat().st_mtime}
    with os.scandir(d) as it:
        for e in it:
            st[e.path] = e.stat().st_mtime
    return st


def magic(script: Path, cwd: Path, log: Path, what: str, timeout: float = 300) -> tuple[str, float]:
    """Run a Magic Tcl script in batch; it must end by printing DONE. Returns (output, seconds)."""
    before = _kit_state()
    rc, out, dt = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                      what, cwd, log, timeout)
    after = _kit_state()
    if after != before:
        changed = sorted(k for k in set(before) | set(after) if before.get(k) != after.get(k))
        raise IbrisError(f"{what}: Magic wrote into the kit ({', '.join(changed[:3])}): a flow bug, fix it")
    if rc < 0 or rc >= 128:
        raise IbrisError(f"{what}: Magic crashed (signal {abs(rc) if rc < 0 else rc - 128}; log: {log})")
    if DONE not in out:
        err = next((l for l in out.splitlines() if "rror" in l), "no completion marker")
        raise IbrisError(f"{what}: Magic did not finish ({err.strip()}; log: {log})")
    return out, dt


def env_clean() -> dict[str, str]:
    return dict(os.environ)
