# What the datasheet says that no other file of the project holds: what each pin is for and how a user
# drives it. Everything measured comes from the checker (build/check.json, build/check_full.json), limits
# from spec/spec.yaml, pin names and directions from the symbol design/rx_lane/rx_lane.sym (a test holds
# this list equal to the symbol's). docs/datasheet.md is generated from these by `make datasheet`.
cell: rx_lane
title: Ibris rx_lane — one receiver lane for a parallel NAND-flash bus, 800 Mb/s per pin (SKY130)
summary: >-
  A rail-to-rail continuous-time linear equaliser (complementary n/p input pairs summed in a folded cascode,
  source degeneration Rs||Cs with three boost codes), a continuous-time latch gain stage with a 5-bit offset
  trim, an inverter CML-to-CMOS converter and a charge-pump duty-cycle corrector, biased by its own
  constant-gm reference on pnp_05v5. Transistor level on nfet_01v8, pfet_01v8, cap_mim_m3_1, res_high_po and
  pnp_05v5 (sky130_fd_pr); no ideal element inside the lane.
pins:
  vdd: {kind: supply, what: "supply, 1.62 to 1.98 V"}
  vss: {kind: ground, what: "ground (also the substrate and the pnp collectors)"}
  inp: {kind: analog, what: "positive input, after the channel; common mode 0.2 to 1.6 V, 100 ohm differential termination in the bench (not in the lane)"}
  inn: {kind: analog, what: "negative input"}
  bst1: {kind: digital, what: "boost code bit 1: bst1,bst2 = 0,0 low; 1,0 nominal; 1,1 high (CMOS levels, static)"}
  bst2: {kind: digital, what: "boost code bit 2 (see bst1)"}
  os0: {kind: digital, what: "offset trim magnitude, weight 1 (static; no trim at code 16: os4 high, os0..os3 low)"}
  os1: {kind: digital, what: "offset trim magnitude, weight 2"}
  os2: {kind: digital, what: "offset trim magnitude, weight 4"}
  os3: {kind: digital, what: "offset trim magnitude, weight 8"}
  os4: {kind: digital, what: "offset trim sign: high sinks the trim current from the positive latch output"}
  pd: {kind: digital, what: "power down, active high: the bias reference and every mirrored current off"}
  dcc_en: {kind: digital, what: "duty-cycle corrector on (high); low holds the correction at its neutral point"}
  out: {kind: digital, what: "CMOS data output, same polarity as inp - inn"}
  outb: {kind: digital, what: "complementary CMOS output"}
  ctle_outp: {kind: observe, what: "CTLE positive output (observation: load it with at most a few fF or through the tile's analog mux)"}
  ctle_outn: {kind: observe, what: "CTLE negative output (observation)"}
  lat_outp: {kind: observe, what: "latch positive output, the sampler-facing node of the eye rows (observation)"}
  lat_outn: {kind: observe, what: "latch negative output (observation)"}
  vdcc: {kind: observe, what: "duty-cycle corrector control voltage (observation; high impedance, do not load)"}
use:
  - "Power up with pd low and dcc_en high; the corrector holds itself off for about a microsecond while the bias, the CTLE and the latch settle, then locks (row dcc_lock)."
  - "Offset: the offset row is the lane untrimmed (code 16: os4 high, os0..os3 low), decided at out. A controller may search the trim code after power-up (inputs at zero differential at the operating common mode, successive approximation MSB first over the monotone code 0..31, os4 the sign, os0..os3 the magnitude); what that reaches is the derived row offset_cal."
  - "Boost code: nominal (bst1 high, bst2 low) for the 4 dB channel the table is measured through; low and high for shorter and longer channels."
