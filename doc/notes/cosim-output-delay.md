# d_cosim output at the instant of its input crossing

The function bench stopped with "timestep too small, cause unrecorded" at the same time (2.789 us at typical) with gear and trapezoidal integration, with and without rail decoupling. At that instant the logic, running in d_cosim, answered an input crossing with an output event at the same time point. A 100 ps output delay on the d_cosim model, which stands for the gates' clock-to-output delay, let the run continue (bench copy to 3.5 us, rst_n released). A hysteresis band on the input bridges also let it continue, but it turned slow edges into unknown states and kept rst_n low, so it was not kept.

With the regenerative output latch, `reset_slow` at typical stopped with "timestep too small, cause unrecorded" at 714 us (gear, reltol 1e-3), at the end of a slow-mode burst. The enable of the burst oscillator had fallen and the ring was finishing its last cycle. Bench copies of the same run went to the end of the 1 ms ramp with trapezoidal integration (with and without a 1 TOhm shunt) and with gear and a 1 ns output delay, and stopped at the same instant with gear and the shunt. The output delay is now 1 ns, which also stands closer to a kit flip-flop's clock-to-output delay at a low rail than 100 ps does.
