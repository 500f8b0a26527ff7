# POR lift capped by a copy of the sensor

The POR's level detector keeps its long PMOS sensor against the long NMOS bleeder on `sense`. The temperature lift no longer comes from a short gate-off NMOS. A 4 um gate-off PMOS leaks into a narrow NMOS diode, and an NMOS 40 times wider copies that current onto `sense`. The copy runs through an NMOS whose gate is set by a PMOS copy of the sensor (0.5 um by 550 um in ten segments), so the lift can never exceed that copy's current. PMOS leakage grows when hot and with a fast PMOS, which are the two cases where the sensor gains on the bleeder, and the cap keeps the lift a fraction of the sensor's own current at ff and 125 C. A small gate-off PMOS on `sense` trims the lift when hot. The top sensor segment that sets the hysteresis went from 28 um to 33 um, and the restore inverter is now a 0.3 by 1.5 um PMOS against a 0.9 by 0.5 um NMOS.

For the 10 us ramp, `sense` has 0.43 pF in place of 0.25 pF and `hold` has about 100 fF to the rail, so `hold` stays up while the bleeder's gate couples the ramp into `sense`.

## What failed

The crossed-corner runs (note on crossed corners of the block benches) found three POR faults. At ff and 125 C the 9 um leakage NMOS beat the sensor and `por_n` never rose. At tt and 125 C the level rose to 1.053 V. At sf and 27 C the level fell to 0.543 V. At fs and 27 C `hold` never rose on the 10 us ramp, so the RC delay alone set the release.

DC sweeps of the detector alone (sensor, bleeder, lift and restore inverter, plain ngspice, schematic) gave the cause. The comparison is soft. Between 0.6 and 0.7 V the ratio of sensor to bleeder current grows by only 2.5 per volt in its logarithm, so a 28% change of either current moves the level by 100 mV. Without the leakage NMOS the level fell from 0.615 V at tt and 27 C to 0.523 V at tt and 125 C, since the bleeder loses 20% of its current over that span while the sensor, at 0.6 V, sits at its zero-temperature-coefficient point. The level follows the PMOS almost alone. A fast PMOS lowered it by 71 mV and a fast NMOS by 2 mV (tt, ss, ff, sf and fs at 27 C), because the restore inverter's NMOS offsets the bleeder's.

## What was tried

Levels are from the DC sweeps above at the nine corners named in the table of figures below, unless the row says otherwise.

| Attempt | Result | Why it was not kept |
|---|---|---|
| No leakage NMOS | 0.523 to 0.766 V | Below 0.6 V at tt, ss and sf (0.523, 0.548, 0.537 V) |
| Leakage NMOS 2 um wide | slow_hot 0.586 V, ff at 125 C 0.792 V | No width serves ss and ff at 125 C together, since NMOS leakage differs 17-fold between them |
| Leakage NMOS 9 um wide, 1 or 2 um long | slow_hot 1.18 to 1.22 V | The longer device leaks more than the 0.2 um one |
| Bleeder with a diode in its source | 0.31 to 1.12 V | The level rose steeply with temperature, and `sense` stayed near 0.7 V at a 1.2 V rail, so the restore inverter drew 0.4 to 6 uA |
| NMOS leakage capped by the sensor copy | 0.622 to 0.775 V but sf at 0.542 V | The NMOS lift is smallest at sf |
| PMOS leakage capped, with the sizes of the sensor, bleeder, lift and restore inverter from a random search | 0.638 to 0.778 V | The 10 us ramp and the ripple case were not yet run |
| Kept sizes with `sense` at 0.25 pF (`signoff sim`, `build/sim/m1_*`) | delay_fast_us -0.07 us at typ and -0.29 us at fs_typ | `hold` never rose on the 10 us ramp. The lower restore threshold let the 0.1 to 0.25 V that the bleeder's gate couples into `sense` turn it over |
| `sense` at 0.8 pF (`build/sim/m2_*`) | Delay 6.8 us at typ, 5.7 us at fs_typ, ripple_releases 0 | The detector took 20 us past the level to release without ripple, and longer with it |
| A PMOS from the rail to `hold`, gated by `delay` | 0.3 by 1 um raised the level by 60 to 120 mV; 0.15 by 10 and 0.15 by 40 um left `hold` low at fs | Too strong or too weak |
| `sense` at 0.43 pF and 100 fF from the rail to `hold`, one 550 um copy (`build/sim/m3_*`) | Delay 4.96 us at typ, 2.83 us at fs_typ, ripple_releases 0 | The copy coupled the ripple into `cap_g`, which swung from -0.70 to 0.38 V each period and opened the cap (`build/sim/m3_typ_ripple_probe`) |

The ripple fault is one of the model. A single 550 um PSP device passes its whole channel charge to its drain at 97 MHz. In ten segments the channel acts as the RC line it is, `cap_g` stays within a few millivolts, and `sense` rises through the ripple as it does without the cap (`build/sim/m3_typ_ripple_probe/stack`). The ten segments raised the DC levels by 10 to 22 mV.

## Figures

Each pair below is the figure before and after the mend, from the schematic by `signoff sim ... por_block` with the bench's 1 us longest step on the quasi-static ramps where the run folder says so. Before: typ from `build/sim/step_typ_por_block`, the other locked corners from the note on POR dip detection (bench without the step), ff_hot_085 and sf_typ from the note on crossed corners of the block benches, fs_typ from `build/sim/step_fs_typ_por_block` and typ_hot from `build/sim/before_typ_hot_por_block`. After: `build/sim/m4_CORNER_por_block`, with typ_hot run as `signoff sim signoff/crossings.toml por_block --corner typ_hot`. "none" means the run gave no value. Bold marks a missed limit.

| Corner | Release level (V) | Hysteresis (mV) | Releases under ripple | Delay, 10 us ramp (us) | Dip to 0.4 V | Dip to 0.5 V | Dip to 0.5 V after 0.5 us | Assertions on the droop |
|---|---|---|---|---|---|---|---|---|
| typ | 0.630, 0.689 | 45.4, 70.5 | 1, 1 | 4.03, 4.89 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| slow_hot | 0.765, 0.695 | 45.6, 69.6 | 1, 1 | 5.98, 5.43 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| slow_cold | 0.765, 0.771 | 64.1, 74.2 | 1, 1 | 5.91, 6.74 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| fast_cold | 0.620, 0.643 | 52.4, 61.3 | 1, 1 | 2.76, 4.45 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| ff_hot_085 | **none**, 0.714 | **none**, **9.6** | **none**, 1 | **none**, (4.2) | **none**, (1) | **none**, **0** | **none**, **0** | **none**, 0 |
| sf_typ | **0.543**, 0.653 | 44.1, 94.6 | 1, 1 | 6.07, 5.64 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| fs_typ | 0.693, 0.713 | 41.8, 55.9 | **2**, 1 | **-0.17**, 2.87 | 1, 1 | 1, 1 | 1, 1 | 0, 0 |
| typ_hot | **1.053**, 0.686 | **21.9**, 43.7 | 1, 1 | 6.89, (3.4) | 1, (1) | 1, **0** | 1, **0** | **1**, 0 |

At ff_hot_085 and typ_hot the run after the mend was void, because the 5 us dip to 0.5 V did not assert `por_n` and a measure on its release found nothing. The figures there come from the measures that the run printed in `run.log`. The bracketed delays are the release time of the 10 us ramp less the time the ramp reaches the level, worked out from those measures, and the bracketed dip figures show an assertion and a release in the same measures. At fs_typ before the mend the bench without the step stopped ngspice, and the figures are from the rerun with the step.

The POR current at 1.2 V, 170 to 200 us into the 10 us ramp run, went from 88.6 to 138.7 nA at typ (same runs). After the mend it is 176.7 nA at sf_typ, 144.0 nA at fs_typ and 201.5 nA at slow_hot. The bench took 356 s of CPU at typ against 166 s before (both with the step), with two runs at a time.

The 5 us dip to 0.5 V is missed at tt and ff at 125 C, and the hysteresis at ff and 125 C is 9.6 mV against a DC sweep's 57 mV. Both are traced in the note on POR dips and hysteresis when hot. The dip is missed because the rail-level decision's level falls below 0.5 V when hot and the kick reset drains the store during the fall. The hysteresis is set by leakage of XNrc at a `hold` that rests 40 to 110 mV above VSS. The 100 fF from the rail to `hold` and the weaker restore PMOS play no part.

## Hazards

The lift and its cap are set by currents of picoamperes to nanoamperes on nodes loaded by long gates, and the segmented copy settles in about a millisecond. On ramps faster than that the lift is partly missing and the level lies below its quasi-static value, which only lets the release come earlier on a ramp where the RC delay sets it anyway. This was not measured.

The DC sweeps put the level at 0.587 V at ff and 27 C and 0.535 V at sf and 125 C, below the window. Neither is a locked corner nor in the crossed-corner configuration, and neither was run with the bench. Mismatch is not covered.

The bleeder's gate (0.15 by 394 um) couples the rail into `sense`. With a single PSP segment this coupling may be larger than the real distributed channel gives, in the same way as the copy's, so the 10 us ramp figures may be pessimistic.

## Effect on the whole-monitor benches

In the clean-clone CI run of 47d226b, which has this POR, three whole-monitor benches missed at slow_cold because `rst_n` was not yet released when they began to judge: `droop_fast` at the droop (6.83 us), `droop_slow` at its droop and `ripple` at the start of its window (7.7 us, 2 false flags). Each starts its clock at a fixed time on the assumption that the POR has released by then. The POR's delay at slow_cold on the 10 us ramp is now 6.74 us, against 5.91 us before (`por_block` in the same run). The benches' start times or the POR's delay must move, and neither was changed after that run. The benches' start times have since moved past the latest release (note on the start times of the whole-monitor benches). The same run also stopped ngspice on the 1 ms ramp of `reset_slow` at slow_hot and slow_cold (0.867 and 0.927 ms), which had not stopped before. Whether the POR's change or the keepers of the note on floating stack nodes caused it was not traced.

