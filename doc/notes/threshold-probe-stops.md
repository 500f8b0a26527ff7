# Threshold probe stops on the stage 2 release

In the clean-clone CI run of 47d226b, `thr_slow` gave no figure for slow_cold sample 6. Its search stopped on its seventh probe, at tap 1 and a 0.9215 V rail, where ngspice gave up 669.3 ns into the burst ("timestep too small", trouble at `vdd`). The retry on half the longest step (5 ns) stopped at the same instant.

The probe was rerun alone in plain ngspice from that run's deck, with every node saved (`build/sim/t0_thr_slow_sc6`, schematic). It stopped at the same 669.299 ns with a 10 ns and with a 2 ns longest step, since the steps there are about 1 ns already. The instant is 9.3 ns after `az` falls, where stage 2's release switch gate `sw2` falls from 0.92 V to 0.40 V over 3 ns while its dummy `dm2` rises from 0 to 0.88 V within 1.3 ns. The waveforms show nothing out of order. The top plate stays within 0.2 mV, and the chain goes on to settle as it does in the other probes. The same probe with a 1 ns longest step ran to its end and read a trip.

The retry now takes a step set by each bench (`t_retry`), 1 ns for the slow-mode probes and 0.5 ns for the fast-mode ones, which was their half step before. The deck of sample 6 with this retry (`build/sim/t2_thr_slow_sc6`) ran its whole search, with one retried probe, and printed every figure (code 0 to 7 within +0.75 to +1.75 mV, hysteresis 19.5 to 20 mV). Only a probe that has stopped once pays for the shorter step.
