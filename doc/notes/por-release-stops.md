# Stops at the POR's release with no clock running

In the clean-clone CI run of 21b4740, two whole-monitor benches stopped ngspice within a few nanoseconds of `por_n` rising: `droop_fast` at fast_cold at 2.084 us (gate-level logic, clock from 6.2 us) and `droop_slow` at slow_cold at 7.189 us (logic in d_cosim, fast clock from 8.4 us). In both the POR released before the bench's clock had started. The same fault had stopped `droop_fast` at slow_cold once its clock was moved after the release (note on start times of the whole-monitor benches).

The `droop_fast` deck of that run at fast_cold, rerun in plain ngspice with every node saved up to the stop (`build/sim/d0_df_fc`, schematic), stopped at the same instant ("timestep too small", trouble at `vdd`). In its last accepted step, 0.5 ns long, `por_n` rose from 0.36 to 0.67 V, and 56 internal nodes of the logic's flip-flops, whose resets it drives, moved by more than 50 mV at once. With no clock edge for microseconds the solver was on its longest step when the edge came, and the POR's edge is not a breakpoint. Every node lay within the rails.

The same benches at the same corners ran to their ends in the CI run of 47d226b, whose comparator and bench times differed, so this stop depends on the sequence of steps, as the other solver stops of the notes on floating stack nodes and on stops at the end of a burst do. It was not mended. A clock that runs through the POR's release, as the tile's clock may, or a shorter longest step around the release are the candidates. Either must be checked at the four corners, since each moves the steps everywhere after it.
