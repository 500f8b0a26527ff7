# Gate-level runs stop after the fast header turns on

In the clean-clone CI run of 3ab3947 the benches that run the synthesised gate netlist stopped ngspice with "timestep too small" at vdd: `droop_fast` at 6.32 us at typ and slow_hot, and `current_fast` at 6.46 us in its ss run. Both start their clock at 6.2 us, and the logic turns the fast header and its bias on at the third rising edge, 6.28 us, so the stops fall one and five cycles after that. `droop_fast` at slow_cold stopped at 5.45 us, before the clock starts. The same benches ran to their ends with the first cut's comparator, and the benches with the logic in d_cosim (reset, function at three corners, ripple, slow-mode droop and current at three corners) ran through with the new one.

The run at typ was repeated by hand with the comparator's nodes saved (plain ngspice on the deck of that run). The stop came on the first rising clock edge after the header turned on. The bias was still settling then, with pbias at 0.465 V and falling by 1 mV a nanosecond, and the start-up's gate node sat at 0.70 V, so its follower was still on (note on start-up of the constant-gm bias). Nothing else moved faster than the clock's own edges. The start-up that never turns fully off is the first suspect, and has not been mended or tested as the cause yet.

`function` at slow_cold stopped at 0.42 us, during the power-up ramp, with the cause unrecorded, and `droop_slow` at slow_cold at 69.7 us. These two were not repeated.
