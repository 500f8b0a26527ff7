# Rail decoupling changes the gate-level runs

The gate-level droop bench at typical released rst_n and flagged the droop in 123 ns with 100 pF of rail decoupling behind the 1 Ohm source. With 1 nF it never released rst_n, and with none it stopped with "timestep too small" at 5.7 us (bench copies of the same deck, schematic). 1 nF was chosen because it cleared stops in the threshold search, and it went into the gate-level benches of the sign-off run without a run of its own there. The cause of the difference is not found. The next step is to return the gate-level benches to a decoupling that passes at typical and to find why the release depends on it.
