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

## Fewer conversions a probe

A fast probe of one conversion from the operating point read thresholds 3 mV higher at typ (sample 1), 11 mV higher at slow_cold (sample 1) and 1.5 mV higher at fast_cold than the probe of two conversions, and at slow_hot (sample 5) it gave none of the marginal decisions (full searches, plain ngspice on the decks of the CI run of 682d714, schematic). The cause is state that the operating point does not set as a running monitor does. In a single probe at 0.895 V (typ, sample 1), the floating middle nodes of the series stacks in the plate switches' gate logic sat at their leakage levels at the operating point (`drive_m` 0.84 V, the `seg*_gn_m` nodes 0.85 to 0.87 V) and at 0.62 V and 1.01 V after one conversion, and stayed there after the second. Those nodes set when the plate drivers switch, and the skew between the base and the fixed part moves the top plate. The top plate itself ended auto-zero 0.9 mV apart. After one conversion the state repeats, so two conversions a probe stay, with only the second read.

A probe that starts from an operating point in the compare phase (10 ns of compare, one auto-zero, one compare, strobe at 50 ns) has three phase edges in place of four. Its operating point needed gmin and source stepping at every probe, and a full search at slow_hot (sample 5) took 469 s, against 311 s for a full search of two conversions a probe at slow_hot (sample 1) on the same machine load, so it was not kept.

`.option klu` made no difference to a full search (210 s against 214 s at typ with one conversion a probe).

## Slow header on from the operating point

A slow probe whose header is on from the operating point, in place of turning on at 10 ns, gave the same error and hysteresis at every code as the probe with the header edge, at typ, slow_cold, slow_hot and fast_cold (sample 1, full searches at reltol 3e-5, plain ngspice, schematic), and took 113 to 145 s a search against 160 to 179 s. The 650 ns auto-zero settles from either start. `thr_slow` now starts with the header on.

## One transient for a whole search

A controller that runs the whole search in one transient would read one conversion a probe, whose conversion before it ran at the previous probe's rail. To see whether that history matters, the first conversion of each two-conversion probe was run 10 mV above or below the probe's rail, and only the second conversion read (full searches at reltol 3e-5, sample 1, plain ngspice on the decks of the CI run of 682d714, schematic). Errors of codes 0 to 7 in mV:

| Corner | First conversion at the same rail | 10 mV above | 10 mV below |
|---|---|---|---|
| typ | -7.75 -6.25 -5.75 -4.75 -4.25 -3.75 -3.75 -3.25 | -3.75 -2.75 -2.75 -2.25 -2.25 -1.75 -1.75 -1.75 | -8.75 -7.25 -6.75 -5.75 -5.25 -4.75 -4.25 -3.75 |
| slow_cold | -15.25 -10.25 -8.25 -7.25 -6.75 -6.75 -6.25 -6.25 | -9.75 -5.75 -4.75 -4.25 -4.25 -4.25 -4.25 -4.25 | -16.75 -11.75 -9.75 -8.25 -7.75 -7.25 -7.25 -7.25 |
| slow_hot | -15.25 -15.25 -13.75 -12.75 -11.75 -11.25 -10.75 -9.75 | 19.25 12.25 6.75 1.25 -0.75 -1.75 -2.25 -2.75 | -18.25 -17.25 -16.25 -15.25 -13.75 -13.25 -11.75 -11.75 |

A conversion 10 mV above moves the next threshold up by 2 to 4 mV at typ, 2 to 5.5 mV at slow_cold and by up to 35 mV at slow_hot, and one 10 mV below moves it down by 0.5 to 3 mV. One auto-zero phase does not clear the state of the conversion before it, least of all at slow_hot, where the marginal decisions of the mismatch samples were also seen (note on marginal decisions at slow_hot). A search in one transient would therefore give figures that depend on the order of its probes, and the two-conversion probe at one rail stays. The memory itself is a fault of the comparator's auto-zero and is listed in the design review.

## A walk from the predicted centre

The taps after the first were bisected over +-2 mV around the error that the last two taps predict, three probes each. In the CI run of 682d714 the trip point lay in one of the two 0.5 mV cells next to that centre in 188 of 232 fast-mode taps and in 207 of 224 slow-mode taps. A walk in 0.5 mV steps from the centre towards the trip point finds such a cell in two probes, and the cells of the old window in at most five. A walk that has not changed its decision within 2 mV goes on to the +-8 mV bisection. The brackets lie on the same grid, so a monotonic decision gives the same figure. Full searches with the walk gave every code's error and hysteresis equal to the bisection's at typ, slow_cold and slow_hot (sample 1, reltol 3e-5, plain ngspice on the decks of that CI run, schematic), with 28, 27 and 29 probes against 33.
