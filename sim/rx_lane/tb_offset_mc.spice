* tb_offset_mc: input-referred offset of the lane's signal path under local mismatch (kit _mm sections,
* engine mismatch=True). Measured by ibris/bench_lane.py (offset_mc): per Monte Carlo sample (mc_source: a
* fresh draw of every device's mismatch), a nested DC sweep of the differential input (+-20 mV) and of the
* input common mode (0.1 V steps, each point starting from the last: continuation); the offset is the input
* at which the latch output's differential voltage crosses zero.
* The path is the lane's CTLE, latch gain stage and converter (its load on the latch), biased by ideal
* sources of the current the lane's bias cell delivers at this corner ({IBIAS}, from bench_bias' DC
* operating point): the bias cell's own mismatch moves all of a cell's currents together, a common-mode
* change, and its start-up loop made each sample's DC solution a slow pseudo-transient. The duty trim pair's
* gates sit at its neutral point (vdcc = vdref), as the corrector holds them when off.
* {PARAMS} is the parameter file (mc_source re-reads the netlist, so sizes cannot be alterparam'd here).
.include {PARAMS}
.include {NETLIST}/ctle_r2r.spice
.include {NETLIST}/latch_gain.spice
.include {NETLIST}/cml2cmos.spice

Vdd  vdd 0 DC={vdd}
Ictl vdd ib_ctle DC={IBIAS}
Ilat vdd ib_lat DC={IBIAS}
Vref vdref 0 DC={0.6*vdd}
Vb1  bst1 0 DC={vdd}
Vb2  bst2 0 DC=0
Vcm  cm 0 DC=0.3
Vid  inp cm DC=0
Vin  inn cm DC=0
XCTLE vdd 0 inp inn ctle_outp ctle_outn bst1 bst2 ib_ctle ctle_r2r
* the offset-trim code (mid scale unless the bench sets os_code)
.include {ROOT}/sim/rx_lane/offset_code.spice
XLAT vdd 0 ctle_outp ctle_outn lat_outp lat_outn ib_lat vdref vdref os0 os1 os2 os3 os4 latch_gain
XC2C vdd 0 lat_outp lat_outn out outb cml2cmos
Cout out 0 20f
Coutb outb 0 20f
.end
