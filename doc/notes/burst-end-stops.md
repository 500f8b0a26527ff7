# Stops at the end of a slow-mode burst

In the clean-clone CI run of 47d226b, `reset_slow` stopped ngspice on its 1 ms ramp at slow_hot (0.867 ms) and slow_cold (0.927 ms) with "timestep too small, cause unrecorded". Both stops came back to the nanosecond in `signoff sim` runs of the same commit's circuit (`build/sim/r0_reset_slow_sh`, `build/sim/r0_reset_slow_sc`), so they are not chance.

The slow_hot deck was rerun in plain ngspice with every node saved (`build/sim/r1_sh`, schematic). The stop falls in the last cycle of a burst. `osc_en` has fallen, the ring is finishing the high pulse that it keeps after a disable (note on the oscillator stage 1 stall), stage 1 is falling through 0.5 V as stage 5 turns its NMOS on, and the buffer after it has just begun to rise. Every node lies where the design puts it. What stands out is the solver. With trapezoidal integration `osc_en`, `osc` and the NOR's stack node `run_mid` alternate by 3 to 4 mV from one time point to the next, on steps of 2 to 20 ns, while their drivers hold still. A run with a 200 ns longest step in place of 500 ns ran through at slow_hot but stopped at typ (0.805 ms), again in the last cycle of a burst and with the same ringing (`build/sim/r4_typ`). The note on the d_cosim output records that gear integration stopped at the same point of a burst before.

The bench now damps the trapezoidal rule (`xmu` 0.4 in place of 0.5), which removes the point-to-point ringing of stiff nodes and keeps second-order accuracy on the slow ramp. The longest step stays 500 ns.

| Corner | Plain trapezoidal, 500 ns | Damped (xmu 0.4), 500 ns | Run folder |
|---|---|---|---|
| typ | held, 2 confirmations | held, 2 | `build/sim/r5_typ_500n` |
| slow_hot | stop at 0.867 ms | held, 3 | `build/sim/r5_sh_500n` |
| slow_cold | stop at 0.927 ms | held, 3 | `build/sim/r6_slow_cold` |
| fast_cold | held, 3 | held, 3 | `build/sim/r6_fast_cold` |

The plain-trapezoidal column is the CI run of 47d226b. The damped runs took 194 s at slow_hot, 268 s at typ and 292 s at slow_cold of CPU, two to five runs at a time.

## Function bench at fast_cold

The same CI run stopped the function bench at fast_cold at 75.53 us (gear, 50 ns longest step), 30 ns into the fall of the rail from 1.32 V to the 0.4 V dip. Its deck rerun with every node saved (`build/sim/f0_function_fc`) stopped at the same instant. The monitor was between slow-mode bursts, every node followed the falling rail smoothly and no logic input or output changed, so the waveforms give no circuit cause. The same deck ran to its end with no failure on a 20 ns longest step (900 s of CPU, `build/sim/f1_function_fc_20n`) and with damped trapezoidal integration on the 50 ns step (673 s, `build/sim/f2_function_fc_xmu`). The damped rule then stopped at slow_cold 0.44 us into the power-up ramp (`build/sim/f4_slow_cold`), so the bench keeps gear and takes the 20 ns step. With it the deck ran to its end with no failure at slow_hot as well (785 s, `build/sim/f3_function_sh_20n`), against 643 s for the 50 ns run up to its stop at fast_cold.

## In CI

In the clean-clone CI run of 21b4740, which also has the comparator's slow-mode bias and the later start times, `reset_slow` held the reset at typ, slow_hot and fast_cold with the damped rule, and stopped at slow_cold at 0.834 ms, now at the start of a burst (note on slow-mode bias against hot leakage). The function bench ran to its end at typ, slow_hot and slow_cold, and stopped at fast_cold at 79.53 us, again 33 ns into the fall of the rail into the 0.4 V dip, on the 20 ns step. Neither step size nor integration method has removed these stops for good. Each change of the circuit or the bench moves the steps and with them the stops.
