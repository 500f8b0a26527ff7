# A slow-mode burst cut short and counted twice

In the first cut every clock edge in slow mode toggled the burst request, and every slow edge marked the latch's decision as valid. A burst that tripped on a spike, followed by the 25 MHz clock one edge before `fast` rose, was cut off with no strobe by the next edge, and the latch's old trip was counted again 40 ns later, so `flag` rose on one conversion (Icarus, design review W3). In slow mode the strobe and the return to auto-zero also fell on the same oscillator edge.

A burst now starts only when none is running and always runs to its end, even across a change to fast mode, which then begins at the first clock edge after the burst. Its decision is counted once, at the first clock edge after the burst is seen finished on the falling clock edge. Compare holds half an oscillator period past the slow strobe. No burst starts on the first slow edge after fast mode, so the last fast decision is counted before a burst can replace it in the latch. The logic bench changes mode and clock at eight phases of a burst, with the clock changed one and five edges before `fast` and after it, and gives 0 failures (Icarus, RTL). The planted fault `logic_one_decision` gives 1771.

A burst whose oscillator never finishes would hold the logic in slow mode with the slow header on until `por_n` clears it. The oscillator's own rows cover its start, and this case is not otherwise handled.
