# Bench run time

The first whole-monitor runs cost about 12 ms a time point, with about 90 points a fast conversion, because every device is a PSP model and the XSPICE bridges force the transient tolerance to its tightest. The gate-level logic added about 750 devices and cost about 60 s a microsecond. A 1 ns print step capped the time step in long, quiet slow-mode spans. The benches now use reltol 1e-3, a print step of 2 ns in fast mode and 5 to 50 ns in slow mode, 1 to 2 us ramps where the ramp is not under test, short averaging windows, and take long dips in slow mode, where the clock has few edges.
