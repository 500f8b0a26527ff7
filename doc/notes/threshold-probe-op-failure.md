# Threshold probe whose operating point fails

In the clean-clone CI run of this work, sample 5 of `thr_fast` at slow_cold ended its search after six probes. The sixth probe's operating point did not converge ("Transient op failed, timestep too small ... initial timepoint: trouble with node vdd"), so the transient never started. The search then read no decision, ended and printed no figure, as it must, and the threshold rows at slow_cold have seven samples there.

The search in that run did not retry such a probe, because it read the end time of the probe before. It now clears that time before each transient, so a failed operating point is run once more on half the longest step like a stopped probe. In a rerun of `thr_fast` at slow_cold (signoff sim, schematic) the probe at 0.8905 V failed its operating point on the first attempt and converged on the second, and sample 5 finished with 36 probes (code 0 at -9.75 mV). Signoff still voids that run, because any ngspice error in its log does. With all eight samples, code 0 at slow_cold spans -25.6 to -1.7 mV at the mean and 3 sigma. The probes run at reltol 1e-5, which also tightens the operating point's convergence test. An operating point that converges on its first attempt is still needed, for example with gmin or source stepping set for these probes. It was not tried.
