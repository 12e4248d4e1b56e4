* latch_gain default sizes (um). Owned by the sizing optimiser.
* lat_win/lat_lin : input pair W/L        lat_wt : input tail W (mirror of nbias, 2/0.5 at 10 uA)
* lat_wx/lat_lx   : cross-coupled pair     lat_wtx: cross-pair tail W      lat_lt: both tails' L
* lat_rl          : res_high_po_1p41 length of each load half (out -> centre tap)
* lat_rc          : res_high_po_0p35 length of the common feed (VDD -> centre tap)
.param lat_win=32 lat_lin=0.5
.param lat_wt=26 lat_lt=0.5
.param lat_wx=1 lat_lx=0.5
.param lat_wtx=1
.param lat_rl=17 lat_rc=3.75
