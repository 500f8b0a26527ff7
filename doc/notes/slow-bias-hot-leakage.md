# Slow-mode bias against hot leakage

In slow mode every comparator stage and the latch's input stage now draw their current from the constant-gm bias, as in fast mode. During a burst the loop runs on three times its fast resistance (45 um of rppd plus 90 um, the 90 um shorted by a 10 by 0.13 um NMOS in fast mode), so every header carries about a third of its fast current. The slow headers with their gates at VSS (0.4 by 8 um on stage 1, 0.2 by 8 um on stages 2 and 3, 0.15 by 12 um on the latch) are gone. The loop's enables, its off devices and its start-up are driven from either mode, and the start-up has a weaker pull-down of its own in slow mode (0.15 by 40 um), since the slow loop's sense copy is smaller.

## The failure

At ff_hot_085 (ff, 125 C, the bench's own 0.88 V rail) every slow-mode compare of the comparator bench read a trip, and the run was void (note on crossed corners, section "Comparator in slow mode at ff and 125 C"). The slow-mode part of the deck that `signoff sim` wrote (`build/sim/b0_ff_hot`) was rerun in plain ngspice with every node saved (`build/sim/b0_probe`, schematic).

| Node, ff_hot_085, slow mode | Trip compare | Clear compare |
|---|---|---|
| stage 1 and stage 3 auto-zero levels | 43.0 and 110.7 mV | same |
| top plate from the plates' drive to the strobe | 12.7 to 33.9 mV | 71.9 to 55.6 mV |
| comparator output, peak and at the strobe | 377 and 37 mV | 12 mV (least) and 61 mV |
| latch reading | trip | trip |

The three causes of the crossed-corner note hold. The devices alone at ff, 125 C and 0.88 V (`build/sim/dev_char`, DC, schematic) show why.

| Device | Figure |
|---|---|
| stage 1 slow header, 0.4 by 8 um, drain at 0.1 V | 0.79 uA |
| stage 1 NMOS, 12 by 0.5 um, diode at 1 uA | 50 mV gate voltage, so the stage sits in deep weak inversion |
| stage 1 AZ switch, 6 by 0.5 um, gate at VSS, conductance near zero drain voltage | 4.0 uS with its source at 0 V, 1.39 uS at 40 mV, 0.16 uS at 120 mV, 20 nS at 200 mV |
| latch input NMOS, 4 by 0.5 um, gate at VSS, drain at 0.6 V | 155 nA leakage |
| latch slow header, 0.15 by 12 um, drain at 0.1 V | 0.21 uA |

The open AZ switch alone accounts for the drift of the top plate. At 450 ns of the trip compare its terminal voltages (`top` 30.6 mV, stage 1's output 70.1 mV) give it 44.7 nA, and the top plate rose at 0.078 mV/ns, which takes 0.57 pF, about the array's 0.5 pF with stage 1's gate. The switch pulls the top plate towards stage 1's output, so the signal decays towards the auto-zero level, and what is left reads as a trip. With a 43 mV auto-zero level the switch's gate is only 43 mV below its source. The latch's slow-mode switching level was 15.7 mV (`b0_ff_hot` run log), below the 37 mV that the trip compare left at the strobe, so that compare read a trip for the wrong reason.

## The mend

A header current that stays well above the hot leakage needs a current that does not fall with the rail, and the constant-gm bias already gives one. A header with its gate at VSS gives at ff, 125 C and 0.88 V only 0.40 to 0.46 times its current at 1.2 V and 27 C, where the current row is judged, so sizing such headers for the hot corner would cost more than twice the current of the bias at the row's conditions. The bias gives stage 1 about the same current at both.

Currents of the bias's loads with their drains at 0.2 V, slow mode (`build/sim/bias_char`, plain ngspice, schematic):

| Corner | Stage 1 | Stages 2 and 3, each | Latch input stage | Start-up sense |
|---|---|---|---|---|
| tt, 27 C, 1.2 V | 6.35 uA | 3.14 uA | 1.98 uA | 0.60 uA |
| ff, 125 C, 0.88 V | 6.86 uA | 3.14 uA | 2.01 uA | 0.28 uA |
| ss, -40 C, 0.88 V, wcs | 4.43 uA | 1.55 uA | 0.96 uA | 0.31 uA |
| ff, -40 C, 1.32 V, bcs | 5.86 uA | 3.38 uA | 2.19 uA | 1.04 uA |

The start-up's feed into the loop is below 2 nA at each of these corners once the loop runs. The start-up bench's slow-mode case now starts the loop too, from a burst's first edge. In fast mode stage 1's header carries 0.25 to 0.45 % less than before at the same four corners, from the bypass's 110 Ohm at ss and -40 C.

At ff_hot_085 the same slow-mode rerun on the mended sources (`build/sim/p1`) gives auto-zero levels of 128.4 mV (stage 1) and 215.2 mV (stage 3). The top plate moves by 7.9 mV in the trip compare and by -11.4 mV in the clear one, and the comparator's output is 799 mV and 27 mV at the strobes, against a latch switching level of 124.7 mV (`build/sim/m1_ff_hot` run log). Both decisions are right, and so are those at 20 mV and 10 mV of rail overdrive. The top plate does not hold completely. At 450 ns of the trip compare the open AZ switch still carries 12.9 nA (device alone at the saved terminal voltages), about a third of its current before, with its source 106 mV above its gate. The switch and the compare time were left as they are, since either would move fast mode. A bisection of code 0 by hand in slow mode at ff_hot_085, one deck a probe with two bursts at the same rail and the second read (`build/sim/srch`, plain ngspice, no mismatch, schematic), put the slow-mode code-0 threshold 7.75 mV high (trip read at 7.5 mV below it, clear at 8.0 mV), close to the fast-mode code-0 error of 6.59 mV there (settle bench, note on crossed corners). The same search at slow_cold gave -1.25 mV on the mended sources and +0.75 mV on the unchanged ones, each to 0.5 mV. The search used the comparator bench's solver setting (gear, reltol 1e-4), which is not the converged setting of the threshold benches, so these figures compare designs and are not threshold rows.

| Trial | Stage 1 at ff_hot_085 | Result at ff_hot_085 |
|---|---|---|
| 90 um added, kept | 6.9 uA | every compare right at 50, 20 and 10 mV of rail overdrive (`build/sim/p1`) |
| 180 um added | 4.2 uA | the clear compare at 10 mV read as a trip, with the latch's `sense` at 341 mV at the strobe (`build/sim/p2`) |

## Figures

Comparator bench, `signoff sim` of the mended sources (`build/sim/m1_CORNER`) against the same bench on the unchanged sources (`build/sim/b0_ff_hot`, and `build/base/build/sim/b0_CORNER` of an unchanged copy in `build/base` for the locked corners), schematic. Fast-mode rows first, then the printed slow-mode figures, which hold no row.

| Figure | ff_hot_085 | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| resolve_ns | none (7.73), 7.74 | 8.43, 8.42 | 10.80, 10.79 | 9.87, 9.87 | 7.09, 7.13 |
| alpha | none (0.0353), 0.0353 | 0.0253, 0.0254 | 0.0567, 0.0566 | 0.0194, 0.0196 | 0.0180, 0.0181 |
| az_settle_mv | none (0.161), 0.161 | 0.197, 0.197 | 0.572, 0.572 | 0.908, 0.909 | 0.061, 0.061 |
| held_reads_trip, fast and slow | none (1, 1), 1, 1 | 1, 1 and 1, 1 | 1, 1 and 1, 1 | 1, 1 and 1, 1 | 1, 1 and 1, 1 |
| trip_sequence_slow_ok | 0, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| resolve_slow_ns | none, 10.7 | 31.1, 11.2 | 53.0, 13.5 | 25.9, 11.8 | 20.9, 9.9 |
| alpha_slow | 0.071, 0.017 | 0.082, 0.015 | 0.103, 0.020 | 0.074, 0.013 | 0.062, 0.011 |
| latch_margin_slow_mv | 95.0, 90.5 | 66.7, 66.0 | 90.3, 87.5 | 51.6, 51.5 | 52.8, 52.7 |

Each cell is before, after. Figures in brackets were printed by the void run and not judged.

The same bench at the other crossings, mended sources only (`build/sim/m1_typ_hot`, `build/sim/m1_sf_typ`, `build/sim/m1_fs_typ`, `signoff sim`, schematic), read every compare right in both modes:

| Crossing | resolve_ns | alpha | az_settle_mv | resolve_slow_ns | alpha_slow | latch_margin_slow_mv |
|---|---|---|---|---|---|---|
| typ_hot | 8.96 | 0.0490 | 0.244 | 11.6 | 0.019 | 90.0 |
| sf_typ | 9.34 | 0.0246 | 0.247 | 12.9 | 0.015 | 65.1 |
| fs_typ | 8.35 | 0.0272 | 0.167 | 11.6 | 0.015 | 66.3 |

Other rows, `signoff sim` of the mended sources, schematic:

| Row | Corner | Before | After | Run folder |
|---|---|---|---|---|
| current_slow (uA, at most 2) | typ | 0.469 | 0.916 | `build/sim/m1_cur_typ` |
| current_slow | slow_hot and slow_cold (one ss run at 27 C) | 0.432 | 0.971 | `build/sim/m1_cur_sh` |
| current_slow | fast_cold | 0.679 | 1.047 | `build/sim/m1_cur_fc` |
| settle_c0, settle_long, settle_memory (mV) | typ | 1.281, 0.094, 0.344 | 1.281, 0.031, 0.406 | `build/sim/m1_settle_typ` |
| startup_az, worse mode (mV, at most 1) | typ, slow_hot, slow_cold, fast_cold | 0.0003, 0.0007, 0.0001, 0.0001 | 0.0005, 0.0002, 0.0001, 0.0003 | `build/sim/m1_startup_CORNER` |
| stability_az, least of six loops (deg, at least 45) | typ, slow_hot, slow_cold, fast_cold | 98.3, 95.8, 93.0, 100.0 | 98.3, 95.9, 93.1, 100.0 | `build/sim/m1_stab_CORNER` |
| thr_slow_c0 to thr_slow_c7, mean ± 3 sigma of 8 samples (mV, within ±20) | slow_cold | no figure, sample 6 stopped ngspice; the other seven gave -1.75 to +1.25 at every code | -2.29 to +1.29 at code 0, widest -5.31 to +1.06 at code 7; single samples -4.25 to +0.25 | `build/sim/m1_thr_slow_sc` |
| hyst_slow (mV, 10 to 30) | slow_cold | no figure, as above | 19.5 to 20.5 | `build/sim/m1_thr_slow_sc` |
| droop_slow (us, at most 150) | typ | 88.55 | 88.55 | `build/sim/m1_droop_slow_typ` |
| function_typ (failures, at most 0) | typ | 0 | no figure, ngspice stopped at 343 ns | `build/sim/m1_function_typ` |

The before figures of these rows come from the clean-clone CI run of 47d226b, whose sources differ from the unchanged copy only in three lines of the switches. The slow-mode current doubles, because a burst now draws about 19 uA at typ and 1.2 V for the stages, the latch's input stage and the loop, where the old headers drew about 4 uA. It stays at about half the specification's 2 uA. `current_slow` still leaves out the logic's own current (pending list). The settle figures moved by one step of their search (0.0625 mV). On the mean of the samples the slow-mode thresholds at slow_cold moved by -1.25 mV at code 0 and -2.1 mV at code 7, as the search by hand above found, and every sample ran to its end, sample 6 included. The eight samples took 10.4 CPU-minutes.

## The stop of the function bench

The function bench at typ stopped ngspice 343 ns into the power-up ramp, with the rail at 0.35 V ("timestep too small, cause unrecorded"). Its deck rerun by hand with every node saved stopped at the same time (`build/sim/fn_stop`). In the last steps the POR's nodes `copy_1` and `sense_top` ran to -2.1 V and -0.68 V. The same deck run to 600 ns on the mended and on the unchanged comparator and latch (`build/sim/fn_new`, `build/sim/fn_base`, plain ngspice) did not stop, and in both `copy_1` fell to -3.85 V and `sense_top` to -3.2 V by 484 ns, with the two runs within 30 mV of each other. The whole bench on the unchanged sources ran to its end with no failure (`build/base/build/sim/b0_function_typ`, `signoff sim`). The excursion belongs to the POR on this ramp and is there with the unchanged sources too, and the change in the comparator moved the solver's steps onto a stop. The row `function_typ`, met before, therefore gives no figure with this change until the POR's ramp is mended. It is left open.

## What was not run

ff_hot_085_wcs was not rerun, since the crossing configuration no longer holds it. The function, droop, ripple and reset benches, which run slow mode in the whole monitor, were not run, and neither was thr_slow at typ, slow_hot or fast_cold. The oscillator keeps its headers with their gates at VSS, so its period no longer tracks the comparator's slow speed, which is now two to five times faster than before at the locked corners (resolve_slow_ns above).

## After the merge

With the function bench's 20 ns step and later fast spans (note on stops at the end of a burst, note on start times of the whole-monitor benches), the bench on these sources ran to its end at typ with no failure (`signoff sim`, `build/sim/g1_typ` of a trial merge). The loop now starts at the beginning of every burst. In the clean-clone CI run of 21b4740, `reset_slow` at slow_cold stopped ngspice at 0.834 ms, and its deck rerun with every node saved (`build/sim/r7_sc`, schematic) stopped at the same instant, 12 ns after `hdr_slow_n` fell. At the stop `pbias` was falling from 0.89 to 0.24 V as the loop started, `pquiet` stood 15 mV above the 0.90 V rail, and the first stages were leaving their rest levels. No node was out of order beyond that, and the loop's start at a burst was not checked further. The comparator bench met its rows at the four corners in the runs named above.
