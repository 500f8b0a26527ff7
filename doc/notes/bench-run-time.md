# Bench run time

The first whole-monitor runs cost about 12 ms a time point, with about 90 points a fast conversion, because every device is a PSP model and the XSPICE bridges force the transient tolerance to its tightest. The gate-level logic added about 750 devices and cost about 60 s a microsecond. A 1 ns print step capped the time step in long, quiet slow-mode spans. The benches now use reltol 1e-3, a print step of 2 ns in fast mode and 5 to 50 ns in slow mode, 1 to 2 us ramps where the ramp is not under test, short averaging windows, and take long dips in slow mode, where the clock has few edges.

A longest step of 20 ns in the gate-level benches, to pass the 6 us before the clock starts in fewer points, was tried on copies of the decks of the CI run of 682d714 at typ (plain ngspice, schematic). `droop_fast` gave the same 123.1 ns in 301 s against 389 s. `current_fast` stopped with "timestep too small" at node `vdd`, at 2.37 us with the earlier POR and at 0.33 us with the present one. With the present POR a 10 ns step stopped it at 6.84 us, and a 5 ns step ran to the end with 47.26 uA against 47.28 uA in 363 s against 445 s. One corner of one bench is too little to trust a step that stops its neighbours, so the gate-level benches keep their 2 ns step. Every bench around the whole monitor now fails its row when its transient ends before its stop time, since an average or a value read after a stop need not fail by itself.
