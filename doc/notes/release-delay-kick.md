# Release delay node kicked at the edges of a burst

Stage 2's release delay charges `t2` from a copy of the bias (`xt2s`) and, in slow mode, from a small fixed share (`xt2q`, 0.15 by 10 um, gate on `hdr_slow_n`), both through a switch on stage 1's drive (`xt2p`). Between bursts both sources are off and their shared node `t2s` floats. In the clean-clone CI run of 1989045, `reset_slow` stopped ngspice at fast_cold at 0.8347 ms, where it had held the reset before, and at slow_cold at 0.8340 ms, as in the run before it.

The fast_cold deck was rerun in plain ngspice with every node saved from 0.8335 ms (`build/probe/rs_fc`, schematic) and stopped at the same instant. When `hdr_slow_n` fell at the start of the burst, `t2s` went to -6.6 V, and when it rose at the end, to +1.72 V on a 1.10 V rail, as the long gate of `xt2q` swung against a node with almost no capacitance of its own. The stop came 35 ns after the end of the burst, in the oscillator's last cycle (note on stops at the end of a slow-mode burst), with `t2s` still at 1.24 V. The slow_cold rerun (`build/probe/rs_sc`) showed `t2s` at -2.3 V and the start-up node `ok` of the bias 0.56 V above the rail at the start of the burst.

## Tried and taken back

`xt2q` was made to drain into `t2`, which `xt2n` holds at VSS through auto-zero, so that both of its gate's edges would land on a driven node. With it `reset_slow` held the reset at fast_cold with 3 confirmations (`build/sim/m2_reset_slow`, `signoff sim`), and at slow_cold it stopped again at 0.8666 ms in a burst's last oscillator cycle (`build/probe/rs_sc2`). The clean-clone CI run of 4657bc6, which had it, then showed three things against the run of 1989045 without it:

- the slow-mode code-0 threshold at ff_hot rose from a mean + 3 sigma of +12.6 to +19.8 mV with the same samples, and `settle_slow` from +6.22 to +9.03 mV, because stage 2's release in slow mode moved by about 1.5 ns (note on the slow-mode decision held too long when hot, last section);
- the comparator bench's first operating point failed at slow_cold ("trouble with node xbaz.net1"), so `comparator_resolve` gave no figure there;
- the function bench stopped ngspice at slow_hot at 105.7 us.

The change was taken back. The kick of `t2s` stays, and so does the stop of `reset_slow` at fast_cold and slow_cold (pending list). Whether the kick causes those stops was not shown.
