# Ibris specification table: the one source of every limit.
# Fields per row:
#   id        short name used by benches and result files
#   what      what is measured, in words
#   origin    brief | derived
#   brief     brief rows: the brief's figure, verbatim (tests check it is a substring of the brief)
#   limit     {min: x} | {max: x} | {min: x, max: y}, in `unit`
#   unit
#   bench     the bench that measures it (sim/<cell>/<bench>)
#   corners   a named set from spec/corners.yaml (typ is always checked as well)
#   reason    why the limit is what it is; derived rows cite docs/hand_analysis.md
#   revision  only at milestone 1, only with a reason citing the hand analysis (the brief allows one)
# Milestone 1a confirms every brief row without revision (docs/hand_analysis.md, section 10).
# A brief row measures the lane as a user gets it: its own bias, no calibration by the bench, decided at
# `out`, over the whole input common-mode range (spec/corners.yaml `icmr`: the short form's 0.2 V, the
# crossover, 0.9 V and 1.6 V; every 50 mV step in the full form). No figure is an estimate. A figure not
# met stands on the one unmet list, spec/unmet.yaml, which `make check` holds against the measurements.
milestone_fixed: 1
rows:
  # ---------------------------------------------------------------- brief rows
  - id: supply
    what: bit errors at `out` of a PRBS7 run (100 mV through the channel) at the supply ends, most over the
      input common-mode grid
    origin: brief
    brief: "supply 1.62 to 1.98 V"
    limit: {max: 0}
    unit: errors
    bench: tb_eye_prbs7
    corners: supply_ends
    reason: the lane works over the whole supply range; held at the 1.62 V and 1.98 V corners.
  - id: boost
    what: CTLE gain at 400 MHz relative to its DC gain, nominal (middle) trim code, input CM 0.9 V
    origin: brief
    brief: "boost at least 4 dB at 400 MHz"
    limit: {min: 4.0}
    unit: dB
    bench: tb_ac_boost
    corners: extreme_speed
    reason: 4 dB channel loss at Nyquist (brief); docs/hand_analysis.md section 2.
  - id: trim_low
    what: boost at 400 MHz at the lowest trim code, input CM 0.9 V
    origin: brief
    brief: "three trim codes spanning 2 to 6 dB"
    limit: {max: 2.0}
    unit: dB
    bench: tb_ac_boost
    corners: extreme_speed
    reason: the three codes must span at least 2 dB to 6 dB; the low code reaches down to 2 dB.
  - id: trim_high
    what: boost at 400 MHz at the highest trim code, input CM 0.9 V
    origin: brief
    brief: "three trim codes spanning 2 to 6 dB"
    limit: {min: 6.0}
    unit: dB
    bench: tb_ac_boost
    corners: extreme_speed
    reason: the three codes must span at least 2 dB to 6 dB; the high code reaches up to 6 dB.
  - id: trim_floor
    what: the lowest of the three codes' boosts at 400 MHz over DC, input CM 0.9 V
    origin: brief
    brief: "three trim codes spanning 2 to 6 dB"
    limit: {min: 0.0}
    unit: dB
    bench: tb_ac_boost
    corners: extreme_speed
    reason: a trim code is a boost, so every code's gain at 400 MHz is at least its DC gain; a code that
      loses at Nyquist is a low-pass, not a boost, and does not span the range.
  - id: trim_order
    what: the smaller of the two steps in boost from the low to the nominal and from the nominal to the
      high code, input CM 0.9 V
    origin: brief
    brief: "three trim codes spanning 2 to 6 dB"
    limit: {min: 0.0}
    unit: dB
    bench: tb_ac_boost
    corners: extreme_speed
    reason: the codes are ordered (monotonic), so a controller stepping the code up gets more boost.
  - id: icmr
    what: lowest boost at 400 MHz over the input common-mode sweep 0.2 to 1.6 V in 50 mV steps; the lane's
      other rows (eye height and width, bit errors, sensitivity, power, offset) are each held over the
      input common-mode grid in their own rows
    origin: brief
    brief: "ICMR 0.2 to 1.6 V"
    limit: {min: 4.0}
    unit: dB
    bench: tb_icmr_sweep
    corners: extreme_speed
    reason: boost must survive the whole common-mode range, including the crossover of the two pairs
      (docs/hand_analysis.md sections 3 and 4); DC gain alone would hide a collapsed boost.
  - id: sensitivity
    what: smallest differential PRBS7 amplitude at the channel input resolved without bit errors at `out`,
      largest over the input common-mode grid
    origin: brief
    brief: "100 mV differential input sensitivity"
    limit: {max: 100}
    unit: mV
    bench: tb_sensitivity
    corners: extreme_speed
    reason: brief figure; the bench bisects the amplitude so the margin is in millivolts.
  - id: duty
    what: output duty cycle at 800 Mb/s, 1010 pattern, after the duty-cycle corrector
    origin: brief
    brief: "output duty cycle 50 ±2 %"
    limit: {min: 48.0, max: 52.0}
    unit: "%"
    bench: tb_dcc_lock
    corners: extreme_skew
    reason: brief figure.
  - id: power
    what: lane supply power at 800 Mb/s PRBS7 (100 mV through the channel), highest over the input
      common-mode grid and the supply ends
    origin: brief
    brief: "at most 4 mW per lane (5 pJ/bit)"
    limit: {max: 4.0}
    unit: mW
    bench: tb_power
    corners: extreme_power
    reason: brief figure; 4 mW / 0.8 Gb/s = 5 pJ/bit, the same fact; the budget is section 5.
  - id: offset
    what: 3-sigma + |mean| input-referred offset of the whole lane with its own bias, untrimmed (offset trim
      at its no-trim reset code, no calibration), decided at `out` (the input differential at which out
      crosses VDD/2, sweeping up and sweeping down; the converter's hysteresis counts), fixed-seed local
      mismatch Monte Carlo, worst over the input common-mode grid and both sweep directions
    origin: brief
    brief: "3-sigma input offset at most 15 mV"
    limit: {max: 15.0}
    unit: mV
    bench: tb_offset_lane
    corners: mc_headroom
    reason: brief figure, on the lane as a user gets it; Pelgrom estimate in docs/hand_analysis.md section 6.
  - id: area
    what: lane area
    origin: brief
    brief: "lane area at most 0.02 mm²"
    limit: {max: 0.02}
    unit: mm²
    bench: layout_area
    corners: none
    reason: brief figure; measured on the rx_lane layout built in the same build folder (never estimated).
  # ---------------------------------------------------------------- derived rows
  - id: eye_height
    what: inner eye height at the latch output (sampler-facing, differential), PRBS7 800 Mb/s,
      100 mV input through the channel, lowest over the input common-mode grid
    origin: derived
    limit: {min: 200}
    unit: mV
    bench: tb_eye_prbs7
    corners: extreme_speed
    reason: the CML-to-CMOS inverter must switch cleanly despite its own threshold spread;
      docs/hand_analysis.md section 8.1.
  - id: eye_width
    what: inner eye width at the CMOS output, PRBS7 800 Mb/s, 100 mV input through the channel, lowest
      over the input common-mode grid
    origin: derived
    limit: {min: 0.6}
    unit: UI
    bench: tb_eye_prbs7
    corners: extreme_speed
    reason: leaves a sky130 flop's setup+hold plus strobe skew; docs/hand_analysis.md section 8.1.
  - id: dcc_lock
    what: duty-cycle corrector lock time from power-up to duty within 50 ±2 %
    origin: derived
    limit: {max: 5.0}
    unit: us
    bench: tb_dcc_lock
    corners: extreme_skew
    reason: ripple x lock time is fixed by the longest run and the control gain, so with ripple <= 10 mV
      the loop cannot lock faster than ~3 us; 5 us is far inside a NAND interface's power-up;
      docs/hand_analysis.md section 8.2.
  - id: dcc_ripple
    what: peak-to-peak ripple on the DCC control node in lock, PRBS7
    origin: derived
    limit: {max: 10}
    unit: mV
    bench: tb_dcc_lock
    corners: extreme_skew
    reason: keeps the duty wander well inside the ±2 % window; docs/hand_analysis.md section 8.2.
  - id: dcc_relock
    what: duty-cycle corrector relock time after an input duty step from 45 % to 55 % in lock, to output
      duty within 50 ±2 % for good (the same transient as dcc_lock)
    origin: derived
    limit: {max: 5.0}
    unit: us
    bench: tb_dcc_lock
    corners: extreme_skew
    reason: the same loop and the same bound as dcc_lock (ripple x lock time is fixed by the longest run
      and the control gain); docs/hand_analysis.md section 8.2.
  - id: duty_prbs
    what: output duty cycle on PRBS7 data (runs of 7) at 55 % input duty with the corrector locked on the
      data, per PRBS7 period from the pulse widths at VDD/2 (50 % + (mean excess of high pulses - mean
      excess of low pulses) / 4 UI), worst of the last two of ten periods after the switch from the 1010
      training pattern (the relock is the row dcc_relock's; the earlier periods are in the bench's detail);
      long runs must not walk the loop out of the window
    origin: derived
    limit: {min: 48.0, max: 52.0}
    unit: "%"
    bench: tb_dcc_lock
    corners: extreme_skew
    reason: the brief's 50 ±2 % holds for data, not only for the 1010 the corrector locks on; the ripple over
      a run of N bits is N Icp UI / C, docs/hand_analysis.md section 8.2.
  - id: dcc_updn
    what: lock error of the corrector's pump alone (duty it locks to at an exact 50 % clock on out, minus
      50 %), from its UP/DN current mismatch and its switching, worst of the control voltages vdcc - vdref =
      -20, 0, +20 mV (where the loop locks at 45 % and 55 % input duty)
    origin: derived
    limit: {min: -1.0, max: 1.0}
    unit: "%"
    bench: tb_dcc_pump
    corners: extreme_skew
    reason: the pump's lock error is a duty error the loop cannot see; the other half of the ±2 % window is
      left to the pump's random mismatch (3 sigma of long L = 8 um sources, Pelgrom, docs/hand_analysis.md
      section 6) and the loop's residual; docs/hand_analysis.md section 8.2.
  - id: duty_mc
    what: output duty in lock, worst sample of a fixed-seed local-mismatch Monte Carlo of the whole lane at
      55 % input duty, untrimmed latch offset (the loop's static lock point per sample, found open loop at
      forced control voltages; closed-loop samples cross-check it in the full form)
    origin: derived
    limit: {min: 48.0, max: 52.0}
    unit: "%"
    bench: tb_dcc_mc
    corners: mc_headroom
    reason: the brief's 50 ±2 % must hold on every die, so the loop must absorb a 3-sigma CTLE/latch offset
      as well as the corner; docs/hand_analysis.md sections 6 and 8.2.
  - id: offset_cal
    what: 3-sigma + |mean| residual input offset after a trim search done by the bench (latch_gain's 5-bit
      DAC found by successive approximation on the latch output at the operating input common mode; ideal
      bias currents of the bias cell's value), local mismatch Monte Carlo, worst over the input common-mode
      grid; the untrimmed offset at the latch output is in the bench's detail. Not the brief's offset row
      (that one is `offset`); this row bounds what the trim DAC can reach if a controller calibrates.
    origin: derived
    limit: {max: 15.0}
    unit: mV
    bench: tb_offset_mc
    corners: mc_headroom
    reason: the trim's reach must cover the untrimmed spread with the brief's 15 mV left over;
      docs/hand_analysis.md section 6.
  - id: kickback
    what: peak glitch reflected to the input pins through a 50 ohm source
    origin: derived
    limit: {max: 10}
    unit: mV
    bench: tb_kickback
    corners: extreme_speed
    reason: a tenth of the 100 mV sensitivity; docs/hand_analysis.md section 8.3.
  - id: supply_step
    what: recovery time after 1.8 to 1.62 to 1.98 V supply steps (1 ns edges) with PRBS7 running
    origin: derived
    limit: {max: 20}
    unit: ns
    bench: tb_supply_step
    corners: extreme_speed
    reason: at most 16 bits disturbed, no error outside them; docs/hand_analysis.md section 8.4.
  - id: bias_drift
    what: constant-gm reference gm drift over -40 to 125 C and 1.62 to 1.98 V, relative to typical
    origin: derived
    limit: {max: 10}
    unit: "%"
    bench: tb_bias_cgm
    corners: extreme_bias
    reason: the CTLE boost 1+gm*Rs/2 must stay above 4 dB; docs/hand_analysis.md section 8.5.
  - id: eye_yield
    what: share of the samples of a fixed-seed local-mismatch Monte Carlo of the whole lane (PRBS7 at
      800 Mb/s, 100 mV through the channel, input CM 0.9 V) whose eye opens, i.e. the eye height at the
      latch output and the eye width at the CMOS output are each at or above the eye_height and eye_width
      limits; the lane as a user gets it (offset trim at its no-trim reset code, no calibration by the
      bench); 40 samples in the full form (`make mc`), 8 in the short (CI) form; the same samples' offset
      distribution is in the bench's detail
    origin: brief
    brief: "a fixed-seed Monte Carlo of 40 runs at 1.62 V, ss, -40 C must open the eye in at least 95 % of samples"
    limit: {min: 95.0}
    unit: "%"
    bench: tb_eye_mc
    corners: mc_eye
    reason: the brief's headline; "open" is judged by the eye rows' limits (docs/hand_analysis.md section
      8.1).
