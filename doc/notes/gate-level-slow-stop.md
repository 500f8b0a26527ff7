# Gate-level slow-mode benches stop in ngspice

`droop_slow` and `current_slow` ran the synthesised gate netlist so that the logic's own current and timing in slow mode would be real. Both stopped with "timestep too small" at typical, each time at node `vdd` or at a node inside the bench's clock path. `droop_fast` and `current_fast`, which run the same netlist through the same power-up with a 2 ns longest step, ran to their ends.

| Attempt | Change | Result at typical |
|---|---|---|
| 1 | clocks switched by a kit multiplexer in place of a B source, gear at reltol 1e-3, longest step 20 ns | stop at 2.35 us, at the power-on reset's release, node `xclkmux.net4` |
| 2 | the multiplexer's inputs at the tile's logic levels through kit buffers | stop at 6.32 us, third fast clock edge, node `clk_src` |
| 3 | no multiplexer, the fast and slow trains in series, each with its own count | stop at 2.37 us (`droop_slow`) and at 7.10 us, first burst (`current_slow`), node `vdd` |
| 3a | as 3, gear with a 1 TOhm shunt and gmin of 1e-11 | stop at 6.84 us |
| 3b | as 3, trapezoidal integration with the shunt and gmin | stop at 6.32 us |
| 3c | as 3, longest step 5 ns | stop at 7.10 us, first burst |

Attempts 3a to 3c are bench copies run to 8 us. A step of 2 ns through a whole slow-mode run is about 65,000 points of the gate netlist, beyond the CPU budget.

Both benches therefore run the logic in d_cosim, like the function and reset benches. The droop in slow mode is detected by bursts on the burst oscillator, whose period is hundreds of nanoseconds, so the logic's gate delays at 0.85 V do not bear on it. The flag path's timing at 0.85 V stays covered by `droop_fast` on the gate netlist. The slow-mode current then counts every analog block and the output buffers, but not the logic's own leakage and switching, which stands in the pending list as `gate_level_slow`.
