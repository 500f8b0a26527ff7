Threshold error and hysteresis, slow mode

* One burst a probe, timed by the burst oscillator at this corner. The probe starts from the
* operating point, so one burst is the whole history that a slow-mode decision has. The slow
* header is on from the start: a header that turned on at 10 ns, as in a burst, gave the same
* thresholds at the four corners, since 650 ns of auto-zero settles from either start (note on
* the cost of a threshold probe).
vaz az_src 0 pulse(1.4 0 660n 100p 100p 299.9n 3000n)
vst strobe_src 0 pulse(0 1.4 860n 100p 100p 20n 3000n)
vhf hdr_fast_src 0 dc 1.4
vhs hdr_slow_src 0 dc 0
.csparam t_step = 10n
.csparam t_max = 10n
* A 5 ns step repeated a stop at slow_cold on the stage 2 release, where 1 ns ran through
* (note on threshold probe stops).
.csparam t_retry = 1n
* First windows +-8 mV at code 0 and +-2 mV at its release point: slow-mode errors lie within
* -2 to +6 mV and the hysteresis within 1 mV of a step at every corner.
.csparam level_tap0 = 1
.csparam level_tap1 = 0

.include $ROOT/benches/slow_phases.inc
.include $ROOT/benches/threshold_search.inc
.end
