# Start-up of the constant-gm bias

The bias of the fast headers is a beta multiplier, so it has a state with no current and needs a start-up device. Three versions were run in the start-up bench, whose row asks that the first stage be within 1 mV of balance 160 ns after the fast header is enabled (schematic, `signoff sim`).

| Start-up | pbias capacitor | Bias NMOS | typ | slow_hot | Fault |
|---|---|---|---|---|---|
| 0.3 um by 1 um NMOS pulling pbias down | 218 fF | 4 um long | 1.15 mV | 8.6 mV | pbias overshot to 0.19 V and relaxed for 100 ns |
| follower lifting nbias, weak gate pull-up | 100 fF | 4 um long | 1.36 mV | 11.8 mV | the follower's gate sagged as nbias rose, and the loop crawled |
| follower lifting nbias, 0.15 um by 3 um pull-up | 40 fF | 1 um long | 0.0003 mV | 0.0003 mV | none |

The last version is kept. A follower into the NMOS diode cannot push nbias far past its running level, because the diode clamps it, and the loop's own settling is fast once the NMOS pair's gates are 1 um long (the 4 um pair put about 700 fF on nbias). With the first version's pull-down weakened to 0.15 um by 4 um, the operating point of the comparator block bench failed at slow_cold. A `.nodeset` on nbias cured one such failure and caused another in slow mode, where the bias is off, so none is used.

## Open fault

The kept start-up does not turn fully off. At typ, 160 ns after the enable, its gate node still sits at 0.53 V with nbias at 0.27 V (start-up bench, schematic), so the follower conducts in weak inversion and its current adds to the loop's. The pull-up on that node is too strong against the NMOS that nbias drives, and the pair draws a standing current: the bias took 11.6 uA at typ and 1.2 V in an operating point, against 19.1 uA for stage 1, 6.9 uA for a coupled stage and 4.4 uA for the latch's input stage (schematic, plain ngspice). This was found after the CI run of this design and is not mended yet: the bias currents and every figure of that run include the follower's share.
