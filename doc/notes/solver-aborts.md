# Solver aborts in long runs

ngspice stopped several benches with "timestep too small". Signoff voids a run on any ngspice error, so one stop loses a whole mismatch run. Three causes were found, and the benches' solver settings come from them.

The whole-monitor benches stopped near the power-on reset's release. With the gate-level logic, trapezoidal integration with a 1 TOhm shunt on every node (rshunt, for the AC-coupled comparator nodes, which have no DC path while the auto-zero switches are open) and gmin of 1e-11 ran through, where gear stopped. With the logic in d_cosim the stop came from the logic's zero-delay output (see the note on the d_cosim output).

In the threshold search, 100 pF of rail decoupling behind the 1 Ohm source gave a 100 ps rail time constant, and some probes stopped at the rail node. 1 nF, which is also closer to a tile's own decoupling, cleared the eight probes tried.

Most remaining stops in the threshold search come from the output latch's kit flip-flop (see the note on the output latch). Raising trtol to 20 let the search finish, but its figures at typical (errors of -5.6 to +18.5 mV, hysteresis of 3 to 44 mV) disagreed with every other run, so it was not kept.
