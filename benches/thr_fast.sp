Threshold error and hysteresis, fast mode

* One conversion a period, auto-zero while az is high, compare while it is low, strobe
* with az rising.
vaz az_src 0 pulse(1.4 0 20n 100p 100p 19.9n 40n)
vst strobe_src 0 pulse(1.4 0 20n 100p 100p 19.9n 40n)
vhf hdr_fast_src 0 dc 0
vhs hdr_slow_src 0 dc 1.4
.csparam t_probe = 86n
.csparam t_step = 2n
.csparam t_max = 1n
.csparam t_retry = 0.5n
* First windows +-32 mV at code 0 and +-8 mV at its release point: the slow corners put code 0
* up to 26 mV low and its hysteresis up to 6 mV above a step.
.csparam level_tap0 = 2
.csparam level_tap1 = 1

.include $ROOT/benches/threshold_search.inc
.end
