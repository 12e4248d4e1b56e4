"""Batch ngspice engine: one model load per corner, many simulations per load.

Why a pipe and not one process per simulation: loading sky130's combined library costs ~3-4 s, while an
`alterparam` + `reset` + small analysis costs ~0.05-0.2 s (docs/engine.md, `make bench-engine`). So each
corner gets ONE ngspice process in pipe mode (`ngspice -p deck`); the engine writes each job's commands to
its stdin and reads its stdout up to a per-job marker. Corners run in parallel processes (one ngspice is
single-threaded).

Runs are bounded by count, never by the clock: every deck carries ngspice's iteration limits (COUNT_BOUNDS:
Newton iterations per DC point and per time point, gmin and source steps), and a transient whose step
falls below ngspice's minimum aborts ("timestep too small"), so every job ends after a bounded number of
iterations and time points however fast the machine is. No job has a wall-clock timeout.

Failure is never silent: a job whose data file was not written, whose output shows an aborted analysis
(an exceeded count among them), or whose ngspice died becomes a SimError naming bench, corner and job.
"""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import corners as cornerlib
from .errors import IbrisError
from .paths import BUILD, ROOT, pdk_dir, pdk_lib

# Lines in ngspice output that mean the analysis did not produce trustworthy data. gmin and source stepping
# failing are not among them: ngspice then finds the operating point by a pseudo-transient from zero
# ("Transient op"), which for circuits with a start-up (the bias cell) is the state power-up reaches; only
# its failure is fatal.
_FATAL = re.compile(
    r"(simulation\(s\) aborted|timestep too small|singular matrix|no such vector|"
    r"could not find a valid modelname|unknown subckt|error on line|Transient op failed|"
    r"operating point could not be found|iteration limit reached|Error: )",
    re.IGNORECASE,
)
_MARK = "@@IBRIS_DONE"
# ngspice's own counts, written into every deck so the bound each run has is stated where it runs. The
# values are ngspice 45's defaults as its `option` command prints them (stating them changes no result):
# Newton iterations per DC operating point (itl1) and per DC-sweep point (itl2), per transient time point
# before the step is cut (itl4); gminsteps=1 and srcsteps=1 select its own adaptive gmin and source
# stepping (a larger number would switch to the fixed-step algorithm and move operating points).
COUNT_BOUNDS = ".options itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"


class SimError(IbrisError):
    """A simulation that did not give data: names bench, corner and job."""


@dataclass
class Job:
    """One simulation inside a corner's ngspice: parameter values, then control commands.

    Commands may use {out} for the job's data file (ngspice `wrdata` target); every job must write it,
    so a missing file is proof that the analysis failed.
    """
    name: str
    commands: list[str]
    params: dict[str, float] = field(default_factory=dict)


@dataclass
class JobResult:
    name: str
    data: np.ndarray          # columns as written by wrdata
    log: str


def spiceinit(folder: Path) -> None:
    """The kit's ngspice settings (hsa behaviour, no model check) where ngspice will look for them."""
    shutil.copyfile(pdk_dir() / "libs.tech/combined/spinit", folder / ".spiceinit")


def expand(deck: str) -> str:
    """Substitute {ROOT}, {PARAMS} (design/params.spice) and {NETLIST} (build/netlist/sim); every
    {NETLIST}/<cell>.spice a deck includes is (re)netlisted from its xschem schematic first, if a schematic
    is newer than it (ibris.netlist.ensure).

    IBRIS_PARAMS and IBRIS_NETLIST point a run at other sizes or at other netlists of the same cells: a
    planted fault's modified copy (ibris/faults.py) or the layout's extracted netlists (build/pex)."""
    from . import netlist
    nl_dir = os.environ.get("IBRIS_NETLIST")
    if not nl_dir:
        for cell in dict.fromkeys(re.findall(r"\{NETLIST\}/(\w+)\.spice", deck)):
            netlist.ensure(cell, "sim")
        nl_dir = str(netlist.out_dir("sim"))
    params = os.environ.get("IBRIS_PARAMS", str(ROOT / "design" / "params.spice"))
    return deck.replace("{ROOT}", str(ROOT)).replace("{NETLIST}", nl_dir).replace("{PARAMS}", params)


def corner_header(point: str, mismatch: bool = False) -> str:
    """Model section, temperature and supply for a corner point. `mismatch` selects the kit's _mm section
    (process corner plus local mismatch drawn per instance)."""
    c = cornerlib.parse(point)
    section = c.lib_section + ("_mm" if mismatch else "")
    return (f".lib {pdk_lib()} {section}\n"
            f".temp {c.temp:g}\n"
            f".param vdd={c.vdd:g}\n")


class CornerRun:
    """One ngspice process holding one corner's models; `run(job)` simulates one job in it."""

    def __init__(self, bench: str, point: str, deck: str, folder: Path, mismatch: bool = False):
        self.bench, self.point, self.folder = bench, point, folder
        folder.mkdir(parents=True, exist_ok=True)
        spiceinit(folder)
        text = (f"* {bench} at {point}\n" + corner_header(point, mismatch) + COUNT_BOUNDS + "\n"
                + expand(deck))
        if not text.rstrip().lower().endswith(".end"):
            text += "\n.end\n"
        (folder / "deck.spice").write_text(text)
        self.proc = subprocess.Popen(
            # ngspice block-buffers a piped stdout, so the marker would never arrive: unbuffer it.
            ["stdbuf", "-o0", "-e0", "ngspice", "-p", "deck.spice"], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self._n = 0
        load_log = self._exchange([], "load")
        bad = _FATAL.search(load_log)
        if bad:
            self.close()
            raise SimError(f"{bench} at {point}: netlist did not load: {_line_of(load_log, bad)}")

    def send(self, commands: list[str], what: str) -> str:
        """Control commands outside a job (a preamble: threads, seed, options; a Monte Carlo draw): their
        output, or a SimError naming bench, corner and `what` if ngspice reports a failure."""
        log = self._exchange(commands, what)
        bad = _FATAL.search(log)
        if bad:
            raise SimError(f"{self.bench} at {self.point}, {what}: {_line_of(log, bad)}")
        return log

    def _exchange(self, commands: list[str], job: str) -> str:
        """Send commands, then a marker; return everything printed up to the marker. It waits as long as
        ngspice works: the job's end is bounded by ngspice's counts (module docstring), not by a clock."""
        self._n += 1
        mark = f"{_MARK} {self._n}"
        try:
            self.proc.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SimError(f"{self.bench} at {self.point}, job {job}: ngspice exited "
                           f"(code {self.proc.wait()}) before the job") from None
        buf = b""
        fd = self.proc.stdout.fileno()
        while True:
            # The marker is echoed twice: once as the command, once as its output (a line of its own).
            text = buf.decode(errors="replace")
            if mark in text.splitlines() or any(l.strip() == mark for l in text.splitlines()):
                return text
            # ngspice asks on stdin after a netlist error and would wait for ever: that is fatal.
            if "y/n ?" in text or "fatal error in ngspice" in text:
                self.kill()
                bad = _FATAL.search(text) or re.search(r".*(error|Undefined).*", text, re.I)
                why = _line_of(text, bad) if bad else "netlist error"
                raise SimError(f"{self.bench} at {self.point}, job {job}: ngspice stopped: {why}")
            chunk = os.read(fd, 1 << 16)
            if not chunk:
                code = self.proc.wait()
                tail = " | ".join(buf.decode(errors="replace").strip().splitlines()[-3:])
                raise SimError(f"{self.bench} at {self.point}, job {job}: ngspice exited "
                               f"(code {code}) mid-job: {tail}")
            buf += chunk

    def run(self, job: Job) -> JobResult:
        out = self.folder / f"{_safe(job.name)}.dat"
        out.unlink(missing_ok=True)
        cmds = [f"alterparam {k}={v:.9g}" for k, v in job.params.items()]
        if job.params:
            cmds.append("reset")
        cmds += [c.replace("{out}", out.name) for c in job.commands]
        log = self._exchange(cmds, job.name)
        bad = _FATAL.search(log)
        if bad:
            raise SimError(f"{self.bench} at {self.point}, job {job.name}: {_line_of(log, bad)}")
        if not out.exists() or out.stat().st_size == 0:
            raise SimError(f"{self.bench} at {self.point}, job {job.name}: no data written "
                           "(analysis did not complete)")
        return JobResult(job.name, _load(out), log)

    def kill(self) -> None:
        if self.proc.poll() is None:
            self.proc.kill()
            self.proc.wait()

    def close(self) -> None:
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.kill()

    def __enter__(self) -> "CornerRun":
        return self

    def __exit__(self, *exc) -> None:
        self.close()


def run_corner(bench: str, point: str, deck: str, jobs: list[Job], mismatch: bool = False,
               preamble: list[str] | None = None) -> dict[str, JobResult]:
    """All jobs of one bench at one corner, in one ngspice (one model load).

    `preamble` runs once after the load (e.g. `setseed 7` before Monte Carlo jobs).
    """
    folder = BUILD / "run" / bench / (point + ("_mm" if mismatch else ""))
    with CornerRun(bench, point, deck, folder, mismatch) as cr:
        if preamble:
            cr.send(preamble, "preamble")
        return {j.name: cr.run(j) for j in jobs}


def cpu_seconds() -> float:
    """CPU seconds of this process and of its finished children (the ngspice processes): a bench's
    report line gives its CPU time beside its wall time, which on a loaded machine says more."""
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def workers_for(workers: int | None, n: int | None = None) -> int:
    """Parallel ngspice processes: the caller's count, else IBRIS_JOBS, else the machine's cores; at most
    n (the jobs there are), at least one."""
    w = workers or int(os.environ.get("IBRIS_JOBS", os.cpu_count() or 2))
    return max(1, min(w, n) if n is not None else w)


def run_corners(bench: str, points: list[str], deck: str, jobs_for, workers: int | None = None,
                mismatch: bool = False, preamble: list[str] | None = None) -> dict[str, dict[str, JobResult]]:
    """One ngspice per corner, corners in parallel. `jobs_for(point)` gives that corner's jobs.

    The first failing corner's SimError is raised (after the others finish), never swallowed.
    """
    with ThreadPoolExecutor(max_workers=workers_for(workers, len(points))) as ex:
        futs = {p: ex.submit(run_corner, bench, p, deck, jobs_for(p), mismatch, preamble) for p in points}
        return gather(futs)


def gather(futs: dict) -> dict:
    """Wait for every corner, then raise the first corner's error: no failure is swallowed, and no
    corner is abandoned half-way (its process is closed by its own context)."""
    out, errors = {}, []
    for p, f in futs.items():
        try:
            out[p] = f.result()
        except IbrisError as e:
            errors.append(e)
    if errors:
        raise errors[0]
    return out


def _load(path: Path) -> np.ndarray:
    try:
        return np.atleast_2d(np.loadtxt(path))
    except ValueError as e:
        raise SimError(f"unreadable data file {path.name}: {e}") from None


def _line_of(log: str, m: re.Match) -> str:
    start = log.rfind("\n", 0, m.start()) + 1
    end = log.find("\n", m.end())
    return log[start:end if end >= 0 else None].strip()[:200]


def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_.-]", "_", name)


class CornerPool:
    """Long-lived ngspice processes, one per corner, for many rounds of jobs (the optimiser's candidates,
    Monte Carlo batches): each corner loads its models once for the whole search.

    `run(jobs_for)` sends every corner its jobs in parallel and returns {point: {job: JobResult}}; a dead
    process (a crash) is restarted for the next round, and its error is raised for this one.
    """

    def __init__(self, bench: str, points: list[str], deck: str, mismatch: bool = False,
                 preamble: list[str] | None = None):
        self.bench, self.points, self.deck, self.mismatch = bench, points, deck, mismatch
        self.preamble = preamble or []
        self.runs: dict[str, CornerRun] = {}
        self.pool = ThreadPoolExecutor(max_workers=len(points))

    def _run(self, point: str) -> CornerRun:
        cr = self.runs.get(point)
        if cr is None or cr.proc.poll() is not None:
            folder = BUILD / "run" / self.bench / (point + ("_mm" if self.mismatch else ""))
            cr = self.runs[point] = CornerRun(self.bench, point, self.deck, folder, self.mismatch)
            if self.preamble:
                cr.send(self.preamble, "preamble")
        return cr

    def _corner(self, point: str, jobs: list[Job]) -> dict[str, JobResult]:
        cr = self._run(point)
        return {j.name: cr.run(j) for j in jobs}

    def run(self, jobs_for) -> dict[str, dict[str, JobResult]]:
        return gather({p: self.pool.submit(self._corner, p, jobs_for(p)) for p in self.points})

    def close(self) -> None:
        for cr in self.runs.values():
            cr.close()
        self.pool.shutdown()

    def __enter__(self) -> "CornerPool":
        return self

    def __exit__(self, *exc) -> None:
        self.close()
