# Ibris — Input Buffer Receiver for Interface Signals

An open SKY130 receiver tile for one lane of a parallel NAND-flash bus (800 Mb/s per pin, Nyquist
400 MHz): a rail-to-rail CTLE (complementary n/p input pairs summed in a folded cascode, source
degeneration Rs‖Cs with three boost trim codes) → latch gain stage → inverter CML-to-CMOS → charge-pump
duty-cycle corrector, biased by a constant-gm reference on pnp_05v5. Built with batch ngspice 45,
xschem 3.4, Magic 8.3 and netgen on the sky130A kit, with Python around them.

## Two commands

```sh
make          # main job: hand analysis -> simulate -> spec check (-> size, datasheet as they land)
make test     # the tests: unit tests, short benches, spec checker (what CI runs: .ci/run)
```

Each installs its pinned Python packages (`requirements.txt`) into `.venv` on first use. The EDA tools
and the kit are used where they are installed: set `PDK_ROOT` (default here `/opt/pdk`) and
`PDK=sky130A`; a missing kit gives a one-line error.

**Status:** milestone 1a (skeleton, hand analysis, specification table, channel, engine, checker) is done.
Issue 3 is in progress: the rail-to-rail CTLE cell (`design/ctle_r2r/`, SPICE subcircuit) with its benches
(boost per code, ICMR sweep with a PRBS7 eye at every step, power) and the sizing optimiser (`make size`)
exist; the latch, converter, lane top and their xschem views are not yet in. `make` therefore ends in the
checker's table with the lane-level rows `FAIL (missing)` and a non-zero exit — by design: a missing
measurement is a failure.

## Where things live

| what | where |
|---|---|
| specification table (the one source of every limit, brief figure beside each) | `spec/spec.yaml` |
| corners (process × VDD × T, named sets `typ`, `extreme_*`, `full`) | `spec/corners.yaml` |
| hand analysis (generated, with every number measured by `make hand`) | `docs/hand_analysis.md` from `docs/src/hand_analysis.md.in` and `ibris/hand.py` |
| bench channel (lumped RLGC, 4.0 dB at 400 MHz) | `sim/channel/`, `ibris/channel.py`, `docs/channel.md` |
| CTLE cell (topology) | `design/ctle_r2r/ctle_r2r.spice` |
| lane sizes (one generated parameter file) | `design/params.spice`, written by `ibris/params.py` from `make size` |
| CTLE benches (AC boost, ICMR sweep + eye, power, offset MC) | `sim/ctle_r2r/`, `ibris/bench_ctle.py`, `ibris/eye.py` |
| sizing optimiser and its report | `ibris/size.py`, `reports/sizing.md` |
| batch ngspice engine (one model load per corner) | `ibris/engine.py` |
| device operating points, Pelgrom coefficients from the kit | `ibris/devices.py`, `ibris/mismatch.py` |
| spec checker | `ibris/check.py`, `ibris/spec.py` |
| tests and their inputs | `tests/`, `tests/cases/` (written here), `tests/fixtures/` (taken from elsewhere: the brief) |
| build products (never committed) | `build/` |

## Make targets

| target | does |
|---|---|
| `make hand` | operating points and mismatch from ngspice → `docs/hand_analysis.md`, `build/hand.json` |
| `make channel` | refit the RLGC channel and rewrite `sim/channel/channel_rlgc.spice` |
| `make size` | optuna TPE (fixed seed, resumable study in `build/size/`) + Nelder-Mead + offset Monte Carlo → `design/params.spice`, `reports/sizing.md` |
| `make sim` | run the benches that exist, results in `build/results/<bench>/<corner>.json` (`IBRIS_FORM=full` for the full forms) |
| `make check` | the spec table: brief figure, limit, value per corner, worst corner, margin, PASS/FAIL |
| `make bench-engine` | sims/s of one model load per corner vs one ngspice process per sim |
| `make test` | all tests |

Python packages: numpy, scipy, optuna, matplotlib, PyYAML, pytest — all served by the registry under
their own names.
