* tb_offset_mc: CTLE input-referred offset under local mismatch (kit _mm sections, engine mismatch=True).
* Measured by ibris/size.py (offset_mc): per Monte Carlo sample, a DC sweep of the differential input;
* the offset is the input at which the differential output crosses zero. {PARAMS} is the candidate's
* parameter file (mc_source re-reads the netlist, so sizes cannot be alterparam'd here).
.include {PARAMS}
.include {ROOT}/design/ctle_r2r/ctle_r2r.spice
.param vcm=0.9 b1=1 b2=0

Vdd  vdd 0 DC={vdd}
Ib   vdd ibias DC=10u
Vb1  bst1 0 DC={b1*vdd}
Vb2  bst2 0 DC={b2*vdd}
Vcm  cm 0 DC={vcm}
Vid  inp cm DC=0
Vin  inn cm DC=0
X1   vdd 0 inp inn outp outn bst1 bst2 ibias ctle_r2r
.end
