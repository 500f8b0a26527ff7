# Threshold probe whose operating point fails

In the clean-clone CI run of this work, sample 5 of `thr_fast` at slow_cold ended its search after six probes. The sixth probe's operating point did not converge ("Transient op failed, timestep too small ... initial timepoint: trouble with node vdd"), so the transient never started. The search then read no decision, ended and printed no figure, as it must, and the threshold rows at slow_cold have seven samples there.

The search in that run did not retry such a probe, because it read the end time of the probe before. It now clears that time before each transient, so a failed operating point is run once more on half the longest step like a stopped probe. That leaves the operating point itself unchanged, so the search is still expected to end there, and this has not been run. The probes run at reltol 1e-5, which also tightens the operating point's convergence test. A retry of the operating point alone with gmin or source stepping, or at reltol 1e-4 for the operating point only, is the next thing to try. It was not tried, because the run that found it was the last full run in the time available.
