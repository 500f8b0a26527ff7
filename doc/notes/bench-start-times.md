# Start times of the whole-monitor benches

Each whole-monitor bench ramps the rail in 1 us, waits for the power-on reset, and starts its clock. The logic releases `rst_n` on the tenth rising clock edge after both `por_n` and the clock are up (two synchroniser edges, fast mode, four warm-up cycles, one edge to mark the decision valid and two agreeing decisions), which is 0.36 us at 25 MHz. Each bench judges only after that. The benches now take every time from a few named parameters at the top of the deck, which the control block reads through `.csparam`.

## The fault

With the capped POR lift (note on the POR lift capped by a copy of the sensor) the reset releases much later at slow_cold than at the other corners. `droop_fast`, `droop_slow` and `ripple` judged at slow_cold before `rst_n` was released. The figures below are the `por_n` rise through 0.45 V in the decks of the clean-clone CI run of 47d226b, rerun by hand with plain ngspice up to 10 or 14 us, with the droop, the ripple or the clock taken out where the column says so (schematic, logic in d_cosim, folders under `build/hand/`).

| Rail of the bench | typ | slow_hot | slow_cold | fast_cold | Folders |
|---|---|---|---|---|---|
| corner rail (`droop_fast`, `droop_slow`), no droop | 2.85 us | 3.81 us | 7.22 us | 2.08 us | `ds_*` |
| 0.97 V (`ripple`), no ripple or clock | 4.03 us | 4.42 us | 9.95 us | 2.92 us | `rp_*`, `rp_sc_q` |
| 1.2 V at 27 C (`current_fast`), tt, ss and ff | 2.85 us | 4.92 us | 4.92 us | 1.78 us | `ds_typ`, `cf_ss`, `cf_ff` |

At slow_cold on 0.97 V the ripple from 7.1 us moved the release to 9.90 us (`rp_slow_cold`). Wherever `por_n` rose before the clock's start at 6.2 us, `rst_n` rose at 6.561 us.

So `droop_fast` (clock at 6.2 us, droop at 6.838 us), `droop_slow` (17 fast cycles from 6.2 us) and `ripple` (clock at 7.2 us, window from 7.7 us) all began to judge before the release at slow_cold. `current_fast` runs at 1.2 V and 27 C, where the ss release at 4.92 us leaves 1.28 us before its clock at 6.2 us, so its times stay.

## New times

The times leave at least 1 us between the latest release at slow_cold and the first judgement, so that the POR may still move by about 1 us. Every span that a bench measures keeps its length, and the droops keep their place relative to a strobe or a slow clock edge.

| Bench | Before | Now |
|---|---|---|
| `droop_fast` | clock 6.2 us, droop 6.838 us (2 ns before the 16th strobe), end 7.1 us | clock 6.2 us, droop 8.718 us (2 ns before the 63rd strobe), end 8.98 us |
| `droop_slow` | fast clock 6.2 us, slow clock 7.0 us, droop 40.5176 us, end 130.5 us | fast clock 8.4 us, slow clock 9.2 us, droop 42.7176 us, end 132.7 us |
| `ripple` | ripple 7.1 us, clock 7.2 us, window 7.7 to 15.82 us | ripple 10.9 us, clock 11 us, window 11.5 to 19.62 us |

The slow clock include now takes the fast clock's start as `t_fast` from the deck. `current_slow` sets it to its old 6.2 us.

In `droop_fast` the clock still starts at 6.2 us, before the release at slow_cold, and the droop comes later. With the clock at 8.4 us, after every release, ngspice stopped on the gate netlist at slow_cold at 7.21925 us, about 4 ns after `por_n` rose with no clock running ("timestep too small", trouble with node `vdd`, `build/sim/n1_droop_fast_sc`, 1157 s of CPU). That stop was not traced. With the clock at 6.2 us the same deck ran to its end at slow_cold, with `por_n` rising at 7.219 us, `rst_n` at 7.601 us and the droop 1.12 us later (`build/hand/dfA_sc`, the deck of that `signoff sim` run with the new times and two more measures, plain ngspice).

## The droop_slow stop at slow_hot

In the CI run `droop_slow` stopped at slow_hot at 71.0126 us ("timestep too small, cause unrecorded"). The deck of that run, rerun by hand with every node saved (`build/hand/dsh_stop`, schematic), stopped at the same time to the picosecond. The droop at 40.5 us had left the rail at 0.85 V. The slow clock edge at 68.035 us started a burst, whose strobe at 70.329 us latched a trip, and the sixth oscillator edge at 70.861 us ended it, with `osc_en` falling 1 ns later. The ring then finishes its last high pulse, since its headers stay on while `osc` is high. At 0.85 V and 125 C its stages swing slowly and not to the rails (stage 1 peaked at 0.69 V at 70.98 us), and at the stop stage 1 was falling through 0.56 V at 7 mV/ns towards the output buffer's threshold, with `osc` still high. Every node lay within the rails, except the logic bridges' outputs at the corner's 1.08 V, which they hold throughout. The last accepted steps were 11 to 13 ns long and shrinking smoothly, and no node was named as the cause.

The same deck with only the longest step changed from the 20 ns print step to 10 ns ran to its end at slow_hot, with a latency of 88.5541 us (`build/hand/dsh_tmax10`), the figure of typ and fast_cold in the CI run. It took 266 s of CPU, where the stopped run took 141 s up to 71 us (`build/hand/dsh_stop`). The stop therefore depends on the sequence of steps and not on the circuit's state, and the bench now runs with a 10 ns longest step.

## Figures after the change

Runs of this version (schematic). CPU time is the user and system time of the command under `/usr/bin/time -v`, with up to eight ngspice runs of other work sharing the 8 cores. The figures before are from the CI run of 47d226b, whose CPU was not recorded for each run, and from `build/sim/c0_droop_fast_sc` (`signoff sim` of the old deck on this machine).

| Bench | Corner | Before | After | CPU before | CPU after | Run after |
|---|---|---|---|---|---|---|
| `droop_fast` | slow_cold | `rst_n` low at the droop | 123.92 ns | 1162 s | 2666 s | `build/hand/dfA_sc`, plain ngspice |
| `droop_fast` | typ | 123.164 ns | 123.146 ns | | 1353 s | `build/sim/n1_droop_fast_typ` |
| `droop_slow` | slow_hot | stop at 71.0 us | 88.5541 us | | 257 s | `build/sim/n1_droop_slow_sh` |
| `droop_slow` | slow_cold | `rst_n` low at the droop | 88.5541 us | | 273 s | `build/sim/n1_droop_slow_sc` |
| `droop_slow` | typ | 88.5541 us | 88.5541 us | | 235 s | `build/sim/n1_droop_slow_typ` |
| `ripple` | slow_cold | 2 | 0 | | 1659 s | `build/sim/n1_ripple_sc` |
| `ripple` | typ | 0 | 0 | | 1473 s | `build/sim/n1_ripple_typ` |

The CI run's deck of `droop_slow` at typ, with the old times and only the longest step changed to 10 ns, gave the CI run's 88.5541 us again (`build/hand/dtyp_tmax10`, plain ngspice, 287 s of CPU). The latency is counted in slow clock edges, so this shows that the decisions did not change, not that no analog level moved.

The run time of `droop_fast` grew, since the clock now runs 2.78 us in place of 0.9 us on the gate-level logic, and at slow_cold the reset releases while it runs. The ripple run at slow_cold cost more than the CI's, because the monitor now converts through the whole window, where before the logic stayed in reset until 10.3 us. `ripple` spends about 12 s of its run on the quiet 11 us before the ripple (`build/hand/rp_sc_q` ran the deck to 14 us without ripple or clock in 12.5 s), so a longer step there would save little, and it was not changed.

`current_fast` and `current_slow` run the same ss deck twice, because their rows set 1.2 V and 27 C at every corner, so slow_hot and slow_cold give the same deck (the two CI decks of each are identical). The rows are part of the locked limits, where a list of corners would remove the second run.

## Function bench

The CI run of 47d226b also gave the function bench 10 failures at slow_cold, which the pending list of that time did not name. There the POR released 8.97 us into the run, past the bench's first fast span at 6.1 us and its 7 us wait after each dip. The fast spans now start at 10.1 us and 10 us after each return of the rail. With these times the bench at slow_cold passed every check up to 115.67 us, where ngspice stopped 11 ns after the rail came back from the 0.5 V dip (`build/sim/f6_slow_cold`, schematic). That stop is the one of the note on long PMOS chains that swing below VSS.
