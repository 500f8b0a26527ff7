# Crossed corners of the block benches

The locked corners pair slow devices with slow passives and fast devices with fast passives, and put ff only at -40 C. The specification's ranges allow more, since the monitor must work from 0.85 to 1.32 V over -40 to 125 C. Five crossings were defined in `signoff/crossings.toml` (kind models) and the block benches were run once at each of them with `signoff sim signoff/crossings.toml BENCH --corner NAME --out build/sim/NAME_BENCH`. These runs are outside CI. Every figure below comes from the schematic. The configuration now keeps only the cases that missed. The POR's crossings hold the rows that these runs missed, with a typical-process corner at 125 C (typ_hot), for the POR after its mend (note on the POR lift capped by a copy of the sensor). The comparator bench stays at ff_hot_085 with its rows, for the slow-mode miss below, now mended (note on slow-mode bias against hot leakage). Both run in CI and stand in the pending list while they miss.

| Crossing | MOS | Rail | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_085 | ff | 0.85 V | 125 C | typ |
| ff_hot_085_wcs | ff | 0.85 V | 125 C | wcs |
| sf_typ | sf | 1.2 V | 27 C | typ |
| fs_typ | fs | 1.2 V | 27 C | typ |
| ff_hot | ff | 1.32 V | 125 C | bcs |

The comparator, settle and POR benches apply rails of their own (0.88 V, the swept threshold rail and the POR ramps), so for them a crossing changes the devices and the temperature, not the rail. The oscillator bench runs at the corner rail and at 0.88 V. The array bench steps its rail through the code thresholds and then takes one conversion at the corner rail and one at 0.88 V.

## Figures

Each cell comes from the run folder `build/sim/CROSSING_BENCH` of its column and its bench. "none" means that the run gave no value for the row. Bold marks a missed limit. The rows and their limits are those of the same figures in the project's sign-off configuration. The resolve row, held there at slow_cold only, is held here at every crossing.

| Bench | Figure | Limit | ss_cold_bcs | ff_hot_085 | ff_hot_085_wcs | sf_typ | fs_typ |
|---|---|---|---|---|---|---|---|
| stability | phase margin, least of six loops (deg) | at least 45 | 91.5 | 97.6 | 97.9 | 97.2 | 99.1 |
| startup | first auto-zero error, worse mode (mV) | at most 1 | 0.0004 | 0.0002 | 0.00004 | 0.0005 | 0.0004 |
| comparator_block | resolve_ns | at most 15 | 8.42 | **none** (7.73) | **none** (7.99) | 9.25 | 8.30 |
| comparator_block | alpha | at most 0.25 | 0.022 | **none** (0.035) | **none** (0.031) | 0.024 | 0.027 |
| comparator_block | az_settle_mv | at most 1 | 0.51 | **none** (0.16) | **none** (0.22) | 0.25 | 0.17 |
| comparator_block | held_reads_trip, fast and slow | at least 1 | 1, 1 | **none** (1, 1) | **none** (1, 1) | 1, 1 | 1, 1 |
| comparator_block | trip_sequence_slow_ok (no row) | | 1 | **0** | **0** | 1 | 1 |
| array_block | settle_ns | at most 18 | 8.76 | 7.61 | 7.69 | 7.99 | 8.12 |
| array_block | nonoverlap_ns | at least 0.5 | 1.07 | 0.95 | 1.02 | 0.79 | 0.75 |
| osc_block | period_088_ns | at most 500 | 388 | 240 | 260 | 317 | 349 |
| por_block | release_level_v | 0.6 to 0.8 | 0.765 | **none** | **none** | **0.543** | **none** (0.693) |
| por_block | hysteresis_mv | at least 30 | 64.0 | **none** | **none** | 44.1 | **none** (41.8) |
| por_block | ripple_releases | exactly 1 | 1 | **none** | **none** | 1 | **none** (**2**) |
| por_block | delay_fast_us | at least 1 | 4.86 | **none** | **none** | 6.07 | **none** (**-0.17**) |
| por_block | dip04, dip05, dip05_early asserts | at least 1 | 1, 1, 1 | **none** | **none** | 1, 1, 1 | **none** (1, 1, 1) |
| por_block | droop085_asserts | at most 0 | 0 | **none** | **none** | 0 | **none** (0) |
| settle | err_c0_mv | -20 to 20 | -4.66 | 6.59 | 6.22 | 1.03 | 2.22 |
| settle | long_mv | -1 to 1 | 0.47 | -0.16 | -0.16 | -0.66 | 0.97 |
| settle | memory_mv | -1 to 1 | 0.34 | -0.22 | 0.22 | -0.41 | 0.41 |

The POR rows are those of the circuit before its mend. Figures in brackets were not judged. At ff_hot_085 and ff_hot_085_wcs the comparator bench printed its fast-mode figures in `run.log`, and the run was void because a slow-mode measure found no event. At fs_typ the POR bench stopped ngspice, and the bracketed figures come from its deck rerun in plain ngspice with a 1 us longest step on the quasi-static ramp alone (`build/sim/fs_typ_por_block_step`).

`settle.long_mv` at fs_typ is 0.97 mV against 1 mV, as close to its limit as at the locked corners (pending list).

## Failures

### POR held in reset at ff and 125 C

At ff_hot_085 and ff_hot_085_wcs `por_n` never rose on the 100 ms ramp to 1.2 V, so every POR measure failed. The rerun with the detector's nodes saved (`build/sim/ff_hot_085_por_probe`, plain ngspice) has `sense` at 0.27 V with the rail at 1.2 V, too low to turn the restore inverter over. The POR draws 3.3 uA there.

The leakage NMOS on `sense` (9 um by 0.2 um, gate at VSS) was sized to lift the level at slow_hot. At ff and 125 C it leaks 150 to 220 nA with `sense` from 0.3 to 0.6 V, against about 90 nA from the sensor PMOS chain (`build/sim/ff_hot_085_por_branches`, devices alone). At ss and 125 C it leaks 9 to 13 nA. The detector alone, swept in DC with the restore inverter (`build/sim/sf_typ_por_detector`), has no release level below 1.32 V at ff and 125 C, and one below 0.3 V once the leakage NMOS is removed. It gives 1.07 V at tt and 125 C and 1.23 V at fs and 125 C.

One more bench run was made to check this at the typical process: `signoff sim signoff/headsag.toml por_block --corner typ --at temp=125` (`build/sim/typ_125C_por_block`). It released at 1.053 V with 21.9 mV of hysteresis, and the droop to 0.85 V reset the monitor. The release level, hysteresis and droop rows were all missed, and the POR drew 2.37 uA at 1.2 V.

Mend: the lift now comes from PMOS leakage, capped by a PMOS copy of the sensor's current. With it `por_n` releases at ff_hot_085 at 0.714 V and at typ_hot at 0.686 V with 43.7 mV of hysteresis, and the droop to 0.85 V no longer resets the monitor at typ_hot (`build/sim/m4_ff_hot_085_por_block`, `build/sim/m4_typ_hot_por_block`). Both runs were void, because the 5 us dip to 0.5 V and the same dip 0.5 us after the release did not assert `por_n`, and at ff_hot_085 the hysteresis is 9.6 mV. These stay open. ff_hot_085_wcs was not rerun.

### POR release level at sf

At sf_typ the release level is 0.543 V against at least 0.6 V, with every other POR row met. The detector alone at 27 C gives 0.633 V at tt, 0.545 V at sf, 0.595 V at ff, 0.695 V at fs and 0.696 V at ss. The level is a PMOS sensor chain weighed against an NMOS bleeder, so it follows the two devices together only while they move together. Fast PMOS against slow NMOS lowers it by 90 mV from typical.

DC sweeps of the detector showed that the level follows the PMOS almost alone (note on the POR lift capped by a copy of the sensor), so a PMOS bleeder was not tried. Mend: the PMOS leakage lift grows with a fast PMOS as well as with temperature. sf_typ then met every row, with a release level of 0.653 V (`build/sim/m4_sf_typ_por_block`).

### POR at fs, stop and early release

At fs_typ the bench stopped ngspice at 0.171 s on the quasi-static ramp down ("timestep too small" at `vdd`). The rerun with every node saved up to the stop (`build/sim/fs_typ_por_probe`) shows the POR asserting as designed at 0.651 V. `hold` rises, `delay` empties through its NMOS and the Schmitt trigger's output is mid-edge at the stop, on steps of up to 10 us. With a 1 us longest step the same ramp passes the edge and asserts at 0.651 V (`build/sim/fs_typ_por_probe_step`). The stop is numerical, at the same Schmitt edge as the stops in the note on dip detection of the POR.

The rerun of the whole deck with that step (`build/sim/fs_typ_por_block_step`) then misses two rows. On the 10 us ramp `por_n` releases 0.17 us before the rail reaches the level (0.673 V), and the ripple case counts two releases. The ramp rerun with the detector's nodes saved (`build/sim/fs_typ_por_ramp_probe`) shows `hold` below 30 mV for the whole ramp. On that ramp `sense` rides at 0.195 V with the rail at 0.55 V, where the DC sweep puts it at 0.089 V, and at fs the restore inverter's threshold lies below that. The detector never asserts, and the release is set by the RC delay alone from about 0.3 V. In the ripple case the ramp to 50 mV below the level releases `por_n` at 0.55 V in the same way, the detector asserts it again at 0.62 V, and the one release through the ripple follows (`build/sim/fs_typ_por_ripple_probe`). The ripple itself released once.

Mend: the bench now takes a longest step of 1 us on the quasi-static ramps. It costs no accuracy, since the same ramp with the step asserted at the same 0.651 V as the run that stopped, and the typ figures with the step (0.630 V, 45.4 mV, 4.03 us, `build/sim/step_typ_por_block`) equal those of the note on POR dip detection. The CPU cost was not measured on equal terms here. For the circuit, `sense` has 0.43 pF in place of 0.25 pF and `hold` about 100 fF to the rail, so `hold` stays up on the 10 us ramp. fs_typ then met every row, with 2.87 us of delay and one release under ripple (`build/sim/m4_fs_typ_por_block`).

### Comparator in slow mode at ff and 125 C

At ff_hot_085 and ff_hot_085_wcs the comparator bench met its fast-mode figures, and in slow mode the latch read a trip on all three compares (`trip_sequence_slow_ok` 0). `out` never rose to 0.44 V in the trip compares, so the resolve measures found no event and the run was void. Both passive corners behave alike.

The slow-mode rerun with the chain's nodes saved (`build/sim/ff_hot_085_comparator_probe` and `build/sim/ff_hot_085_comparator_probe2`, plain ngspice) shows three causes.

- The slow headers (0.4 by 8 um and 0.2 by 8 um, gate at VSS) give so little current against this corner's NMOS that the auto-zero levels fall to 43 mV at stage 1 and 111 mV at stages 2 and 3, deep in weak inversion.
- The decision decays within the 200 ns compare. In the trip compare the top plate drifts from 14 mV to 34 mV between the drive of the plates and the strobe, towards stage 1's output. The leakage of the open auto-zero switch was not separated from that of the other devices on the node. `out` peaks at 0.38 V at 382 ns and is back at 36 mV at the strobe. In the clear compare `out` is 59 mV at the strobe.
- The latch's slow pull-up (0.15 by 12 um) gives 194 nA at 0.88 V and its input NMOS leaks 135 nA with its gate at VSS (`build/sim/ff_hot_085_latch_branches`, devices alone). `sense` reaches only 0.59 V with the input at 0 V, and the switching level falls to 15.7 mV, against 0.15 to 0.37 V at the other crossings. Both compares read as a trip.

A trip read in error is the safe side for a brown-out, but in slow mode at a 0.88 V rail this corner would flag a rail that is in range. Slow mode at higher rails was not run here. Suggested mend: slow-mode currents that stay well above leakage when hot, for example a low-current copy of the constant-gm bias for the slow headers during a burst, a latch pull-up several times the input's leakage at ff and 125 C, and a compare-to-strobe time or an auto-zero switch that holds the top plate through it. The slow-mode rows of the locked corners would have to be rerun after such a change.

Mend: in slow mode the stages and the latch's input stage now draw from the constant-gm bias, run during a burst on three times its fast resistance, in place of the slow headers. At ff_hot_085 stage 1 then draws 6.9 uA, its auto-zero level is 128 mV, and the latch's input stage pulls up with 2.0 uA against 155 nA of leakage. The comparator bench meets every row at ff_hot_085 and reads all three slow-mode compares right (`build/sim/m1_ff_hot`, `signoff sim`, schematic). The figures, the trials and the rows rerun at the locked corners are in the note on slow-mode bias against hot leakage. ff_hot_085_wcs was not rerun.

## What was not run

The crossings of the array, oscillator, comparator, start-up and stability benches at tt, fs and sf at 125 C were not run. The POR bench at fs and 125 C was not run after the mend. Its DC sweep of the detector gives 0.791 V there. The threshold, droop, ripple, reset, current and function benches were not run at any crossing.

## CPU time

User and system time of each `signoff sim` run in seconds, with two runs at a time.

| Bench | ss_cold_bcs | ff_hot_085 | ff_hot_085_wcs | sf_typ | fs_typ | Sum |
|---|---|---|---|---|---|---|
| stability | 3 | 3 | 2 | 3 | 3 | 14 |
| startup | 5 | 7 | 4 | 4 | 6 | 26 |
| comparator_block | 77 | 62 | 47 | 65 | 55 | 306 |
| array_block | 23 | 23 | 23 | 19 | 19 | 107 |
| osc_block | 6 | 7 | 6 | 6 | 7 | 32 |
| por_block | 133 | 109 | 112 | 127 | 147 | 628 |
| settle | 216 | 222 | 223 | 213 | 254 | 1128 |
| Sum | 463 | 433 | 417 | 437 | 491 | 2241 |

The five crossings took 37 CPU-minutes. The runs that failed ended early in part (the ff comparator runs, the fs POR run at its stop), so a passing rerun costs more. The POR deck with the 1 us step took 243 s at fs_typ.

## Threshold benches at ff and 125 C

The crossing ff_hot (ff, 125 C, bcs passives) holds both threshold benches with their eight samples and the slow settle bench, since the auto-zero switches leak most there. Before its mend the slow-mode decision held through a whole oscillator period moved the code-0 threshold by 23 mV when held twice as long, and the slow-mode code-0 threshold reached +19.6 mV at the mean + 3 sigma. The strobe now comes on the oscillator's falling edge, and every row at ff_hot is met in the clean-clone CI run of 380da60 (slow code 0 at +12.6 mV, fast code 0 at +10.3 mV, mean + 3 sigma). The slow-mode figure still depends on the timing of stage 2's release at this corner (note on the slow-mode decision held too long when hot).
