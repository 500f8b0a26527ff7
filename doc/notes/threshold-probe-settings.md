# Solver setting and conversions of a threshold probe

The threshold benches bisect the rail with one transient a probe. A fast-mode probe is two conversions from the operating point, of which the second is read, and a slow-mode probe is one burst. Once the comparator chain settled before the strobe (sequenced release), the probes' solver setting and a probe of one conversion were checked again.

## Runs

Each search is the normal search of `settle` alone. It bisects code 0 over +-32 mV around 0.90 V down to 0.0625 mV in 10 probes, with no mismatch. The runs are plain ngspice on the decks that signoff wrote for `settle` at each corner on commit 3e570fb (schematic), with only the solver options and the probe changed. A fast probe of two conversions runs 86 ns and a probe of one conversion 46 ns, each read 6 ns after its last strobe. A slow probe has the sources of `thr_slow` (one burst, slow header on from the operating point, read at 866 ns). Every search ran its 10 probes and no probe stopped.

Thresholds are the centres of the final brackets in mV. CPU times are the user time of each search. The machine carried about eight other ngspice runs throughout, so they scatter by about 10%, and the time points are the steadier measure of cost.

## Solver tolerance

Fast mode, code 0 (mV):

| Corner | reltol 1e-5 | reltol 3e-5 | reltol 5e-5 | reltol 1e-4 |
|---|---|---|---|---|
| typ | 901.47 | 901.47 | 901.47 | 901.41 |
| slow_hot | 902.22 | 902.16 | 902.09 | 901.84 |
| slow_cold | 895.66 | 895.59 | 895.47 | 895.16 |
| fast_cold | 902.03 | 902.03 | 902.16 | 902.03 |
| Largest difference from reltol 1e-5 | | 0.06 | 0.19 | 0.50 |

Three more probes at slow_cold, from each final bracket down to 0.008 mV, gave 895.660 mV at reltol 1e-5 and 895.152 mV at reltol 1e-4, 0.51 mV apart. Reltol 1e-4 reads low at both slow corners, as it did on the first cut (note on threshold figures and the solver's tolerances).

Slow mode, code 0 (mV):

| Corner | reltol 1e-5 | reltol 3e-5 | reltol 5e-5 | reltol 1e-4 |
|---|---|---|---|---|
| typ | 902.84 | 902.78 | 902.91 | 902.84 |
| slow_hot | 904.03 | 904.09 | 904.03 | 904.09 |
| slow_cold | 900.97 | 900.97 | 900.97 | 900.91 |
| fast_cold | 902.97 | 903.03 | 902.97 | 902.97 |
| Largest difference from reltol 1e-5 | | 0.06 | 0.06 | 0.06 |

## One conversion a probe

Fast mode, code 0 (mV), reltol 3e-5:

| Corner | Two conversions | One conversion | Difference |
|---|---|---|---|
| typ | 901.47 | 901.72 | +0.25 |
| slow_hot | 902.16 | 902.72 | +0.56 |
| slow_cold | 895.59 | 897.22 | +1.63 |
| fast_cold | 902.03 | 902.16 | +0.13 |

The sequenced release cut the error of a one-conversion probe from 3 to 11 mV to at most 1.6 mV, but it still reads high at the slow corners. One probe of two conversions at slow_cold and 0.8964 V, between the two thresholds, with every node saved (reltol 3e-5), shows the cause that the note on the cost of a threshold probe gives. At the operating point the plate drivers' stack nodes sit at their leakage levels (`drive_m` 0.871 V, the `seg*_gn_m` nodes 0.818 V). After one conversion they sit at 0.783 V and 1.074 V, and after the second at the same levels. The top plate fell 2.3 mV from the end of auto-zero to the strobe in the first conversion and 1.5 mV in the second, so the plates' swing differs by 0.8 mV at the top plate between a driver from the operating point and one that has switched before.

## Cost

Time points and CPU seconds of the four corners' searches together, 10 probes each:

| Mode | Setting | Time points | CPU |
|---|---|---|---|
| fast | reltol 1e-5 | 39,033 | 375 s |
| fast | reltol 3e-5 | 26,401 | 282 s |
| fast | reltol 5e-5 | 21,809 | 235 s |
| fast | reltol 1e-4 | 16,911 | 176 s |
| fast | one conversion, reltol 3e-5 | 13,635 | 139 s |
| slow | reltol 1e-5 | 16,444 | 185 s |
| slow | reltol 3e-5 | 12,282 | 137 s |
| slow | reltol 5e-5 | 10,852 | 104 s |
| slow | reltol 1e-4 | 9,147 | 103 s |

CPU seconds of each search:

| Corner | fast 1e-5 | fast 3e-5 | fast 5e-5 | fast 1e-4 | fast one conversion | slow 1e-5 | slow 3e-5 | slow 5e-5 | slow 1e-4 |
|---|---|---|---|---|---|---|---|---|---|
| typ | 95.3 | 66.3 | 60.6 | 43.4 | 36.0 | 46.8 | 32.9 | 29.3 | 30.6 |
| slow_hot | 96.3 | 72.1 | 51.4 | 50.3 | 40.3 | 47.0 | 32.3 | 29.2 | 25.1 |
| slow_cold | 94.4 | 76.4 | 55.0 | 40.8 | 30.0 | 48.3 | 34.9 | 21.8 | 24.9 |
| fast_cold | 89.1 | 67.5 | 67.8 | 41.4 | 32.2 | 42.9 | 37.1 | 23.7 | 22.7 |

## Whole benches

`thr_fast` and `thr_slow` at typ without mismatch, schematic. The runs at the bench's setting (reltol 3e-5 for `thr_fast`, 5e-5 for `thr_slow`) and `thr_fast` at reltol 5e-5 went through `signoff sim ... --samples 0`, the others are plain ngspice on the deck that signoff wrote, with only the reltol changed.

| Bench | Setting | Errors of codes 0 to 7 (mV) | Hysteresis of codes 0 to 7 (mV) | Probes | CPU |
|---|---|---|---|---|---|
| `thr_fast` | reltol 1e-5 | 1.25 1.25 0.75 0.25 -0.25 -0.75 -1.25 -2.25 | 20 19.5 19.5 19.5 19.5 19.5 19 19.5 | 27 | 236 s |
| `thr_fast` | reltol 3e-5 | the same | the same | 27 | 185 s |
| `thr_fast` | reltol 5e-5 | 0.75 at code 1, the rest the same | 19.5 and 20 at codes 0 and 1, the rest the same | 27 | 144 s |
| `thr_slow` | reltol 1e-5 | 2.75 (codes 0 to 5) 2.25 2.25 | 20 (codes 0 to 4) 19.5 20 20 | 21 | 73 s |
| `thr_slow` | reltol 3e-5 | the same | the same | 21 | 57 s |
| `thr_slow` | reltol 5e-5 | the same | the same | 21 | 54 s |

`thr_fast` with mismatch, sample 6 at slow_hot and slow_cold, plain ngspice on the deck of the typ run with the corner's mismatch models and seed 6. Sample 6 at slow_hot is the one whose probe stopped at reltol 3e-5 on the first cut (design review, T20).

| Corner | Setting | Errors of codes 0 to 7 (mV) | Hysteresis of codes 0 to 7 (mV) | Probes | CPU |
|---|---|---|---|---|---|
| slow_hot | reltol 3e-5 | 0.75 0.75 0.25 -0.25 -0.75 -1.25 -1.75 -2.75 | 20 19.5 19.5 19.5 19.5 19.5 19 19 | 29 | 216 s |
| slow_hot | reltol 5e-5 | -2.25 at code 6, the rest the same | 19 and 19.5 at codes 5 and 6, the rest the same | 29 | 193 s |
| slow_cold | reltol 3e-5 | -6.25 -6.75 -6.75 -7.25 -7.75 -8.75 -9.25 -10.25 | 19.5 20 19.5 19.5 19 19.5 19 19 | 28 | 176 s |
| slow_cold | reltol 5e-5 | -7.25 at code 2, the rest the same | 19.5 and 20 at codes 1 and 2, the rest the same | 29 | 168 s |

No probe stopped in any of these runs. At reltol 5e-5 one tap in each `thr_fast` run moved by one 0.5 mV cell of the search's grid, as reltol 3e-5 did against 1e-5 on the first cut, and no figure moved further.

## Conclusion

Reltol 1e-4 is not converged in fast mode, 0.51 mV off at slow_cold, and is not used. A probe of one conversion reads 0.56 mV high at slow_hot and 1.63 mV high at slow_cold, so fast probes stay at two conversions. Reltol 5e-5 kept code 0 within 0.19 mV of reltol 1e-5 at every corner in both modes, with about a sixth fewer time points in fast mode and a ninth fewer in slow mode, and `thr_fast` and `thr_slow` now use it. `settle` stays at reltol 3e-5, since its figures are differences of two thresholds against limits of 1 mV, and it runs once a corner.

The comparison at 0.0625 mV covers code 0 without mismatch. The other codes and mismatch were seen only on the 0.5 mV grid of the benches, at typ for both benches and for `thr_fast` sample 6 at slow_hot and slow_cold. Whether reltol 5e-5 stops probes more often than 3e-5 across all samples is known only from the CI run that uses it.
