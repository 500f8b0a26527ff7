# Fast droop not flagged at slow_cold with the gate netlist

`droop_fast` drops the rail from 1.08 V to 0.85 V in 1 ns at 6.838 us, 2 ns before a strobe. At slow_cold, with the synthesised gate netlist as the logic, `flag` had not risen by the end of the run at 7.1 us, and `rst_n` was still high there (0.85 V), so the monitor was not reset (signoff sim at slow_cold, schematic).

The same deck with the logic in d_cosim in place of the gate netlist flagged the droop in 123.3 ns, with `trip` rising 44.6 ns after the droop (ngspice on the deck that signoff wrote, schematic). A threshold probe of sample 5 at slow_cold latched a trip at a steady 0.85, 0.86 and 0.87 V. The comparator and the latch therefore decide, and the gate netlist does not turn two trips into `flag` at 0.85 V and ss -40 C within the run. That rail is below the kit's lowest Liberty corner. Which path is too slow was not traced yet. The row stays pending with this cause.

The bench now also fails the row with a message when `rst_n` is low at its end, and starts its measure from a value that fails, as the other benches do.
