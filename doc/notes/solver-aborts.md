# Solver aborts in long runs

The function bench stopped with "timestep too small" at 2.99 us, near the power-on reset's release, and about one threshold probe in fifty stopped the same way late in a compare phase, naming the rail node. Signoff voids a run on any ngspice error, so one abort loses a whole mismatch run. A shunt of 1 TOhm on every node (rshunt, for the AC-coupled comparator nodes, which have no DC path while the auto-zero switches are open), gmin of 1e-11 and 100 pF of rail decoupling in the benches, standing for the tile's own, each cleared the failing cases. The benches use all three. Trapezoidal integration also passed, but it was not kept.

Later runs showed that these settings do not cure it. The whole-monitor benches now use trapezoidal integration (gate-level logic) or gear with the shunt (logic in d_cosim), the settings that ran them through. In the threshold search, eight aborted probes each passed with any one of trtol = 20, tighter abstol and chgtol, or gear with maxord = 2, but whole runs still stopped now and then, and replacing the switches' rppd resistors with plain resistors did not cure it either. The search now runs as one transient, which with trtol = 20 completes in fast mode. Its figures at typical (errors of -5.6 to +18.5 mV, hysteresis of 3 to 44 mV) disagree with runs of one transient a probe (-7.1 to +0.25 mV, 19 to 23 mV), and the cause is not found.
