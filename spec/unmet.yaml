# The one list of what is not met (ibris/unmet.py). `make check` prints it last and fails unless it
# equals the measurements: a failing figure missing from it is a regression, a listed figure that passes
# (or whose value moved) or a listed item whose files now exist makes the list stale. A row leaves it
# only by measurement. Values are as measured by `command` (short form, the corners CI runs, unless the
# entry says otherwise); attempts record each try to meet the row, with its best figure and its doc.
#
# figures: row, view (sch | pex | layout), values {failing corner: value}, command, attempts, note
# items:   id, what, proof (the command or check that will prove it), exists (paths that exist once built)
figures:
  - row: area
    view: layout
    values: {layout: 0.049311}
    command: make sim check (layout_area builds rx_lane with python -m ibris.layout layout rx_lane)
    attempts:
      - what: "first full lane layout, DRC and LVS clean (issue 6, stop 8)"
        figure: 0.0626
        doc: docs/layout.md
      - what: "denser row drawing and a new lane floorplan (issue 6, stop 9)"
        figure: 0.0493
        doc: docs/layout.md
    note: "device density 0.21; the largest blocks are ctle_r2r 19.7k um2, dcc_cp 8.2k, bias 7.0k (docs/layout.md)"
  - row: trim_floor
    view: sch
    values: {tt_1v80_27: -1.7331, ss_1v62_m40: -2.0424, ff_1v98_125: -1.9260}
    command: make sim check (tb_ac_boost)
    note: "the low code (bst1,bst2 = 0,0) is a low-pass peaking near 7 MHz, not a boost (issue 15)"
  - row: eye_height
    view: sch
    values: {ff_1v98_125: 160.74}
    command: make sim check (tb_eye_prbs7)
    note: "at input CM 0.2 V: the n pair is off and the p input device in triode at 1.98 V/125 C (issue 15); 0.9 V gives 532 mV"
  - row: offset
    view: sch
    values: {tt_1v80_27: 35.240, ss_1v62_m40: 37.216, ff_1v98_125: 57.040}
    command: make sim check (tb_offset_lane)
    note: "untrimmed, decided at out: worst at the single-pair ends of the CM grid (0.2 and 1.6 V); the converter's hysteresis adds 4-15 mV each way (issue 16)"
  - row: eye_yield
    view: sch
    values: {ss_1v62_m40: 87.5}
    command: make sim check (tb_eye_mc, short form 8 samples; make mc runs the brief's 40)
    note: "untrimmed: one of 8 samples keeps its latch eye but its out width falls to 0.24 UI (the offset with the converter's hysteresis; issue 16)"
  - row: duty
    view: sch
    values: {ff_1v98_125: 54.282}
    command: make sim check (tb_dcc_lock)
    note: "the corrector never starts at ff/1.98 V/125 C: its start-up timer node stops near 1 V and the enable is no logic level (issue 17); 47.06 % at 45 % input, 54.28 % at 55 %"
  - row: dcc_lock
    view: sch
    values: {ff_1v98_125: 1000.0}
    command: make sim check (tb_dcc_lock)
    note: "never locks (a lock that never happens is written as 1000 us); the same start-up fault as duty"
  - row: dcc_relock
    view: sch
    values: {ff_1v98_125: 1000.0}
    command: make sim check (tb_dcc_lock)
    note: "never relocks; the same start-up fault as duty"
  - row: duty_prbs
    view: sch
    values: {ff_1v98_125: 55.090}
    command: make sim check (tb_dcc_lock)
    note: "the input's 55 % passes through uncorrected; the same start-up fault as duty"

items:
  - id: pex_table
    what: the table after Magic RC extraction (every short bench on the extracted lane, both views in make check)
    proof: make sim check IBRIS_VIEW=pex; reports/layout_release.md side by side
    exists: [reports/layout_release.md]
  - id: lef
    what: the LEF view of rx_lane
    proof: a LEF written from the layout and checked against its pins (tests)
    exists: [design/rx_lane/rx_lane.lef]
  - id: tile_lanes
    what: "the tile: two rx_lane instances with their shared bias and supplies"
    proof: xschem schematic, netlist check and a two-lane bench
    exists: [design/rx_tile/rx_tile.sch]
  - id: tile_trim_decoder
    what: the boost trim decoder of the tile
    proof: its schematic and an exhaustive code bench
    exists: [design/bst_decoder/bst_decoder.sch]
  - id: tile_obs_mux
    what: the analog mux from the lanes' observation nodes to the observation pads
    proof: its schematic and a bench of its on-resistance and crosstalk
    exists: [design/obs_mux/obs_mux.sch]
  - id: tile_pads
    what: sky130_fd_io pads placed as peers of the tile (instanced by reference)
    proof: the tile layout generator and its pad ring check
    exists: [layout/rx_tile.py]
  - id: tile_drc
    what: tile DRC on the kit's full deck, density and fill included
    proof: make drc LAYOUT_CELLS=rx_tile (Magic and KLayout, zero errors)
    exists: [tests/test_tile_drc.py]
  - id: tile_lvs
    what: tile LVS with pins and device sizes, no black box of own cells
    proof: make lvs LAYOUT_CELLS=rx_tile (netgen JSON)
    exists: [tests/test_tile_lvs.py]
  - id: measurement_plan
    what: the measurement plan (equipment, sweeps, pass limits per table row)
    proof: docs/measurement_plan.md generated from spec/spec.yaml, one section per row
    exists: [docs/measurement_plan.md]
  - id: bank_lanes
    what: "phase 2: the lane bank of eight data and two strobe lanes"
    proof: its schematic, netlist check and a bank bench
    exists: [design/rx_bank/rx_bank.sch]
  - id: strobe
    what: "phase 2: the strobe path"
    proof: its schematic and a strobe-to-data skew bench
    exists: [design/strobe_rx/strobe_rx.sch]
  - id: channel_long
    what: "phase 2: the second channel length"
    proof: make channel for the second length, and the eye rows through it
    exists: [sim/channel/channel_rlgc_long.spice]
  - id: pvt45
    what: the full 45-point PVT run of every corner bench and its committed worst-case table
    proof: make pvt; reports/pvt_worst.md
    exists: [reports/pvt_worst.md]
  - id: check_full
    what: the full form of every bench at every point of each row's set (make sim-full check-full) and its committed table
    proof: make sim-full check-full; reports/check_full.md
    exists: [reports/check_full.md]
  - id: mc500
    what: the 500-run eye-yield Monte Carlo at 1.62 V, ss, -40 C
    proof: make mc500 (histogram reports/mc500_hist.png and its yield line)
    exists: [reports/mc500_hist.png]
