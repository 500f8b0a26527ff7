# Whole monitor at the slow corners

In the clean-clone CI run of this work the function bench printed no failure at typ and fast_cold, four at slow_hot and two at slow_cold. Each run measured its own band first (slow_hot falling 0.9508 V and release 0.9691 V, slow_cold 0.9540 V and 0.9755 V, fast-mode decisions).

At slow_hot `flag` rose in slow mode with the rail in the middle of that band, and so was still high after the change back to fast mode. The band comes from fast-mode decisions, and at the slow corners the slow-mode thresholds lie 10 to 17 mV above the fast-mode ones (threshold benches of the same run, code 0, mean of eight samples). The middle of the fast band is then at or below the slow-mode falling threshold, and a slow-mode trip there is correct behaviour for that threshold. The cause is the fast-mode threshold error at the slow corners, which also fails the threshold rows there. Either the two modes are brought within a few millivolts of each other, or the bench measures a band of its own in slow mode.

At both slow corners `rst_n` was not released 0.7 us after fast mode resumed following the dip to 0.4 V. The POR at the slow corners releases up to 6 us after the rail returns to its level (`por_block`, delay on the 10 us ramp), and the bench gives it 5.2 us before its fast clock starts. This is the bench's timing, not the circuit's, and the fast span after that dip must start later.

Neither fix was run yet.
