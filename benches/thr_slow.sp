Threshold error and hysteresis, slow mode

* One probe is one burst from the off state, timed as the logic times it with a 200 ns
* oscillator period: header on at 10 ns, auto-zero to 660 ns, compare for one period, strobe.
vaz az_src 0 pwl(0 1.4 660n 1.4 660.1n 0 860n 0 860.1n 1.4)
vcmp cmp_src 0 pwl(0 0 660n 0 660.1n 1.4 860n 1.4 860.1n 0)
vst strobe_src 0 pwl(0 0 860n 0 860.1n 1.4)
vhf hdr_fast_src 0 dc 1.4
vhs hdr_slow_src 0 pwl(0 1.4 10n 1.4 10.1n 0)
.csparam t_read = 863n
.csparam t_stop = 864n
.csparam t_step = 10n

.include $ROOT/benches/threshold_search.inc
.end
