# Bench channel: lumped RLGC ladder, 4.0 dB at 400 MHz

Code: `ibris/channel.py`. Generated: `sim/channel/channel_rlgc.spice` (do not edit).
Bench: `sim/channel/tb_channel_ac.spice`. Test: `tests/test_channel.py`.

**Model.** Two identical, uncoupled legs, each 16 identical L-sections (`channel_rlgc_sec`):
series `Rdc + (R1||L1) + (R2||L2) + L0`, shunt `C0 || (Rd + Cd)` to ground.
The R||L branches make R rise with f (skin-like, corners fixed at 150 MHz and 1.2 GHz);
the Rd–Cd branch makes G rise with f (dielectric-like, corner fixed at 3 GHz).

**Parametrisation.** Fixed: Z0 = 50 ohm/leg and delay 500 ps through the external
line, L0 = Z0·TD/N, C0 = TD/(Z0·N); Rdc total 2 ohm/leg. Fitted (scipy `least_squares`,
log-parameters, fixed start, so deterministic): R1, R2, Cd, to a rising
sqrt(f)+f shape (70 % conductor / 30 % dielectric at Nyquist), with 400 MHz pinned to
4.00 dB (|error| < 0.01 dB in the ABCD model, checked by `fit()`).
Caveat: 4 dB in 500 ps needs about 57 ohm/leg of series R at 400 MHz, so the internal
inductance L1+L2 is about 2.7·L0 and |Zc| rises well above 50 ohm below ~150 MHz, where the
line is electrically short. Keeping |Zc| near 50 ohm at all frequencies would need a
several-ns (much longer) trace.

**Termination and loss definition.** Source 50 ohm/leg (±0.5 V AC), load 100 ohm
differential = 2 × 50 ohm to ground. Loss = insertion loss vs. the same source and load
with a zero-length channel: `|H| = |Vrx_diff| / |Vrx_diff(no channel)|`. The bench has the
reference path in the same deck and prints `IBRIS_LOSS <f> <dB>`.

**Fitted table** (printed by `python -m ibris channel fit`):

| f | Python ABCD (dB) | ngspice AC (dB) |
|---|---|---|
| DC (1 Hz) | 0.1720 | 0.1720 |
| 100 MHz | 1.6865 | 1.6865 |
| 200 MHz | 2.8441 | 2.8441 |
| 400 MHz | 4.0000 | 4.0000 |
| 800 MHz | 6.3062 | 6.3062 |
| 1.6 GHz | 9.9944 | 9.9944 |

Per-section values: Rdc 0.125 ohm, R1 3.337 ohm, L1 3.541 nH, R2 5.289 ohm, L2 0.7015 nH,
L0 1.5625 nH, C0 0.625 pF, Rd 888.3 ohm, Cd 59.72 fF.

`python -m ibris channel verify` checks that the committed file matches the fit and that ngspice gives 4.0 ± 0.1 dB.
