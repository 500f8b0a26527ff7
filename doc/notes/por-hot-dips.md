# POR dips and hysteresis when hot

The POR asserts on a fast dip through the kick and the rail-level decision of the note on POR dip detection. At tt and at ff at 125 C (the crossings typ_hot and ff_hot_085) the 5 us dip to 0.5 V and the same dip 0.5 us after the release do not assert `por_n`, and at ff_hot_085 the hysteresis is 9.6 mV against the specification's 30 mV. Both were traced to their cause. Three attempts at a mend were made and none met every row at every corner, so the circuit is unchanged. The bench's quasi-static ramps now run on a 2 us longest step, which moved no figure by more than 10 uV and cut the bench's CPU time at typ by about 16%.

## Cause of the missed dips

The deck that `signoff sim` wrote at typ_hot was rerun in plain ngspice with every node of the POR saved (`build/sim/a0_typ_hot_probe`, schematic). In the dip at 101 us the decision never turned over.

| Time (us) | Rail (V) | store (V) | kick (V) | dec (V) | dec_n (V) | sense (V) | hold (V) |
|---|---|---|---|---|---|---|---|
| 100.0 | 1.20 | 1.19 | 0.01 | 1.20 | 0.000 | 0.80 | 0.00 |
| 101.0 | 0.50 | 0.83 | 0.82 | 0.27 | 0.002 | 0.62 | 0.00 |
| 102.0 | 0.50 | 0.67 | 0.26 | 0.48 | 0.000 | 0.55 | 0.00 |
| 106.0 | 0.50 | 0.56 | 0.03 | 0.50 | 0.000 | 0.32 | 0.00 |

Two faults add up. During the 1 us fall the store drops from 1.19 V to 0.83 V, in part through `kick` into its reset, a rail-gated 0.15 by 2 um NMOS over two diodes that still sees most of the rail on its gate. With that NMOS five times longer the store kept 0.91 V. The kick then peaks at 0.82 V and is gone within 1 us. Even at that peak `dec` falls only to 0.27 V, since the decision level lies below 0.5 V when hot. `dec_n` stays below 3 mV, the discharge NMOS on `sense` never turns on, and `sense` falls through the bleeder alone, from 0.80 V to 0.32 V in 6 us, which is not below the restore threshold. The 100 fF from the rail to `hold` and the weaker restore PMOS, the suspects in the note on the POR lift capped by a copy of the sensor, play no part, since `sense` never falls far enough to turn `hold` over.

DC sweeps of the decision pair with its inverter (`build/sim/x_dec_dc`, plain ngspice, schematic) give the rail at which `dec_n` turns over. The PMOS side is near its threshold and the NMOS side in strong inversion, so the PMOS gains when hot and the level falls by about 1.1 mV/K.

| Kick, NMOS length | ff 125 C | tt 125 C | ss 125 C | ss -40 C | ff -40 C |
|---|---|---|---|---|---|
| 0.85 V, 24 um (kept) | 0.374 V | 0.462 V | 0.530 V | | |
| 1.3 V, 24 um (kept) | | | | 0.775 V | 0.641 V |
| 0.9 V, 12 um | 0.527 V | 0.607 V | 0.668 V | | |
| 1.25 V, 12 um | | | | 0.942 V | 0.834 V |

A dip to 0.5 V needs the level above 0.5 V at ff and 125 C, and the droop to 0.85 V needs it below 0.85 V at ss and -40 C. The kept sizes miss the first by 126 mV, and halving the NMOS length moves both ends up by 130 to 200 mV, so no sizing of this pair meets both.

## Cause of the low hysteresis at ff_hot_085

The quasi-static ramps at ff_hot_085 were rerun with the detector's nodes saved (`build/sim/a0_ff_hot_085_qs`, plain ngspice, schematic). At this corner `sense` reaches only 0.14 to 0.37 V at rails of 0.70 to 0.84 V. In the released state near the level, at rails of 0.70 to 0.72 V, `hold` rests at 40 to 110 mV instead of VSS, and the 4 um wide XNrc conducts enough at that gate voltage to hold `delay` at a partial level (0.23 V at a 0.705 V rail). As the rail falls, `hold` creeps up and `delay` falls through the Schmitt trigger's threshold before the detector switches. Before the release `hold` reaches only 0.6 V at a 0.7 V rail, which leaves the bypass PMOS partly on. The 9.6 mV is thus set by leakage in the delay stage and not by the detector.

## What was tried

Every attempt kept the level detector and the release delay. Figures are from the schematic. Runs named `m5_*` and `m6_*` are `signoff sim` of the whole bench. Runs under `build/exp/runs` are plain ngspice of the bench without its quasi-static, 1 ms and ripple cases, with the model and temperature lines of each corner and the release level written by hand. Those lines equal what `signoff sim` writes at slow_cold and fs_typ, where both were compared.

| Attempt | Result | Why it was not kept |
|---|---|---|
| Kick reset 0.15 by 10 um (`build/exp/runs/k10_typ_hot`) | Dip to 0.5 V still missed at typ_hot | Kick held 0.85 to 0.95 V for 2 us, but `dec` fell only to 0.22 V |
| Decision from a PMOS on the store with its gate at the rail, weighed through a 16-fold mirror against a 0.3 by 30 um PMOS from the rail, kick reset 0.15 by 10 um, 40 fF from the rail to `dec` (`build/sim/m5_typ_hot`, `build/sim/m5_slow_cold`) | Every row met at typ_hot and slow_cold | Early dip missed at fs_typ (`build/exp/runs/pp3c_fs_typ`). That dip falls from 1.11 V, since the release comes before the ramp's top, and the store held 0.96 V in it. The decision needs the rail below about half the store plus 50 mV, and `dec` fell only to 0.55 V. Dip to 0.5 V missed at ff_hot_085 (`build/exp/runs/pp1_ff_hot_085`, without the 40 fF) |
| Both decisions side by side, each with its own discharge NMOS, kick reset 0.15 by 40 um, and `hold` squared by two inverters before XNrc, XPrc and the bypass (`build/sim/m6_*`) | ff_hot_085 hysteresis 59.1 mV and dip to 0.5 V met | ff_hot_085 release level 0.835 V, early dip missed at ff_hot_085 and typ_hot, ngspice stopped at fs_typ ("timestep too small" at 0.614 ms of the 1 ms ramp, rail 0.74 V) |

In the third attempt a store PMOS of 0.3 by 20 um and an isolating PMOS of 0.3 by 3 um met the early dip at ff_hot_085 (`build/exp/runs/c1_ff_hot_085`), where the store otherwise follows the rail through XPstore while `delay` is still rising. The same sizes missed it at fs_typ (`build/exp/runs/c1_fs_typ`), where the store was 0.90 V in the dip, less than a PMOS threshold above the 0.5 V rail, and `kick` never rose. The squared `hold` removed the leaky bypass that had kept the ff_hot_085 release level low, and the new discharge NMOS adds its leakage to the bleeder when hot, so the release level there rose above the specification's 0.8 V.

## Figures

Before is the circuit on the main line, from `signoff sim` in `build/sim/a0_CORNER`. Its figures at the other corners are in the note on the POR lift capped by a copy of the sensor. "none" means the run gave no value, and a bracketed figure is from the measures in `run.log` of a void run. Bold marks a missed limit.

| Corner, run | Release level (V) | Hysteresis (mV) | Releases under ripple | Delay, 10 us ramp (us) | Dip to 0.4 V | Dip to 0.5 V | Dip to 0.5 V after 0.5 us | Assertions on the droop | POR current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| typ, before (`a0_typ`) | 0.689 | 70.5 | 1 | 4.89 | 1 | 1 | 1 | 0 | 0.139 |
| typ_hot, before (`a0_typ_hot`) | 0.686 | 43.7 | 1 | (3.37) | 1 | **0** | **0** | 0 | 0.415 |
| ff_hot_085, before (`a0_ff_hot_085`) | 0.714 | **9.6** | 1 | (4.19) | 1 | **0** | **0** | 0 | 0.856 |
| typ_hot, second attempt (`m5_typ_hot`) | 0.686 | 43.7 | 1 | 5.76 | 1 | 1 | 1 | 0 | 0.432 |
| slow_cold, second attempt (`m5_slow_cold`) | 0.771 | 74.2 | 1 | 6.74 | 1 | 1 | 1 | 0 | 0.111 |
| typ_hot, third attempt (`m6_typ_hot`) | 0.760 | 85.3 | 1 | 5.02 | 1 | 1 | **0** | 0 | 0.486 |
| ff_hot_085, third attempt (`m6_ff_hot_085`) | **0.835** | 59.1 | 1 | 3.81 | 1 | 1 | **0** | 0 | 1.176 |
| slow_cold, third attempt (`m6_slow_cold`) | 0.773 | 78.7 | 1 | 6.64 | 1 | 1 | 1 | 0 | 0.113 |
| fs_typ, third attempt (`m6_fs_typ`) | none | none | none | none | none | none | none | none | none |

The POR current is the mean at 1.2 V, 170 to 200 us into the 10 us ramp run. The bracketed delays are the release time less the time the 10 us ramp reaches the level. The delay at slow_cold stayed at 6.6 to 6.7 us in every attempt, and none of them shortened it.

## Quasi-static ramp of the bench

The ramps of 100 ms up and down took a third to a half of the bench's CPU time on a 1 us longest step. The bench now takes them on a 2 us longest step, with the same rail. Both steps were run on the ramps alone with the circuit of the main line (`build/qsx/A_CORNER` for 1 us, `build/qsx/D_CORNER` for 2 us, plain ngspice, schematic, with the corner lines of `build/exp/runs`). CPU is user and system time of each run, with other work on the machine.

| Corner | Release level, 1 us (V) | Release level, 2 us (V) | Assert level, 1 us (V) | Assert level, 2 us (V) | Hysteresis, 1 us and 2 us (mV) | CPU, 1 us and 2 us (s) |
|---|---|---|---|---|---|---|
| typ | 0.6886029 | 0.6885984 | 0.6181370 | 0.6181378 | 70.466, 70.461 | 164.9, 54.8 |
| slow_hot | 0.6949271 | 0.6949216 | 0.6253179 | 0.6253179 | 69.609, 69.604 | 129.9, 75.0 |
| slow_cold | 0.7713047 | 0.7712957 | 0.6971484 | 0.6971511 | 74.156, 74.145 | 157.1, 59.0 |
| fast_cold | 0.6425372 | 0.6425274 | 0.5812686 | 0.5812704 | 61.269, 61.257 | 139.3, 65.1 |
| typ_hot | 0.6858216 | 0.6858142 | 0.6421645 | 0.6421690 | 43.657, 43.645 | 125.3, 76.3 |
| ff_hot_085 | 0.7142311 | 0.7142237 | 0.7046684 | 0.7046639 | 9.563, 9.560 | 129.1, 78.9 |
| sf_typ | 0.6531342 | 0.6531276 | 0.5585572 | 0.5585581 | 94.577, 94.570 | 143.5, 72.3 |
| fs_typ | 0.7126257 | 0.7126214 | 0.6567265 | 0.6567279 | 55.899, 55.894 | 126.6, 61.1 |

The levels moved by at most 10 uV and the hysteresis by at most 0.012 mV, against the 24 uV that the rail moves in one 2 us step. No run stopped. The whole bench at typ by `signoff sim` (`build/sim/s2_typ`) took 235 s of CPU against 280 s for the former deck rerun in plain ngspice at the same time (`build/sim/a1_typ_old`), and 317 s for `build/sim/a0_typ` earlier with two runs at a time. Its figures are those of the table and, for the other cases, those of `build/sim/a0_typ` (delay 4.893 us, every dip asserted, no assertion on the droop, one release under ripple). At slow_cold the whole bench (`build/sim/s2_slow_cold`) met every row, with a release level of 0.7713 V, 74.1 mV of hysteresis and a delay of 6.74 us, in 246 s of CPU. The 97 MHz ripple case takes most of the rest (158 s at typ in `build/sim/a0_typ_split`, plain ngspice), and was not changed.

A shorter ramp on the 1 us step was tried first. It held the former slopes only between 0.45 V and 1.0 V and moved three to eight times faster outside that band, 137 ms in place of 210 ms (`build/qsx/B_CORNER`). It moved the levels by at most 11 uV and cost 30 to 45% less, but at slow_cold it stopped ngspice at the assert ("timestep too small" at `vdd`, 104.48 ms, rail 0.697 V), the hazard at the Schmitt trigger's edge that the note on crossed corners of the block benches met at fs. It was not kept.

## What was not run

The second attempt was not run with `signoff sim` at ff_hot_085, fs_typ, sf_typ, typ, slow_hot or fast_cold. The third was not run at typ, slow_hot, fast_cold or sf_typ, and its stop at fs_typ was not traced. ff_hot_085_wcs was not run. The shorter ramp of the last section was not run at fs_typ, and the whole bench with the 2 us step was run at typ and slow_cold only. A decision that holds its level when hot and keeps the store up through an early dip at ff and 125 C as well as at fs stays open.
