# POR release level and hysteresis

The POR now senses the rail with a ratioed pair. A long PMOS with its gate at VSS pulls the sense node up and a long NMOS with its gate at the rail pulls it down. Both conduct more as the rail rises, and above the release level the PMOS wins, so the sense node swings to within 0.02 to 0.3 V of the rail and no diode drop is left below it. The slow and fast processes strengthen both devices together, which keeps slow_cold and fast_cold within 150 mV of each other. The NMOS runs above its zero-temperature-coefficient point, so on DC sweeps of the pair alone the level fell by about 1 mV/K. A short gate-off NMOS on the sense node adds a leakage that grows steeply with temperature and lifts the level at slow_hot. Once `hold` falls, a small PMOS shorts the top 28 um of the sensing PMOS, which gives 45 to 64 mV of hysteresis. The restore inverter, the release delay, the dip kick and the Schmitt trigger are as before.

## What failed

The first detector put an NMOS diode and a PMOS in series, both in weak inversion, against a long NMOS bleeder. Its level was the sum of two thresholds, so it moved by 220 mV between slow_cold and fast_cold alone. It released at 0.565 V at typical and fast_cold and at 0.783 V at slow_cold. At slow_hot the quasi-static ramp stopped with "timestep too small" at a 0.70 V rail, so the bench gave no figures there. The hysteresis came from a second PMOS switched in parallel with the chain PMOS, which left the NMOS diode's drop unchanged, and it gave only 1.3 mV at slow_cold. With so little hysteresis, ripple on a slow ramp through the level can release and assert `por_n` again and again.

## Hazards

The comparison is soft. On DC sweeps of the pair without the leakage device, a sensing PMOS 10% wider lowered the level by 23 to 33 mV. The POR rows have no mismatch samples, so mismatch is not covered yet.

A long NMOS with its gate at the rail leaks through its gate oxide. A 10 um by 10 um device at 1.2 V draws 40 nA at typical and 82 nA at fast_cold (plain ngspice operating points), about five times a PMOS of the same area. That is why the bleeder is 0.15 um wide and no wider than the level needs.

After release the sense node settles at 0.97 V at typical and 0.91 V at slow_hot on a 1.2 V rail (plain ngspice runs of a shortened copy of the bench). That leaves the restore PMOS with up to 0.29 V of gate drive, below its threshold but not fully off. It is part of the POR current in the table below.

## Figures

Each figure below is from the schematic, by `signoff sim por_block` at the corner named. The ripple case ramps the rail by 100 mV in 30 us across the measured level, with 40 mV peak-to-peak at 97 MHz and 100 ps edges, and counts the releases of `por_n`. The CPU time is that of the whole bench at the corner.

| Corner | Release level (V) | Hysteresis (mV) | Releases under ripple | Delay, 10 us ramp (us) | Dip to 0.4 V | Dip to 0.5 V | POR current at 1.2 V (uA) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| typ | 0.629 | 45.3 | 1 | 3.99 | 1 | 1 | 0.088 | 56 |
| slow_hot | 0.770 | 45.8 | 1 | 6.02 | 1 | 1 | 0.115 | 56 |
| slow_cold | 0.765 | 64.1 | 1 | 5.90 | 1 | 1 | 0.075 | 57 |
| fast_cold | 0.619 | 52.4 | 1 | 2.72 | 1 | 1 | 0.133 | 57 |

`por_n` stays low from a 0.4 V rail until 1 us after the rail reaches the release level on both the 10 us and the 1 ms ramps at every corner. The held check now ends 1 us after the level in place of at 0.7 V, since the level may lie below 0.7 V.

## Designs not kept

Two detectors in AND, one whose level fell with temperature and one whose level rose, met the four corners on DC sweeps. The second used a diode-degenerated bleeder that gains on its PMOS at a high rail, and at slow_cold `por_n` came back only 43 us after the dip to 0.4 V had ended. Stacks of short devices gave the flattest level on DC sweeps, but their 240 devices took 70 to 80 s for a shortened ramp bench, before any ripple case.
