# CPU time of CI

The specification's CI aims at 240 CPU-minutes for the whole of `.ci/run` and allows 480 at most. The runs below are clean-clone CI runs on this machine with an empty HOME, eight ngspice runs at a time on 8 cores. CPU-minutes are the user and system time of `.ci/run` and its children.

| Attempt | Commit | What changed | CPU-minutes | Wall |
|---|---|---|---|---|
| 1 | daa7573 | threshold windows after code 0 seeded from the previous tap, slow probes of one burst, clocks started after the POR's release, short averaging windows | 527, with threshold runs at slow_cold ended early by failed operating points | not recorded |
| 2 | 682d714 | probes skip the direct Newton iteration, so every threshold run finishes, windows follow the trend of the last two taps, static bench lines as levels, the reset bench's clock stops after the release | 681 | 94 min |
| 3 | 9903b39 | probes at reltol 3e-5, slow probes with the header on from the operating point, a walk from the predicted centre for every tap after the first, the ripple from 0.1 us before the clock | 558 | 75 min |

In attempt 3 the threshold searches fell from 388 to 238 minutes of run time (thr_fast 262 to 167, thr_slow 126 to 72). The ripple bench stayed at 108 minutes, since it now carries its ripple at the VDD pin with 100 ps edges, which costs more time points than the filtered ripple it had.

Tried and not kept, each with its figures in the note on the cost of a threshold probe or the note on bench run time:

| Trial | Why not kept |
|---|---|
| one conversion a probe | thresholds 3 to 11 mV off, since the operating point leaves the switch drivers' stack nodes at other levels than a running monitor |
| a probe that starts in the compare phase | its operating point needed gmin and source stepping, and a search cost more than with two conversions |
| a whole search in one transient | a conversion 10 mV above moves the next threshold by 2 to 35 mV |
| no strobe in the first conversion | 629 time points against 631 |
| `.option klu` | 210 s against 214 s for a search |
| a 5 to 20 ns longest step in the gate-level benches | `current_fast` stopped at 10 and 20 ns |

Reltol 3e-5 has a cost of its own. In the CI run of 9903b39 one fast probe of slow_hot sample 6 stopped ngspice 15.4 ns into its first auto-zero. Its retry on half the longest step finished and the search gave its figures, but the error in the log makes signoff discard the run, so that sample has no value. The same probe at reltol 1e-5 ran to its end (plain ngspice on the deck of that run). The CI run of 682d714 at reltol 1e-5 had no stop in about 1,050 fast probes.

Shares of attempt 3, as the wall times of each run folder added up: thr_fast 167, ripple 108, thr_slow 72, function 60, droop_fast 37, current_fast 30, reset_fast 22, droop_slow 18, por_block 15, reset_slow 15, current_slow 12, other block benches 6 minutes.

The run is still about 80 CPU-minutes above the ceiling. A probe costs the device loads at 600 to 900 time points around the four phase edges of two conversions, and the ripple bench costs its 200 conversions under ripple. The levers left change what is simulated. A probe with fewer devices, for example without the plate switches' gate logic, would no longer be the circuit under test.
