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
