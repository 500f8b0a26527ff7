# Release delay node kicked at the edges of a burst

Stage 2's release delay charges `t2` from a copy of the bias (`xt2s`) and, in slow mode, from a small fixed share (`xt2q`, 0.15 by 10 um, gate on `hdr_slow_n`), both through a switch on stage 1's drive (`xt2p`). Between bursts both sources are off and their shared node `t2s` floats. In the clean-clone CI run of 1989045, `reset_slow` stopped ngspice at fast_cold at 0.8347 ms, where it had held the reset before, and at slow_cold at 0.8340 ms, as in the run before it.

The fast_cold deck was rerun in plain ngspice with every node saved from 0.8335 ms (`build/probe/rs_fc`, schematic) and stopped at the same instant. When `hdr_slow_n` fell at the start of the burst, `t2s` went to -6.6 V, and when it rose at the end, to +1.72 V on a 1.10 V rail, as the long gate of `xt2q` swung against a node with almost no capacitance of its own. The stop came 35 ns after the end of the burst, in the oscillator's last cycle (note on stops at the end of a slow-mode burst), with `t2s` still at 1.24 V. The slow_cold rerun (`build/probe/rs_sc`) showed `t2s` at -2.3 V and the start-up node `ok` of the bias 0.56 V above the rail at the start of the burst.

Mend: `xt2q` now drains into `t2`, which `xt2n` holds at VSS through auto-zero, so both of its gate's edges land on a driven node. In compare it adds its current to `t2` as before, and in auto-zero of a burst its few hundred nanoamperes flow to VSS through `xt2n`. With it `reset_slow` held the reset at fast_cold with 3 confirmations (`build/sim/m2_reset_slow`, `signoff sim`). Whether the kick itself caused the stop was not shown. At slow_cold the run stopped again, now at 0.8666 ms, once more in the oscillator's last cycle of a burst, with no node beyond the rails by more than the start-up node's 0.57 V and a few Miller overshoots of 0.3 V on the close delay (`build/probe/rs_sc2`). That stop is not mended, and `ok`'s excursion, from the long NMOS pull-downs of the start-up, was not changed.
