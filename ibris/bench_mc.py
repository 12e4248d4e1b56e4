"""Eye-yield Monte Carlo of the whole lane (issue 5's headline), `make mc500`, and the 1.6 Gb/s run.

    tb_eye_mc   tb_lane_prbs.spice  row eye_yield: fixed-seed local mismatch (kit _mm sections), the whole
                                    rx_lane receiving PRBS7 at 100 mV through the channel; per sample the eye
                                    height (latch output) and width (CMOS out) against the rows eye_height and
                                    eye_width; yield = the share of samples with both at or above their limits
    tb_eye_1g6  tb_lane_prbs.spice  report only (no row): the same lane and channel at 1.6 Gb/s, typ and ss

Each sample is the lane as a user gets it (the brief's row): the offset trim at its no-trim reset code and
no calibration by the bench. The same samples give the untrimmed input offset at the latch output at the
operating common mode, in the pins' differential; the offset row itself is tb_offset_lane's (decided at
`out`, over the input common-mode grid). `python -m ibris mc --calibrated` runs the comparison: the bench's
own trim search (ibris.bench_lane.calibration, successive approximation on the latch output) before each
eye, which a controller reading only `out` cannot do as such (no row).

Reproducible draws (TOOLCHAIN.md): one ngspice per batch of BATCH samples, `setseed` once, then per sample
`mc_source` (a fresh draw of every device's mismatch) before its first analysis. Sample i is draw
i % BATCH of batch i // BATCH, seeded seed * 1000 + batch: the numbers of a sample depend on the seed and
its index only, so the 40-run form is the first 40 samples of the 500-run one, and a batch can be rerun
alone. No job of a sample changes a .param (alterparam + reset would redraw the mismatch): the deck's
defaults are the bench's amplitude and common mode, the code is set with `alter` on the pin sources.

Known limit (measured, not hidden): at ss/1.62 V/-40 C with mismatch, the whole lane's DC solution is not
unique, and ngspice's operating points start from the previous analysis' solution. A sample's calibration
code and offsets therefore depend on what ran before it in the same process, not on its draw alone (one
draw gave codes 18, 17 and 12 after three different histories). Every batch runs the same command sequence,
so a rerun batch reproduces its numbers exactly (tests/test_mc.py reruns samples and compares); a batch
resumed after a dead ngspice (fast-forwarded draws) keeps the draws but may not keep the figures. An
offset sweep that finds a state no input moves is recorded as offset_error (it leaves the eye alone).

Each finished batch is written atomically to build/mc/<point>/<fingerprint>/batch_NNNN.json; the
fingerprint covers the deck, every file it includes (sizes, netlists, channel), the seed, the batch size,
the record length and the calibration switch, so a run that was interrupted resumes where it stopped and
a changed design starts afresh. Merging the batches (`merge`) refuses gaps and duplicates.
"""
from __future__ import annotations

import hashlib
import json
import math
import os
import re
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path
from typing import Callable, Iterator

import numpy as np

from . import bench_lane as lane
from . import corners as cornerlib
from . import engine
from .bench_ctle import CM_NOM, SETTLE, STEP, TAIL, TMAX, TR, UI
from .benches import write_detail, write_result
from .corners import check_form as _form
from .corners import form_from_env
from .errors import IbrisError
from .eye import PRBS7_PERIOD, eye, prbs7, pwl
from .paths import BUILD, REPORTS, ROOT, atomic_write

BENCH = "tb_eye_mc"
ROW = "eye_yield"
LIMIT_ROWS = ("eye_height", "eye_width")
MC_POINT = "ss_1v62_m40"          # the brief: 1.62 V, ss, -40 C
SEED = 23
BATCH = 4                          # samples per ngspice process (one model load per batch)
# samples per corner and form: the brief's 40 at the headroom corner in the full form (`make mc`);
# CI's short form takes 8 there (all must open for the row's 95 %) and a few at typ, which the checker
# holds for every row
SAMPLES = {"short": {"typ": 4, MC_POINT: 8},
           "full": {"typ": 8, MC_POINT: 40}}
N_LARGE = 500                      # `make mc500`
CM = CM_NOM                        # the operating common mode of the eye bench (and of the calibration)
AMP = lane.AMP
SCHEMA = 1                         # bump when a batch file's content changes meaning
HIST_PNG = REPORTS / "mc500_hist.png"


def _typ() -> str:
    return cornerlib.points("typ")[0]


def samples_for(form: str) -> dict[str, int]:
    """{corner point: samples} of the row's form (typ is named by the corners file)."""
    got = SAMPLES[_form(form)]
    return {(_typ() if k == "typ" else k): v for k, v in got.items()}


def vid_span(pin_span: float) -> float:
    """The input source's value giving about `pin_span` of differential at the lane's pins: it sits behind
    50 ohm in front of the matched channel, which halves it. The offsets are fitted against the measured
    pins' differential, so this only sets the sweep's range."""
    return 2 * pin_span


def batch_seed(seed: int, b: int) -> int:
    return seed * 1000 + b


def plan(n: int, batch: int = BATCH) -> list[tuple[int, list[int]]]:
    """The batches of an n-sample run: (batch index, sample indices). Batch b always holds the samples
    b*batch .. b*batch+batch-1, so a sample's draw does not depend on n."""
    if n <= 0:
        raise IbrisError(f"Monte Carlo needs at least one sample, got {n}")
    return [(b, list(range(b * batch, min(n, (b + 1) * batch)))) for b in range((n + batch - 1) // batch)]


# ------------------------------------------------------------------ pure: judging, merging, yield

def limits() -> dict[str, object]:
    from . import spec as speclib
    sp = speclib.load()
    return {r: sp.row(r).limit for r in LIMIT_ROWS}


def opens(sample: dict, lims: dict) -> bool:
    """The eye opens: no simulation error, height and width each at or above its row's limit."""
    if sample.get("error"):
        return False
    return (lims["eye_height"].margin(sample["eye_lat_mv"]) >= 0
            and lims["eye_width"].margin(sample["width_out_ui"]) >= 0)


def lower_bound(k: int, n: int, conf: float = 0.95) -> float:
    """One-sided Clopper-Pearson lower bound (%) of the true yield after k of n samples opened."""
    from scipy.stats import beta
    return 0.0 if k == 0 else 100.0 * float(beta.ppf(1 - conf, k, n - k + 1))


def _stats(a) -> dict:
    a = np.asarray([x for x in a if x is not None and math.isfinite(x)], float)
    if len(a) == 0:
        return {"n": 0}
    sd = float(a.std(ddof=1)) if len(a) > 1 else 0.0
    return {"n": int(len(a)), "mean": float(a.mean()), "sigma": sd, "min": float(a.min()),
            "max": float(a.max()), "three_sigma": 3 * sd + abs(float(a.mean()))}


def summarise(samples: list[dict], lims: dict) -> dict:
    """Yield and distributions of merged samples (each: index i, measured figures or an error)."""
    if not samples:
        raise IbrisError("no Monte Carlo samples to summarise")
    ok = [s for s in samples if opens(s, lims)]
    good = [s for s in samples if not s.get("error")]
    n, k = len(samples), len(ok)
    return {
        "n": n, "opened": k, "yield_pct": 100.0 * k / n, "lower95_pct": lower_bound(k, n),
        "failed": [{"i": s["i"], "why": s.get("error") or
                    f"eye {s['eye_lat_mv']:.1f} mV, width {s['width_out_ui']:.3f} UI"}
                   for s in samples if not opens(s, lims)],
        "eye_lat_mv": _stats(s["eye_lat_mv"] for s in good),
        "width_out_ui": _stats(s["width_out_ui"] for s in good),
        "offset_raw_mv": _stats(s.get("offset_raw_mv") for s in good),
        "offset_resid_mv": _stats(s.get("offset_resid_mv") for s in good if s.get("calibrated")),
        "codes_at_end": sum(s.get("code") in (0, (1 << lane.OS_BITS) - 1) for s in good),
        "offset_errors": [{"i": s["i"], "why": s["offset_error"]} for s in good if s.get("offset_error")],
        "limits": {r: lims[r].text("") .strip() for r in LIMIT_ROWS},
    }


def merge(docs: list[dict], n: int) -> list[dict]:
    """Samples 0..n-1 from batch documents, in index order; a gap or a duplicate is an error."""
    got: dict[int, dict] = {}
    for d in docs:
        for s in d["samples"]:
            if s["i"] in got:
                raise IbrisError(f"Monte Carlo sample {s['i']} given twice (batch {d['batch']})")
            got[s["i"]] = s
    missing = [i for i in range(n) if i not in got]
    if missing:
        raise IbrisError(f"Monte Carlo samples missing: {missing[:10]}{' ...' if len(missing) > 10 else ''}")
    return [got[i] for i in range(n)]


# ------------------------------------------------------------------ batch files (resumable)

_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.M | re.I)


def _includes(deck: str) -> dict[str, bytes]:
    """{include path as written: its content} of every file the deck includes (none of them includes more)."""
    out = {}
    for inc in _INCLUDE.findall(deck):
        p = Path(inc.strip("'\""))
        out[inc] = p.read_bytes() if p.is_file() else f"missing {p}".encode()
    return out


def _key(deck: str, blobs: dict[str, bytes], extra: dict) -> str:
    h = hashlib.sha256(deck.encode())
    for inc in blobs:                  # in the deck's order
        h.update(blobs[inc])
    h.update(json.dumps({**extra, "schema": SCHEMA}, sort_keys=True).encode())
    return h.hexdigest()[:16]


def fingerprint(deck: str, extra: dict) -> str:
    """Hash of the expanded deck, the content of every file it includes, and the run's settings."""
    return _key(deck, _includes(deck), extra)


def snapshot(deck: str, folder: Path, extra: dict) -> tuple[str, str, Path]:
    """The run's key and folder, and the deck pointed at copies of its included files inside that folder:
    a run lasts hours (`make mc500`) while the design may change under it, and every batch, resumed ones
    too, must simulate what the key names."""
    blobs = _includes(deck)
    key = _key(deck, blobs, extra)
    run = folder / key
    for k, (inc, data) in enumerate(blobs.items()):
        dst = run / "inputs" / f"{k}_{Path(inc.strip(chr(39) + chr(34))).name}"
        if not dst.is_file() or dst.read_bytes() != data:
            dst.parent.mkdir(parents=True, exist_ok=True)
            tmp = dst.with_name(f".{dst.name}.{os.getpid()}.tmp")
            tmp.write_bytes(data)
            os.replace(tmp, dst)
        deck = re.sub(rf"^(\s*\.include\s+){re.escape(inc)}\s*$", lambda m: m.group(1) + str(dst), deck,
                      flags=re.M | re.I)
    return deck, key, run


def batch_path(folder: Path, b: int) -> Path:
    return folder / f"batch_{b:04d}.json"


def load_batch(folder: Path, b: int, key: str, want: list[int]) -> dict | None:
    """A finished batch's document, or None if absent, unreadable, of another run, or incomplete."""
    p = batch_path(folder, b)
    try:
        doc = json.loads(p.read_text())
    except (OSError, json.JSONDecodeError):
        return None
    if doc.get("key") != key or doc.get("batch") != b or [s.get("i") for s in doc.get("samples", [])] != want:
        return None
    return doc


Runner = Callable[[int, list[int]], dict]


def run_batches(folder: Path, key: str, n: int, runner: Runner, workers: int = 1,
                progress: Callable[[str], None] | None = None) -> list[dict]:
    """Every batch of an n-sample run: finished ones are read back, the others run (`runner(b, idx)`
    returns the batch's samples) `workers` at a time, each written atomically when it ends. Returns the
    batch documents in batch order."""
    todo, docs = [], {}
    for b, idx in plan(n):
        doc = load_batch(folder, b, key, idx)
        if doc is None:
            todo.append((b, idx))
        else:
            docs[b] = doc
    total = len(plan(n))
    say = progress or (lambda s: None)
    if docs:
        say(f"resuming: {len(docs)} of {total} batches already done in {folder}")
    start = time.monotonic()

    def one(b: int, idx: list[int]) -> dict:
        t0 = time.monotonic()
        samples = runner(b, idx)
        doc = {"key": key, "batch": b, "samples": samples, "seconds": time.monotonic() - t0}
        atomic_write(batch_path(folder, b), json.dumps(doc, indent=1, default=float) + "\n")
        return doc

    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        futs = {ex.submit(one, b, idx): b for b, idx in todo}
        pending = set(futs)
        done_now = 0
        errors = []
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for f in finished:
                b = futs[f]
                try:
                    docs[b] = f.result()
                except IbrisError as e:
                    errors.append(e)
                    continue
                done_now += 1
                el = time.monotonic() - start
                left = len(todo) - done_now
                eta = el / done_now * left / 1.0
                nd = sum(len(d["samples"]) for d in docs.values())
                say(f"batch {b} done ({docs[b]['seconds']:.0f} s): {len(docs)}/{total} batches, {nd}/{n} samples,"
                    f" {el:.0f} s elapsed, ~{eta:.0f} s left")
        if errors:
            raise errors[0]
    return [docs[b] for b, _ in plan(n)]


# ------------------------------------------------------------------ the simulation of one batch

def stimulus(nbits: int, ui: float = UI) -> str:
    """The eye bench's PRBS7 unit pattern (ibris.eye.pwl), but starting and ending at 0: every operating
    point (a DC analysis, or ngspice's transient operating point, which takes a source's value at t = 0)
    then sees zero differential from the pattern; the first bit ramps from 0 within its TR, in the bits the
    eye discards, and the return to 0 lies after the record."""
    bits = prbs7(nbits + TAIL)
    v = [float(x) for x in pwl(bits, ui, TR, 2.0)[4:-1].split()]
    pts = list(zip(v[0::2], v[1::2]))
    pts = [(0.0, 0.0), (TR, pts[0][1])] + pts[1:] + [(len(bits) * ui + TR, 0.0)]
    return "PWL(" + " ".join(f"{a:.6g} {b:.6g}" for a, b in pts) + ")"


# The offset sweeps need a DC source at the input: a zero-valued source in the p leg, before the channel
# (the pattern source's DC value would be ignored by a transient operating point, see `stimulus`).
_RSP = re.compile(r"^Rsp\s+sp\s+chp\s+50\s*$", re.M)
VID = "vidp"


def _deck(nbits: int, ui: float = UI) -> str:
    deck = lane._deck("tb_lane_prbs", PRBS7_PWL=stimulus(nbits, ui))
    if len(_RSP.findall(deck)) != 1:
        raise IbrisError("tb_lane_prbs.spice: no single 'Rsp sp chp 50' line to put the offset source in")
    deck = _RSP.sub(f"{VID.capitalize()} sp spd DC=0\nRsp  spd chp 50", deck)
    m = re.search(r"^\.param\s+(.*)$", deck, re.M)
    got = dict(re.findall(r"(\w+)=(\S+)", m.group(1))) if m else {}
    # the samples' jobs cannot set .params (a reset redraws the mismatch): the deck's defaults must be ours
    if float(got.get("amp", "nan")) != AMP or float(got.get("vcm", "nan")) != CM:
        raise IbrisError(f"tb_lane_prbs.spice: default amp/vcm {got.get('amp')}/{got.get('vcm')} are not the "
                         f"Monte Carlo's {AMP}/{CM}")
    return deck


# Every operating point by ngspice's transient operating point, never by Newton, gmin or source stepping
# from zero: those found, for some draws at ss/1.62 V/-40 C, a state of the whole lane with its bias cell
# off (a latch output that no input moved), which misled the calibration; the pseudo-transient powers the
# bias up through its start-up as the silicon does. (10 us: the bias and the loops settle in ~1 us.)
OPTRAN = "optran 0 0 0 100n 10u 0"


def _eye_job(name: str, nbits: int) -> engine.Job:
    # the eye bench's own commands (vlat, vout, power), without its .param changes
    return engine.Job(name, lane._prbs_job(name, nbits, AMP, CM).commands, {})


def sample_jobs(i: int, vdd: float, nbits: int, calibrate: bool) -> list[engine.Job]:
    """One sample: a fresh draw, the untrimmed offset (mid-scale code), the calibration, the eye."""
    raw = engine.Job(f"raw{i}", ["mc_source", f"alter vcm dc = {CM:g}", f"let osc = {lane.OS_MID}",
                                 *lane._code_sources("osc", vdd),
                                 f"dc {VID} {-vid_span(lane.RAW_SPAN):g} {vid_span(lane.RAW_SPAN):g} "
                                 f"{vid_span(lane.RAW_SPAN):g}",
                                 "wrdata {out} v(lat_outp)-v(lat_outn) v(rxp)-v(rxn)"])
    jobs = [raw]
    if calibrate:
        jobs.append(engine.Job(f"cal{i}", lane.calibration(CM, vdd, src=VID, span=vid_span(lane.RESID_STEP),
                                                           probe="v(rxp)-v(rxn)")))
    jobs.append(_eye_job(f"eye{i}", nbits))
    return jobs


def measure_sample(i: int, res: dict[str, engine.JobResult], vdd: float, nbits: int, calibrate: bool) -> dict:
    """A sample's figures from its jobs' data. The eye decides the yield; an offset that cannot be fitted
    is recorded beside it (offset_error) and leaves the eye as it is."""
    s = {"i": i, "calibrated": calibrate,
         "code": int(round(res[f"cal{i}"].data[0, 3])) if calibrate else lane.OS_MID}
    m = lane._measure(res[f"eye{i}"].data, prbs7(nbits), vdd, nbits)
    s.update({k: m[k] for k in ("eye_lat_mv", "width_lat_ui", "width_out_ui", "eye_out_v", "errors",
                                "power_mw")})
    fits = [("offset_raw_mv", f"raw{i}", 3, "untrimmed")]
    if calibrate:
        fits.append(("offset_resid_mv", f"cal{i}", 5, "calibrated"))
    for key, job, col, what in fits:
        d = res[job].data
        try:
            s[key] = 1e3 * lane._fit_offset(d[:, col], d[:, 1], f"sample {i}, {what}")
        except IbrisError as e:
            s["offset_error"] = str(e)
    return s


def run_batch(point: str, b: int, idx: list[int], seed: int, nbits: int, calibrate: bool,
              deck: str, folder: Path) -> list[dict]:
    """The samples `idx` (batch b) in one ngspice. A sample whose analysis fails is recorded with its error
    (it does not open); if the process died, a new one is seeded and fast-forwarded past the draws already
    made, so the later samples keep their numbers."""
    vdd = cornerlib.parse(point).vdd
    pre = ["set num_threads=1", OPTRAN, f"setseed {batch_seed(seed, b)}"]

    def start(draws: int) -> engine.CornerRun:
        cr = engine.CornerRun(BENCH, point, deck, folder, mismatch=True)
        cr.send(pre, "preamble")
        for _ in range(draws):
            cr.send(["mc_source"], "fast-forward")
        return cr

    out = []
    cr = start(0)
    try:
        for j, i in enumerate(idx):
            res = {}
            try:
                for job in sample_jobs(i, vdd, nbits, calibrate):
                    res[job.name] = cr.run(job)
                out.append(measure_sample(i, res, vdd, nbits, calibrate))
            except IbrisError as e:
                out.append({"i": i, "error": str(e)[:300]})
                if cr.proc.poll() is not None and j + 1 < len(idx):
                    cr = start(j + 1)
            for f in folder.glob("*.dat"):        # ~3 MB per eye: 500 samples would fill a disk
                f.unlink()
    finally:
        cr.close()
    return out


def _setup(point: str, n: int, seed: int, nbits: int, calibrate: bool) -> tuple[str, str, Path]:
    return snapshot(engine.expand(_deck(nbits)), BUILD / "mc" / point,
                    {"point": point, "seed": seed, "batch": BATCH, "nbits": nbits, "calibrate": calibrate,
                     "cm": CM, "amp": AMP})


def monte_carlo(point: str, n: int, seed: int = SEED, workers: int = 1, calibrate: bool = False,
                nbits: int | None = None, progress: Callable[[str], None] | None = None) -> dict:
    """n samples at `point` (resumed where batches exist): {"samples": [...], "summary": {...}, ...}."""
    nbits = nbits or lane._nbits("short")
    deck, key, folder = _setup(point, n, seed, nbits, calibrate)

    def runner(b: int, idx: list[int]) -> list[dict]:
        return run_batch(point, b, idx, seed, nbits, calibrate, deck,
                         BUILD / "run" / BENCH / f"{point}_mm" / f"b{b:04d}")

    docs = run_batches(folder, key, n, runner, workers, progress)
    samples = merge(docs, n)
    return {"point": point, "n": n, "seed": seed, "batch": BATCH, "nbits": nbits, "calibrated": calibrate,
            "cm": CM, "amp_v": AMP, "key": key, "folder": str(folder),
            "batch_seconds": [d["seconds"] for d in docs], "samples": samples,
            "summary": summarise(samples, limits())}


def eye_mc(points: list[str] | None = None, form: str = "short", workers: int | None = None,
           seed: int = SEED, progress: Callable[[str], None] | None = None) -> dict:
    """The row: yield (%) per corner (typ and the headroom corner), samples per the form."""
    form = _form(form)
    counts = samples_for(form)
    pts = points or list(counts)
    w = engine.workers_for(workers)
    out = {}
    # the corners share the workers: the headroom corner (most batches) first
    for p in sorted(pts, key=lambda q: -counts.get(q, counts[MC_POINT])):
        r = monte_carlo(p, counts.get(p, counts[MC_POINT]), seed, w, progress=progress)
        write_result(BENCH, p, {ROW: r["summary"]["yield_pct"]})
        detail = {k: v for k, v in r.items()}
        detail["form"] = form
        write_detail(BENCH, p, detail)
        out[p] = detail
    return out


def yield_line(r: dict) -> str:
    s = r["summary"]
    off = s["offset_raw_mv"]
    res = s["offset_resid_mv"]
    return (f"{BENCH} {r['point']}: yield {s['yield_pct']:.1f} % ({s['opened']}/{s['n']} samples open, "
            f"one-sided 95 % lower bound {s['lower95_pct']:.1f} %), seed {r['seed']}"
            + (", calibrated by the bench" if r["calibrated"] else ", untrimmed")
            + f"; eye min {s['eye_lat_mv'].get('min', float('nan')):.0f} mV, width min "
              f"{s['width_out_ui'].get('min', float('nan')):.2f} UI; offset at CM {r['cm']:g} V untrimmed "
              f"3-sigma+|mean| {off.get('three_sigma', float('nan')):.1f} mV"
            + (f", residual {res.get('three_sigma', float('nan')):.2f} mV" if res.get("n") else ""))


# ------------------------------------------------------------------ make mc500: histogram and yield line

def histogram_png(samples: list[dict], lims: dict, path: Path, title: str) -> Path:
    """Eye height, eye width and offset histograms with the limits drawn; a small PNG, written atomically."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    good = [s for s in samples if not s.get("error")]
    fig, ax = plt.subplots(1, 3, figsize=(9.6, 2.7), dpi=80)
    for a, key, row, label in ((ax[0], "eye_lat_mv", "eye_height", "eye height at latch (mV)"),
                               (ax[1], "width_out_ui", "eye_width", "eye width at out (UI)")):
        a.hist([s[key] for s in good], bins=25, color="tab:blue")
        a.axvline(lims[row].min, color="tab:red", lw=1.5, label=f"limit {lims[row].min:g}")
        a.set_xlabel(label, fontsize=8)
        a.legend(fontsize=7)
    # offsets only where the sweep could be fitted (offset_error otherwise)
    ax[2].hist([s["offset_raw_mv"] for s in good if "offset_raw_mv" in s], bins=25, alpha=0.6, label="untrimmed")
    cal = [s["offset_resid_mv"] for s in good if s.get("calibrated") and "offset_resid_mv" in s]
    if cal:
        ax[2].hist(cal, bins=25, alpha=0.8, label="after calibration")
    ax[2].set_xlabel("input offset at CM 0.9 V (mV)", fontsize=8)
    ax[2].legend(fontsize=7)
    for a in ax:
        a.tick_params(labelsize=7)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.stem}.{os.getpid()}.png")
    fig.savefig(tmp)
    plt.close(fig)
    os.replace(tmp, path)
    return path


def large(n: int = N_LARGE, workers: int | None = None, seed: int = SEED, png: Path | None = HIST_PNG,
          progress: Callable[[str], None] | None = None, calibrate: bool = False) -> dict:
    """`make mc500`: n samples at the headroom corner (resumable), merged to a histogram and a yield line;
    the summary in build/mc/mc<n>.json. Calibrated by the bench (the comparison that shows what the trim
    buys): build/mc/mc<n>_cal.json and no PNG."""
    say = progress or (lambda s: print(f"mc{n}: {s}", flush=True))     # progress shows through a pipe too
    r = monte_carlo(MC_POINT, n, seed, engine.workers_for(workers), calibrate=calibrate, progress=say)
    line = yield_line(r)
    doc = {k: v for k, v in r.items()}
    doc["yield_line"] = line
    if png is not None and not calibrate:
        histogram_png(r["samples"], limits(), png, f"python -m ibris mc --n {n}: {line.split(': ', 1)[1][:150]}")
        doc["png"] = str(png.relative_to(ROOT)) if png.is_relative_to(ROOT) else str(png)
    atomic_write(summary_path(n, calibrate), json.dumps(doc, indent=1, default=float) + "\n")
    return doc


def summary_path(n: int, calibrate: bool = False) -> Path:
    return BUILD / "mc" / f"mc{n}{'_cal' if calibrate else ''}.json"


# ------------------------------------------------------------------ 1.6 Gb/s (report only)

UI_FAST = UI / 2
FAST_BENCH = "tb_eye_1g6"


def eye_fast(points: list[str] | None = None, workers: int | None = None) -> dict:
    """PRBS7 at 100 mV through the same channel at 1.6 Gb/s, typ and the headroom corner: eye at the latch
    and at out (the eye bench's definitions at UI = 625 ps). Report only: no spec row."""
    pts = points or [_typ(), MC_POINT]
    nbits = SETTLE + PRBS7_PERIOD
    deck = lane._deck("tb_lane_prbs", PRBS7_PWL=pwl(prbs7(nbits + TAIL), UI_FAST, TR, 2.0))
    job = engine.Job("prbs", [f"tran {STEP:g} {(nbits + TAIL) * UI_FAST:g} 0 {TMAX / 2:g}",
                              "let vlat = v(lat_outp) - v(lat_outn)", "let vout = v(out)",
                              "wrdata {out} vlat vout"], {})
    from .bench_ctle import _threads_preamble
    res = engine.run_corners(FAST_BENCH, pts, deck, lambda p: [job], workers=workers,
                             preamble=_threads_preamble(len(pts), workers))
    bits = prbs7(nbits)
    out = {}
    for p in pts:
        d = res[p]["prbs"].data
        vdd = cornerlib.parse(p).vdd
        lat = eye(d[:, 0], d[:, 1], bits, UI_FAST, SETTLE, step=STEP)
        o = eye(d[:, 0], d[:, 3] - vdd / 2, bits, UI_FAST, SETTLE, step=STEP)
        detail = {"rate_gbps": 1e-9 / UI_FAST, "amp_v": AMP, "nbits": nbits, "eye_lat_mv": 1e3 * lat.height,
                  "width_lat_ui": lat.width, "errors_lat": lat.errors, "width_out_ui": o.width,
                  "errors": o.errors, "latency_ns": 1e9 * o.latency}
        write_detail(FAST_BENCH, p, detail)
        out[p] = detail
    atomic_write(BUILD / "run" / FAST_BENCH / "summary.json", json.dumps(out, indent=1) + "\n")
    return out


# ------------------------------------------------------------------ registry helper (ibris.benches)

def run_bench(name: str, workers: int | None = None) -> Iterator[str]:
    form = form_from_env()
    start = time.monotonic()
    if name != BENCH:
        raise IbrisError(f"unknown Monte Carlo bench '{name}'")
    for p, d in eye_mc(form=form, workers=workers,
                       progress=lambda s: print(f"  {BENCH}: {s}", flush=True)).items():
        yield yield_line(d)
    yield f"  ({name}, {form} form: {time.monotonic() - start:.1f} s)"
