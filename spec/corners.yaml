# The one list of corners. A corner point is <process>_<vdd>_<temp>, e.g. ss_1v62_m40.
# Skewed processes are named by what a probe measured, not by the kit's section label:
# at W/L = 1/0.15 and |Vgs| = |Vds| = 1.8 V the kit section `sf` gives a faster nfet and a slower pfet
# than `tt` (tests/test_corners.py re-measures this on every run and fails if the kit disagrees).
process:
  tt:   {lib: tt, what: typical nfet, typical pfet}
  ss:   {lib: ss, what: slow nfet, slow pfet}
  ff:   {lib: ff, what: fast nfet, fast pfet}
  fnsp: {lib: sf, what: fast nfet, slow pfet}
  snfp: {lib: fs, what: slow nfet, fast pfet}
vdd: [1.62, 1.80, 1.98]        # brief: supply 1.62 to 1.98 V
temp: [-40, 27, 125]           # industrial-plus junction range of a NAND controller

# The input common-mode grid (brief: ICMR 0.2 to 1.6 V). Every row that a user sees at the input (boost,
# eye, bit errors, sensitivity, power, offset) is held at each of these points: `full` is every 50 mV
# step; `short` (CI) is both ends, the crossover of the two input pairs and the nominal 0.9 V (ONFI's
# VccQ/2). The crossover: the middle of the pairs' overlap at the headroom corner ss/1.62/-40, n pair
# from 0.55 V and p pair up to 0.78 V (docs/hand_analysis.md section 3), on the 50 mV grid.
icmr:
  range: [0.2, 1.6]
  step: 0.05
  short: [0.2, 0.65, 0.9, 1.6]

# Named sets. `full` is every combination (5 x 3 x 3 = 45 points) and is generated, not listed.
# `short` (optional): the set's points in the short (CI) form, at least two (the brief's CI check is typ
# plus at least two extreme corners); the full form (`make sim-full check-full`) takes every point.
# Every `extreme_*` set contains ss_1v62_m40: the corner where the complementary input has the least
# headroom (docs/hand_analysis.md, section 3), so no row can escape it.
sets:
  typ:
    why: nominal silicon, nominal supply, room temperature.
    points: [tt_1v80_27]
  extreme_speed:         # slowest and fastest silicon: boost, eye, gain, bandwidth, kickback
    why: boost and eye are set by gm and by the RC poles; ss/1.62/-40 has the least gm headroom and
         ff/1.98/125 the lowest resistor value with the most parasitic-limited roll-off.
    points: [ss_1v62_m40, ff_1v98_125]
  extreme_power:         # largest supply current and the weakest corner
    why: the bias currents peak at ff/1.98 V/-40 C (highest mobility and VDD, lowest res_high_po), but the
         lane's supply current peaks at ff/1.98 V/125 C (tb_power), because the converter's first inverters and the
         latch's replica of them sit at their trip point, and their crowbar current grows as the
         thresholds fall with temperature; both are held. ss/1.62/-40 is the mandatory headroom corner.
    points: [ss_1v62_m40, ff_1v98_m40, ff_1v98_125]
  extreme_skew:          # duty cycle and offset are set by n/p imbalance
    why: duty cycle distortion of the inverter chain is largest when nfet and pfet strengths differ,
         so the two skew corners at their worst supply/temperature plus the headroom corner; and
         ff/1.98 V/125 C, where hot leakage against the corrector's start-up timer was measured to keep
         the loop from starting (out at 54 % with a 55 % input); the duty rows are held wherever they
         can fail. The full 45-point table (`make pvt`, on the unmet list) decides this set for good.
    points: [ss_1v62_m40, fnsp_1v98_m40, snfp_1v62_125, ff_1v98_125]
    short: [ss_1v62_m40, snfp_1v62_125, ff_1v98_125]   # CI: headroom, slow-n/fast-p, hot fast
  extreme_bias:          # constant-gm reference drift
    why: the reference drifts with temperature and with the resistor; both temperature ends at the
         supply ends bound it.
    points: [ss_1v62_m40, ff_1v98_125, tt_1v80_m40, tt_1v80_125]
  supply_ends:           # the brief's supply row: both supply ends, both temperature ends
    why: function at 1.62 V is limited by headroom (slow, cold) and at 1.98 V by speed-independent
         stress and power (fast); each end at both temperatures.
    points: [ss_1v62_m40, ss_1v62_125, ff_1v98_m40, ff_1v98_125]
    short: [ss_1v62_m40, ff_1v98_125]       # CI: one point at each supply end
  mc_headroom:           # mismatch Monte Carlo (kit _mm sections on the process corner)
    why: offset is largest where the input pair has the least overdrive (ss/1.62/-40); ff/1.98/125
         has the smallest gm/Id spread of the other end.
    points: [ss_1v62_m40, ff_1v98_125]
  mc_eye:                # the eye-yield Monte Carlo (the brief's headline: 1.62 V, ss, -40 C)
    why: the brief defines the yield at the headroom corner, where the eye has the least margin.
    points: [ss_1v62_m40]
  none:                  # rows measured from layout, not from a simulation corner
    why: area does not depend on a corner.
    points: []
