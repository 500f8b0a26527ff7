# d_cosim output at the instant of its input crossing

The function bench stopped with "timestep too small, cause unrecorded" at the same time (2.789 us at typical) with gear and trapezoidal integration, with and without rail decoupling. At that instant the logic, running in d_cosim, answered an input crossing with an output event at the same time point. A 100 ps output delay on the d_cosim model, which stands for the gates' clock-to-output delay, let the run continue (bench copy to 3.5 us, rst_n released). A hysteresis band on the input bridges also let it continue, but it turned slow edges into unknown states and kept rst_n low, so it was not kept.
