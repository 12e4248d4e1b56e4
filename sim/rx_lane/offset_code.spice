* offset_code: the pins of the latch's offset-trim DAC (design/latch_gain) as bench sources. os4 is the
* sign (high: the units sink from outp), os0..os3 the magnitude (1, 2, 4, 8 units). Benches power up
* untrimmed (os4 high, magnitude 0); the calibration (ibris/bench_lane.py: calibration, code_bits) sets
* the pins with `alter vosK` at run time.
Vos0 os0 0 DC=0
Vos1 os1 0 DC=0
Vos2 os2 0 DC=0
Vos3 os3 0 DC=0
Vos4 os4 0 DC={vdd}
