# Function bench in one transient

The function bench first measured the falling threshold and the release point in one transient and then ran its checks in a second one, with the rail placed from the first. The second transient ran without logic. The logic in d_cosim runs on Icarus, which printed "This VVP simulation has already run and can not be reused" and connected no ports ("mismatched XSPICE/co-simulator input counts: 8/0"), so every check after the first transient read a monitor whose logic outputs were idle. A Verilator build of the same logic ran a second transient but gave a different `az` at 0.5 us than in the first (plain deck of the logic alone), so it was not used.

The bench is now one transient. It measures both points on ramps of 80 mV/us after power-up, holds the rail at each flag edge on a sample-and-hold node of the bench, and builds the rail of the checks inside the band from the two held values. The rail is read at the flag edge, two conversions after the first decision, so each held value is 8 mV off on the ramp, and the two corrections cancel in the mid-band.

The clock of the first version ran 25 MHz through a kit multiplexer for the whole run, so its edges set breakpoints through 100 us of slow mode, and the run at typical took 20 minutes. The clock is now a chain of pulse trains in series, each with its own count of pulses.
