# Threshold figures and the solver's tolerances

The threshold search found different trip points with different solver settings, so its figures were not converged. A probe is now its own transient, and code 0 was bisected with eight probes from 0.86 to 0.94 V (0.31 mV) at every corner for sample 1, with each setting below. The runs used bench copies of `thr_fast` and `thr_slow` on the schematic, with a draft of the regenerative output latch whose input stage and thresholds are those of the final one.

| Corner | Mode | gear 1e-3 | gear 1e-4 | trap 1e-4 | gear 1e-5 | trap 1e-5 | gear 1e-6 |
|---|---|---|---|---|---|---|---|
| typ | fast | 895.8 | 892.4 | 892.0 | 892.0 | 892.0 | |
| slow_hot | fast | | 886.1 | 883.9 | 884.2 | 884.2 | 884.2 |
| slow_cold | fast | | 884.2 | 882.7 | 884.5 | 884.5 | 884.5 |
| fast_cold | fast | | 896.7 | 896.7 | 896.7 | 896.7 | |
| typ | slow | | | | | 901.4 | 901.4 |
| slow_hot | slow | | | | | 901.7 | 901.7 |
| slow_cold | slow | | | | | 900.5 | 900.5 |
| fast_cold | slow | | | | | 901.7 | 901.7 |

Values are the centre of the final bracket in mV. Gear at reltol 1e-4 was 1.9 mV high at slow_hot and trapezoidal integration at reltol 1e-4 was 1.8 mV low at slow_cold, against every tighter setting. Gear at reltol 1e-4 with `chgtol=1e-16`, and trapezoidal integration at reltol 1e-4 with `chgtol=1e-16`, both matched gear at 1e-6 at slow_hot and slow_cold but cost about 20% more than trapezoidal integration at reltol 1e-5.

Reltol 1e-4 alone is therefore not converged here at the slow corners, and the reference taken is the setting that every tighter one agrees with. The threshold benches use trapezoidal integration at reltol 1e-5. It gave the same bracket as gear at reltol 1e-6 at every corner in both modes, and as either method at reltol 1e-4 with `chgtol=1e-16` at the slow corners, so its figures agree with the converged value within 0.31 mV, under the 0.5 mV step at which the search stops.

A slow-mode probe of one burst from the operating point gave the same brackets as a probe of two bursts, at every corner, at a third of the cost, so slow-mode probes are one burst.

## Reltol 3e-5

Full searches with trapezoidal integration at reltol 3e-5 were compared with the searches of the clean-clone CI run of commit 682d714 (reltol 1e-5), on the decks that signoff wrote for that run (plain ngspice, schematic, same samples). Figures are errors in mV of codes 0 to 7, then the hysteresis of codes 0 to 7.

| Bench, corner, sample | reltol 1e-5 | reltol 3e-5 | Largest difference |
|---|---|---|---|
| thr_fast typ 1 | -7.75 -6.25 -5.75 -4.75 -4.25 -3.75 -3.75 -3.25, 21.5 20.5 21 20.5 20.5 20 20.5 20.5 | the same | 0 |
| thr_fast slow_cold 1 | -15.25 -10.25 -8.25 -7.25 -6.75 -6.75 -6.25 -6.25, 25 22 21 20.5 20 20.5 20 20 | the same | 0 |
| thr_fast slow_cold 6 | -22.75 -13.25 -9.75 -8.25 -7.25 -6.75 -6.25 -6.25, 29.5 23.5 21.5 21 20.5 20.5 20 20 | -22.25 at code 0, 29 at code 0, the rest the same | 0.5 |
| thr_fast slow_hot 1 | -15.75 -14.75 -13.75 -12.75 -11.75 -11.25 -10.75 -10.25, 21 21 21 21 20.5 20.5 20.5 20.5 | -15.25 -15.25 -13.75 -12.75 -11.75 -11.25 -10.75 -9.75, 20 21.5 21 21 20.5 20.5 21 20.5 | 0.5 |
| thr_fast fast_cold 1 | -3.25 -2.75 -2.25 -1.75 -1.25 -1.25 -0.75 -0.75, 20.5 20.5 20.5 20.5 20 20.5 20 20.5 | -0.25 at code 7, 20.5 and 20 at codes 6 and 7 | 0.5 |
| thr_slow typ 1 | 1.75 (codes 0 to 6) 2.25, 20 (codes 0 to 5) 20.5 20 | the same | 0 |
| thr_slow slow_cold 1 | 0.75 at every code, 20 at every code | the same | 0 |
| thr_slow slow_hot 1 | 1.75 1.25 1.25 1.25 1.25 0.75 0.75 0.75, 19.5 20 20 20 19.5 20 20 20 | the same | 0 |
| thr_slow fast_cold 1 | 1.75 1.75 1.75 2.25 2.25 2.25 2.75 2.75, 20 20 20.5 20 20 20.5 20 20.5 | the same, with the slow header on from the operating point | 0 |

No figure moved by more than the 0.5 mV step at which the search stops. One fast probe at typ (sample 1, 0.8925 V, two conversions) took 631 accepted and 246 rejected points and 9.7 s at reltol 3e-5, against 929, 388 and 14.2 s at reltol 1e-5, with the same decision. Reltol 1e-4 took 6.9 s on that probe, but gave code 0 1.8 mV low at slow_cold in the table above, and `trtol=20` at reltol 1e-5 took 11.4 s. The threshold benches now use reltol 3e-5.
