# POR dip detection

The POR now asserts on a fast dip through two stages. A 0.4 pF store capacitor follows the rail through a long PMOS (0.15 um by 100 um), and in reset also through a short one gated by `delay`, so it lags a rail that falls within a few microseconds. A PMOS from the store with its gate at the rail lifts `kick` once the rail is a threshold below the store. The kick alone asserts nothing. It drives the NMOS of a ratioed pair whose PMOS has its gate at VSS and its source at the rail, so the pair weighs the rail against a current set by the stored level. Below about 0.55 to 0.78 V the NMOS wins, an inverter turns on a discharge NMOS on `sense`, and `por_n` asserts through `hold` and the release delay as before. A rail that stays at 0.85 V can fire the kick but leaves `sense` alone. The kick is reset by a short rail-gated NMOS over two diodes, which is weak in a dip, and cleared once `hold` is high.

## Cause

The old kick PMOS had its source on `delay`, so it fired only when the rail fell a PMOS threshold below the charge left on the delay capacitor. Just after a release `delay` is still charging, so the kick could not fire. Later `delay` holds the full rail, and a 1 ns droop from 1.32 V to 0.85 V fired it at fast_cold and reset the monitor.

With the old circuit and the new cases, `por_block` gave these figures (`signoff sim`, schematic).

| Corner | Early dip asserts | Assertions on the 0.85 V droop |
|---|---|---|
| typ | 0 | 1 |
| slow_hot | 0 | 1 |
| slow_cold | 0 | 0 |
| fast_cold | 0 | 1 |

## What was tried

Each attempt below was run with plain ngspice on a copy of the block with short decks (schematic) of the early dip case and the droop case, at the four corners, unless the table says `signoff sim`.

| Attempt | Result | Why it was not kept |
|---|---|---|
| Store of 0.1 pF charged through the `delay`-gated PMOS, the kick driving the PMOS pull-up and the NMOS pull-down on `sense` together | Early dip missed at all four corners | The 10 um kick reset held `kick` down while the store emptied through the kick PMOS. At slow_cold the store fell from 1.19 to 0.90 V during the fall and `kick` reached 0.035 V. |
| Kick reset as a rail-gated NMOS over one diode | Asserted at slow_cold, missed at typ, slow_hot and fast_cold | The pull-up was switched on at a partial kick and pulled `sense` back up. At typ `sense` went down to 0.30 V and back to 0.50 V. |
| Kick reset as a latch gated by the inverse of `kick` | Missed at all four corners | The latch device held `kick` down, so the store followed the rail down through the kick PMOS. |
| Decision on its own node, kick reset with long devices | Asserted at typ, slow_hot and slow_cold, missed at fast_cold | The reset still drew about 150 nA at a 0.55 V rail, and the store fell from 0.95 to 0.80 V before `kick` rose. |
| Kick reset as a short rail-gated NMOS over two diodes, store charged through the `delay`-gated PMOS only | Early dip asserted and no droop assertion at all four corners. `signoff sim` met every row at typ and slow_hot, with the slow_hot release level down to 0.696 V. At slow_cold and fast_cold the quasi-static ramp stopped at the Schmitt edge with "Timestep too small". | A dip to 0.5 V after a 1 ms ramp was missed at slow_cold and fast_cold, since the store kept the level of the release (0.65 V at fast_cold). |
| As above with the long tracking PMOS, the kick cleared by `hold` in place of `trig`, and the leakage NMOS 9 um wide | Every row met at the four corners (`signoff sim`) | `kick` rested at 0.30 V at slow_cold after a slow ramp, and the decision NMOS drew 6 nA through it (POR current after the 100 ms ramp 80.9 nA against 74.6 nA before). |
| Diodes of the kick reset 1 um wide | Every row met at the four corners (`signoff sim`) | The POR current at fast_cold was 140.0 nA against 132.7 nA before, again from the decision NMOS at a kick rest of 0.17 V. |

The kept circuit is the last one with the decision pair at half its current (PMOS 0.3 um by 3 um, NMOS 0.15 um by 24 um).

The leakage NMOS on `sense` went from 6.5 um to 9 um because the old 2 um kick discharge device had leaked onto `sense` when hot and lifted the level. Without it the slow_hot release level fell from 0.770 V to 0.696 V.

Gating the kick clear by `trig` stopped the quasi-static ramps at slow_cold and fast_cold where the Schmitt trigger switches. Removing any one of several new devices also let the run finish, so this looks like a numerical hazard of that edge rather than a fault of one device. The clear is now gated by `hold`.

## Level of the decision

The rail at which the decision inverter switches, with `kick` held at each level (plain ngspice DC sweeps of the pair and its inverter, schematic). The kick rises to the stored rail less what it gives to the nodes it charges, about 0.75 to 1.25 V in the runs below.

| Corner | kick 0.9 V | kick 1.0 V | kick 1.2 V | kick 1.32 V |
|---|---|---|---|---|
| typ | 0.585 V | 0.607 V | 0.643 V | 0.659 V |
| slow_hot | 0.542 V | 0.563 V | 0.600 V | 0.618 V |
| slow_cold | 0.678 V | 0.708 V | 0.756 V | 0.778 V |
| fast_cold | 0.575 V | 0.596 V | 0.629 V | 0.643 V |

## Figures

Each figure below is from the schematic, by `signoff sim por_block` at the corner named, with the kept circuit. Every row of `por_block` is met at the four corners.

| Corner | Release level (V) | Hysteresis (mV) | Releases under ripple | Delay, 10 us ramp (us) | Dip to 0.4 V | Dip to 0.5 V | Dip to 0.5 V after 0.5 us | Assertions on the droop |
|---|---|---|---|---|---|---|---|---|
| typ | 0.630 | 45.3 | 1 | 4.03 | 1 | 1 | 1 | 0 |
| slow_hot | 0.765 | 45.6 | 1 | 5.98 | 1 | 1 | 1 | 0 |
| slow_cold | 0.765 | 64.1 | 1 | 5.91 | 1 | 1 | 1 | 0 |
| fast_cold | 0.620 | 52.4 | 1 | 2.76 | 1 | 1 | 1 | 0 |

`por_n` stays low from a 0.4 V rail until 1 us after the rail reaches the level on both the 10 us and the 1 ms ramps at every corner. On the 1 ms ramp it releases at 0.640 to 0.793 V, 17.0 to 23.1 us after the level. After the dips it releases 2.88 to 5.37 us (0.4 V) and 2.92 to 5.50 us (0.5 V) after the rail is back at the level.

The two new cases add a 40 us and a 150 us transient. The whole bench took 174 s of CPU at typ (plain ngspice of the deck that `signoff sim` wrote), against 133 s for `signoff sim` of the old bench and circuit at typ.

The POR current at 1.2 V, from the same runs and from the old circuit run with the same bench, is below. The first figure of each pair is taken 170 to 200 us into the 10 us ramp run and the second after the 100 ms ramp.

| Corner | Old circuit (nA) | Kept circuit (nA) |
|---|---|---|
| typ | 88.2, 88.2 | 88.6, 88.6 |
| slow_hot | 115.2, 115.2 | 116.1, 116.1 |
| slow_cold | 74.6, 74.6 | 74.8, 75.7 |
| fast_cold | 132.7, 132.7 | 136.7, 136.7 |

At fast_cold the decision NMOS draws 4.8 nA at the rest level of `kick` and the 100 um tracking PMOS 1.3 nA, mostly gate leakage (plain ngspice, the 10 us ramp case with the same load, 170 to 200 us into the run). The old kick devices no longer draw theirs, so the POR adds 4.0 nA there.

## Other cases

These were run with plain ngspice on the kept block (schematic), with the same load as the bench. Each dip lasts 5 us at 0.5 V.

| Case | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Dip 50 us after a 1 ms ramp to 1.2 V | asserts, releases | asserts, releases | asserts, releases | asserts, releases |
| Dip from a settled 1.2 V with a 5 us fall | asserts, releases | asserts, releases | asserts, releases | asserts, releases |
| Dip from a settled 1.08 V with a 1 us fall | asserts, releases | asserts, releases | asserts, releases | asserts, releases |
| Rail current averaged over the 100 us droop to 0.85 V | 25 nA | 90 nA | 0.23 uA | 43 nA |

## Hazards

At slow_cold the kick stays above 1 V for about 20 us of a droop to 0.85 V and then falls with the store to about 0.3 V, since its reset is weak at that rail when cold. The decision pair draws its current meanwhile, and the rail current averaged over the 100 us droop is 0.23 uA against 92 nA before the droop.

A fall much slower than 5 us would let the store follow the rail, and then only the level detector would assert, which takes far longer than 5 us at 0.5 V. No such fall was run. The 5 us fall at slow_hot lifted `kick` to 0.75 V and asserted, while with wider reset diodes it reached 0.65 V and did not.

The rest level of `kick` (0.07 to 0.25 V) is set by leakage currents of a few picoamperes and sets the current of the decision NMOS. It moved with the size of the reset diodes in ways that did not follow their width.

In the CI run of 9903b39 (schematic) the whole monitor with this circuit met `droop_slow` at every corner, the reset rows on both ramps, and `function` at typ, fast_cold and slow_cold, where the dip to 0.5 V soon after a release had not been caught before. At slow_hot `function` still fails twice, for a reason of the comparator's modes (pending list).
