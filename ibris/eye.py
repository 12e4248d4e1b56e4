"""PRBS7 patterns, their PWL stimulus, and the eye measurement: small pure functions (no ngspice).

Conventions shared with the benches (ibris/bench_ctle.py):
- bit k occupies [k*ui, (k+1)*ui) at the transmitter; `pwl` ramps each change over `tr` from k*ui;
- a bit is sampled at t = k*ui + latency; the latency is found by cross-correlating the received
  waveform with the transmitted NRZ waveform, then the best phase is searched over one UI around it;
- the decision threshold is 0 (a differential signal; offset belongs to the offset row, not here).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.signal import fftconvolve

PRBS7_PERIOD = 127


def prbs7(n: int, seed: int = 0x7F) -> list[int]:
    """n bits of PRBS7, polynomial x^7 + x^6 + 1 (Fibonacci LFSR; output = the fed-back bit).

    Period 127 for any non-zero seed; 64 ones and 63 zeros per period; longest runs 7 ones, 6 zeros.
    """
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero (the all-zero state locks the LFSR)")
    out = []
    for _ in range(n):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        out.append(bit)
    return out


def pwl(bits: list[int], ui: float, tr: float, amp: float) -> str:
    """ngspice PWL source value: levels +amp/2 (bit 1) and -amp/2 (bit 0), linear edges of `tr`
    starting at each bit boundary. Only the corners of the waveform are listed; the last level holds."""
    if not bits:
        raise ValueError("no bits")
    if not 0 < tr < ui:
        raise ValueError(f"edge time {tr:g} must be in (0, ui={ui:g})")
    lvl = [amp / 2 if b else -amp / 2 for b in bits]
    pts = [(0.0, lvl[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            pts += [(k * ui, lvl[k - 1]), (k * ui + tr, lvl[k])]
    pts.append((len(bits) * ui, lvl[-1]))
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


@dataclass
class Eye:
    height: float        # inner eye height at the best phase (V); < 0 means closed
    width: float         # fraction of the scanned UI where the height is > 0 (UI)
    errors: int          # bits decided wrongly (threshold 0) at the best phase
    latency: float       # transmitter bit start to the best sampling instant (s)
    phase: float         # best phase within the UI (s): latency mod ui
    nbits: int           # bits compared

    def as_dict(self) -> dict:
        return {"height": self.height, "width": self.width, "errors": self.errors,
                "latency": self.latency, "phase": self.phase, "nbits": self.nbits}


def _nrz(bits: np.ndarray, ui: float, t: np.ndarray) -> np.ndarray:
    k = np.clip((t // ui).astype(int), 0, len(bits) - 1)
    return np.where(bits[k] > 0, 1.0, -1.0)


def eye(t, v, bits, ui: float, skip: int, step: float | None = None,
        max_latency: float | None = None) -> Eye:
    """Inner eye of waveform v(t) against the transmitted `bits`.

    skip: bits discarded at the start (settling). step: phase resolution (default: the median time
    step of t, i.e. the bench's resolution). max_latency: largest delay considered in the
    cross-correlation (default: a quarter of the record).
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    b = np.asarray(bits, int)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("t and v must be 1-D arrays of equal length (>= 4)")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must be non-decreasing")
    step = float(step) if step else float(np.median(np.diff(t)))
    if step <= 0 or step > ui / 4:
        raise ValueError(f"phase step {step:g} unusable for ui {ui:g}")
    t0, t1 = t[0], t[-1]
    # --- latency by cross-correlation of v with the transmitted NRZ waveform, on a uniform grid
    grid = np.arange(t0 + skip * ui, min(t1, len(b) * ui), step)
    if len(grid) < 2:
        raise ValueError("record shorter than the skipped bits")
    vg = np.interp(grid, t, v)
    vg = vg - vg.mean()
    max_latency = max_latency if max_latency is not None else (t1 - t0) / 4
    nlag = int(max_latency / step)
    # xe[j] = NRZ at grid[0] + (j - nlag) * step; corr[lag] = sum_i vg[i] * xe[i + nlag - lag]
    xe = _nrz(b, ui, grid[0] + (np.arange(len(grid) + nlag) - nlag) * step)
    full = fftconvolve(xe, vg[::-1], mode="valid")      # full[m] = sum_i vg[i] * xe[i + m]
    corr = full[nlag - np.arange(nlag + 1)]
    tau = int(np.argmax(corr)) * step
    # --- scan one UI of sampling instants around the correlation delay + half a bit
    phases = tau + np.arange(0.0, ui, step)
    heights = np.empty(len(phases))
    best = None
    for i, lat in enumerate(phases):
        k = np.arange(skip, len(b))
        ts = k * ui + lat
        keep = ts <= t1
        k, ts = k[keep], ts[keep]
        if len(k) == 0 or b[k].min() == b[k].max():
            heights[i] = -np.inf
            continue
        s = np.interp(ts, t, v)
        ones, zeros = s[b[k] == 1], s[b[k] == 0]
        heights[i] = ones.min() - zeros.max()
        if best is None or heights[i] > best[0]:
            errs = int(np.count_nonzero((s > 0) != (b[k] == 1)))
            best = (heights[i], lat, errs, len(k))
    if best is None:
        raise ValueError("no sampled bits of both values after the skipped ones")
    height, lat, errs, n = best
    width = float(np.count_nonzero(heights > 0)) / len(phases)
    return Eye(height=float(height), width=width, errors=errs, latency=float(lat),
               phase=float(lat % ui), nbits=n)
