# Solver aborts in long runs

The function bench stopped with "timestep too small" at 2.99 us, near the power-on reset's release, and about one threshold probe in fifty stopped the same way late in a compare phase, naming the rail node. Signoff voids a run on any ngspice error, so one abort loses a whole mismatch run. A shunt of 1 TOhm on every node (rshunt, for the AC-coupled comparator nodes, which have no DC path while the auto-zero switches are open), gmin of 1e-11 and 100 pF of rail decoupling in the benches, standing for the tile's own, each cleared the failing cases. The benches use all three. Trapezoidal integration also passed, but it was not kept.
