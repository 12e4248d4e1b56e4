# Ibris — Input Buffer Receiver for Interface Signals

An open SKY130 receiver tile for one lane of a parallel NAND-flash bus (800 Mb/s per pin, Nyquist
400 MHz): a rail-to-rail CTLE (complementary n/p input pairs summed in a folded cascode, source
degeneration Rs‖Cs with three boost trim codes) → continuous-time latch gain stage → inverter CML-to-CMOS
converter → charge-pump duty-cycle corrector, biased by a constant-gm reference on pnp_05v5. Built with
batch ngspice 45, xschem 3.4, Magic 8.3 and netgen on the sky130A kit, with Python around them.

## Two commands

```sh
make          # main job: size -> netlist -> simulate (short benches, the lane's layout for its area) -> check -> reports/sizing.md, docs/datasheet.md
make test     # the tests, then every short bench through the checker and the unmet list (what CI runs: .ci/run)
```

Each installs its pinned Python packages (`requirements.txt`) into `.venv` on first use. The EDA tools
and the kit are used where they are installed: set `PDK_ROOT` (default here `/opt/pdk`) and
`PDK=sky130A`; a missing kit gives a one-line error. `make size` is resumable (its optuna study lives in
`build/size/study.db`) and, once done, is not rerun by `make` until `make clean`.

**Status: not released.** The lane is complete at schematic level and its layout is DRC and LVS clean,
but several rows of the brief's table are not met. The one list of what is not met and what is not built
yet is `spec/unmet.yaml`; `make check` (and so CI) prints it last and fails unless it equals what was
measured: a failing figure that is not listed is a regression, a listed figure that now passes (or whose
value moved) or a listed item that now exists makes the list stale. No figure is an estimate: the area
row is measured on the rx_lane layout that `make sim` builds in the same build folder. The brief's rows
measure the lane as a user gets it: its own bias, no calibration by the bench, decided at `out`, over the
input common-mode grid (`spec/corners.yaml`, `icmr`). A missing tool (ngspice, xschem, magic, netgen,
klayout, openvaf) fails the run with one line; no test is skipped.

## Using the lane: pins and the offset trim

`rx_lane` pins: `vdd vss` (1.62–1.98 V), `inp inn` (0.2–1.6 V common mode), `bst1 bst2` (CTLE boost
code: low, nominal, high), `os0..os4` (offset trim), `pd` (power down), `dcc_en` (duty-cycle corrector on),
`out outb` (CMOS outputs), and observation nodes `ctle_outp/n`, `lat_outp/n`, `vdcc`.

The lane has an offset trim (`docs/lane.md`, section 3): `os4` is the sign, `os0..os3` the magnitude, code
16 (`os4` high, the rest low) = no trim (`ibris/bench_lane.py: code_bits`). The brief's offset row is the
lane untrimmed, as a user gets it at power-up (`tb_offset_lane`: decided at `out`, the lane's own bias,
over the input common-mode grid). What the trim can reach when a controller searches the code
(successive approximation, MSB first, over the monotone code 0..31, inputs at zero differential) is the
derived row `offset_cal` (`tb_offset_mc`, which searches on the latch output, a signal a controller
reading `out` only sees through the converter).

## Where things live

| what | where |
|---|---|
| specification table (the one source of every limit, brief figure beside each) | `spec/spec.yaml` |
| corners (process × VDD × T, named sets `typ`, `extreme_*`, `full`) | `spec/corners.yaml` |
| schematics (topology source) and symbols, one folder per cell | `design/<cell>/<cell>.{sch,sym}`; `design/xschemrc` |
| cells | `ctle_r2r`, `latch_gain`, `cml2cmos`, `dcc_cp`, `bias_cgm`, and the lane top `rx_lane` |
| netlists (generated from the schematics, build products) | `build/netlist/sim/` (benches), `build/netlist/lvs/` (LVS) |
| lane sizes (one generated parameter file) | `design/params.spice`, written by `ibris/params.py` (+ `ibris/sizes_bias.py`) |
| design notes: why each block is built the way it is | `docs/lane.md`, `docs/bias_cgm.md` |
| hand analysis (generated, with every number measured by `make hand`) | `docs/hand_analysis.md` from `docs/src/hand_analysis.md.in` and `ibris/hand.py` |
| bench channel (lumped RLGC, 4.0 dB at 400 MHz) | `sim/channel/`, `ibris/channel.py`, `docs/channel.md` |
| CTLE benches (AC boost per code, ICMR sweep + eye) | `sim/ctle_r2r/`, `ibris/bench_ctle.py`, `ibris/eye.py` |
| lane benches (eye, sensitivity and power over the input common-mode grid, offset MC with the bench's trim search, kickback, supply step) | `sim/rx_lane/`, `ibris/bench_lane.py` |
| the brief's offset row: untrimmed, decided at `out`, the lane's own bias | `sim/rx_lane/tb_offset_lane.spice`, `ibris/bench_offset.py` |
| the one list of what is not met or not built, held against the measurements | `spec/unmet.yaml`, `ibris/unmet.py` |
| duty-cycle corrector benches (lock and relock in one transient, UP/DN per corner, duty over mismatch) | `sim/rx_lane/tb_dcc_*.spice`, `ibris/bench_dcc.py` |
| eye-yield Monte Carlo of the whole lane, `make mc500`, the 1.6 Gb/s eye | `ibris/bench_mc.py` (deck `sim/rx_lane/tb_lane_prbs.spice`) |
| Verilog-A model of the lane (behavioural view; generated parameters), its extraction and its check against the lane | `design/rx_lane/rx_lane.va`, `design/rx_lane/rx_lane_params.vams`; `ibris/vamodel.py`, `sim/rx_lane/tb_va_vs_lane.spice`, `docs/vamodel.md` |
| full-PVT runs and their worst-case table; the schematic release report | `ibris/pvt.py`; `ibris/release.py` → `reports/schematic_release.md` |
| bias benches (gm·R drift, start-up, PSRR) | `sim/bias_cgm/`, `ibris/bench_bias.py` |
| CMFB loop stability (both loops, per corner) | `ibris/bench_loops.py` |
| sizing optimiser and its report | `ibris/size.py`, `ibris/report.py` → `reports/sizing.md` |
| hand model beside the simulation | `ibris/handsim.py` |
| batch ngspice engine (one model load per corner) | `ibris/engine.py` |
| device operating points, Pelgrom coefficients from the kit | `ibris/devices.py`, `ibris/mismatch.py` |
| spec checker (then the unmet list) | `ibris/check.py`, `ibris/spec.py`, `ibris/unmet.py` |
| layout toolkit and flows (issue 6) | `ibris/layout/`, `layout/`, `mk/layout.mk`, `docs/layout.md` |
| bootstrap tool: a label-connected schematic from a SPICE draft | `tools/spice2sch.py` |
| tests and their inputs | `tests/`, `tests/cases/` (written here: crafted results, a gate on each side of every limit, crafted unmet lists, layout cells), `tests/fixtures/` (taken from elsewhere: the brief, which `tests/test_brief.py` holds the spec against) |
| build products (never committed) | `build/` |

## Make targets

| target | does |
|---|---|
| `make hand` | operating points and mismatch from ngspice → `docs/hand_analysis.md`, `build/hand.json` |
| `make netlist` | xschem → `build/netlist/{sim,lvs}/<cell>.spice`, each checked (ports vs symbol, allowed devices, no open net) |
| `make size` | optuna TPE (fixed seed, resumable study in `build/size/`) + Nelder-Mead + offset Monte Carlo of the finalists → `design/params.spice` |
| `make sim` | every bench, short form; results in `build/results/<bench>/<corner>.json` (`make sim-full` for the full forms) |
| `make check` | the spec table: brief figure, limit, value per corner, worst corner, margin, PASS/FAIL; short form: typ and each corner set's `short` points (the brief's CI check: typ and at least two extreme corners); then the unmet list (`spec/unmet.yaml`), printed last; exit 0 only when the list equals the measurements |
| `make sim-full check-full` | every bench's full form at every point of each corner set, and the checker over them (sign-off; not run by CI) |
| `make report` | `reports/sizing.md`: the optimiser's pick and hand vs simulation (the measured table lives in the datasheet only) |
| `make datasheet` | `docs/datasheet.md`: pins (from the symbol and `spec/datasheet.yaml`), operating range, every row's limit and measured typ / worst corner (from `build/check.json`, and `build/check_full.json` where a sign-off run exists) |
| `make loops` | loop gain, unity-gain frequency and phase margin of both CMFB loops per corner |
| `make channel` | refit the RLGC channel and rewrite `sim/channel/channel_rlgc.spice` |
| `make layout drc lvs pex layout-check` | the layout flows (`mk/layout.mk`, `docs/layout.md`) |
| `make bench-engine` | sims/s of one model load per corner vs one ngspice process per sim |
| `make mc` | the eye-yield Monte Carlo's full form: 40 samples at ss/1.62 V/−40 °C (and 8 at typ), untrimmed (no calibration by the bench), then its row (`eye_yield`); CI runs the short form (8 + 4) in `make sim`; `python -m ibris mc --calibrated` is the comparison with the bench's trim search |
| `make mc500` | 500 samples at ss/1.62 V/−40 °C with progress output, resumable (atomic per-batch results in `build/mc/`), merged to `reports/mc500_hist.png` and a yield line |
| `make eye-1g6` | the lane's eye at 1.6 Gb/s through the same channel, typ and ss (report only, no row) |
| `make pvt` | every corner bench at all 45 points in `build/pvt` (hours; not in CI), then the worst case per row |
| `make vamodel` | the lane's Verilog-A model: openvaf → `build/vamodel/`, then model vs transistor lane at typ (boost per code, delay, eye width, …) → `build/vamodel/compare.json` (`python -m ibris.vamodel extract` refits it) |
| `make release-report` | `reports/schematic_release.md` and its PNGs from what the build folder holds ("not run" where a result is absent) |
| `make test` | all tests, the short benches (the lane's layout included, for its area) and the planted faults, then `make check` with the unmet list last |

`python -m ibris sim --only tb_eye_prbs7,tb_dcc_lock` runs a subset of the benches.

Python packages: numpy, scipy, optuna, matplotlib, PyYAML, pytest — all served by the registry under
their own names.
