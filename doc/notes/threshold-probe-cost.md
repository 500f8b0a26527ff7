# Cost of a threshold probe

A fast probe (two conversions, 86 ns) of sample 1 at typ and 0.895 V, with the probes' settings (trapezoidal integration, reltol 1e-5, `noopiter`), took 958 accepted and 389 rejected time points and 15 to 18 CPU-seconds, depending on the load of the machine. More than 700 of the points lie within 4 ns after the four phase edges, with steps down to 0.1 ps, and loading the devices takes over 90% of the time. A slow probe is the same in kind: 464 of its 600 points lie around the header's turn-on, the end of auto-zero and the strobe.

Other settings that gave converged thresholds cost more on the same probe (ngspice on the deck that signoff wrote, schematic):

| Setting | Accepted | Rejected | CPU |
|---|---|---|---|
| trap, reltol 1e-5 | 958 | 389 | 18.1 s |
| gear, reltol 1e-5 | 1272 | 513 | 25.3 s |
| trap, reltol 1e-4, chgtol 1e-16 | 1356 | 583 | 25.1 s |
| gear, reltol 1e-4, chgtol 1e-16 | 1804 | 710 | 30.1 s |

The rail's 1 Ohm and 1 nF do not set the step: with 1 mOhm and 1 pF the probe took 933 and 378 points. A longest step of 20 ns in place of 10 ns saved about 5% of a slow probe, and was not taken.

The nine lines that hold still through a probe (eight segment selects and `por_n`) passed kit buffers, whose devices are loaded at every step like the others. Each is now a level at the rail or VSS behind 3 kOhm, near a kit buffer's output resistance. The probe then took 17.2 s against 20.2 s with the buffers, run back to back, with the same decision. A full search of sample 1 at typ gave every code's error and hysteresis within 0.5 mV of the search with the buffers (code 0 at -7.75 mV against -8.25 mV, hysteresis at code 0 21.5 mV against 22.0 mV), in 409 CPU-seconds.
