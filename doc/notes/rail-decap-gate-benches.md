# Rail decoupling changed the gate-level runs

The gate-level droop bench at typical released `rst_n` and flagged the droop in 123 ns with 100 pF of rail decoupling behind the 1 Ohm source, and with 1 nF it never released `rst_n`. The rail decoupling was not the cause. In the 1 nF run (trapezoidal integration, reltol 1e-3, the kit flip-flop still inside `out_latch`) the solver took 1.6 to 2 ns steps through a quiet compare phase. At 5.549 us `rst_n` and `trip` both rose while `clk` and `strobe` were low, which no clock edge can do, and from there both alternated by about 60 mV from one time point to the next. At 5.569 us `hdr_fast_n` rose and `rst_n` fell together, so the logic had been reset. Two kit flip-flops, one in the logic and one in the latch, had flipped inside a single long step. The 100 pF run took a different sequence of steps and did not meet it.

With gear and reltol 1e-3 the same deck with the kit flip-flop in the latch stopped with "timestep too small" at 5.59 us (1 nF) and 5.63 us (100 pF). With the regenerative latch and gear at reltol 1e-3 both values released `rst_n` and flagged the droop in 123.1 ns (bench copies of `droop_fast` at typical, schematic).

Fix: the latch has no kit flip-flop, and every bench around the monitor takes its rail from one include (`benches/rail.inc`, 1 Ohm and 1 nF). The monitor benches use gear at reltol 1e-3, set once in the bench harness.
