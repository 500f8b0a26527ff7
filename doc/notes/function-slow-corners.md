# Whole monitor at the slow corners

In the clean-clone CI run of this work the function bench printed no failure at typ and fast_cold, four at slow_hot and two at slow_cold. Each run measured its own band first (slow_hot falling 0.9508 V and release 0.9691 V, slow_cold 0.9540 V and 0.9755 V, fast-mode decisions).

At slow_hot `flag` rose in slow mode with the rail in the middle of that band, and so was still high after the change back to fast mode. The band comes from fast-mode decisions, and at the slow corners the slow-mode thresholds lie 10 to 17 mV above the fast-mode ones (threshold benches of the same run, code 0, mean of eight samples). The middle of the fast band is then at or below the slow-mode falling threshold, and a slow-mode trip there is correct behaviour for that threshold. The cause is the fast-mode threshold error at the slow corners, which also fails the threshold rows there. Either the two modes are brought within a few millivolts of each other, or the bench measures a band of its own in slow mode.

At both slow corners `rst_n` was not released 0.7 us after fast mode resumed following the dip to 0.4 V. The POR at the slow corners releases up to 6 us after the rail returns to its level (`por_block`, delay on the 10 us ramp), and the bench gives it 5.2 us before its fast clock starts. This is the bench's timing, not the circuit's, and the fast span after that dip must start later.

The fast span after each dip now starts 7 us after the rail is back. In a rerun of the function bench at slow_cold with that timing (signoff sim, schematic) the band was 0.9540 to 0.9755 V again, `rst_n` was released after the dip to 0.4 V, and one failure was left: reset was not asserted in the dip to 0.5 V. That dip starts about 0.6 us after `rst_n` was released from the dip to 0.4 V, and 2 us after the power-on reset released. A shorter deck at slow_cold, with the same dip 4.5 us after the release, asserted `por_n` and `rst_n` at once and released them 6.3 us after the rail was back. The POR's dip kick compares the rail with its delay node, and that node is still charging 2 us after a release, so the kick cannot fire there, and the level detector alone takes longer than 5 us. This is the circuit's fault, and it is not mended in this design yet.

The slow-mode trips inside the band are the fast-mode threshold error, which was not changed.
