# Start-up of the constant-gm bias

The bias of the fast headers is a beta multiplier, so it has a state with no current and needs a start-up device. Three versions were run in the start-up bench, whose row asks that the first stage be within 1 mV of balance 160 ns after the fast header is enabled (schematic, `signoff sim`).

| Start-up | pbias capacitor | Bias NMOS | typ | slow_hot | Fault |
|---|---|---|---|---|---|
| 0.3 um by 1 um NMOS pulling pbias down | 218 fF | 4 um long | 1.15 mV | 8.6 mV | pbias overshot to 0.19 V and relaxed for 100 ns |
| follower lifting nbias, weak gate pull-up | 100 fF | 4 um long | 1.36 mV | 11.8 mV | the follower's gate sagged as nbias rose, and the loop crawled |
| follower lifting nbias, 0.15 um by 3 um pull-up | 40 fF | 1 um long | 0.0003 mV | 0.0003 mV | none |

The last version is kept. A follower into the NMOS diode cannot push nbias far past its running level, because the diode clamps it, and the loop's own settling is fast once the NMOS pair's gates are 1 um long (the 4 um pair put about 700 fF on nbias). With the first version's pull-down weakened to 0.15 um by 4 um, the operating point of the comparator block bench failed at slow_cold. A `.nodeset` on nbias cured one such failure and caused another in slow mode, where the bias is off, so none is used.

## A start-up that turns off

The kept follower did not turn fully off. At typ, 160 ns after the enable, its gate node still sat at 0.53 V with nbias at 0.27 V (start-up bench, schematic), so the follower conducted in weak inversion and its current added to the loop's. The bias drew 11.6 uA at typ and 1.2 V, 5 uA of it through the follower, and the headers' currents followed the rail through it.

The start-up now senses the loop. A PMOS copy of the loop current (1 um by 1 um on the loop's gate line) pulls a node `ok` up against an NMOS of 0.15 um by 12 um, and `ok` drives the gate of a PMOS that feeds nbias. With no loop current `ok` falls and the PMOS lifts nbias, and once the loop runs `ok` goes to the rail. Two weaker versions were tried first in the same bench (bias alone with one stage-1 header as its load, plain ngspice, schematic).

| Start-up | `ok` or gate node at 600 ns | Stage-1 header settled (within 1 mV) |
|---|---|---|
| follower, 0.15 by 3 um pull-up, 1 by 0.5 um pull-down (kept before) | 0.35 to 0.87 V, on at every corner | 50 ns |
| follower, 0.15 by 10 um pull-up, 4 by 0.5 um pull-down | 5 to 22 mV, off | about 100 ns at slow_hot and 0.9 V, since the pull-down fought the follower as nbias rose |
| sensed copy as above | 0.85 to 1.24 V against rails of 0.9 to 1.32 V, off | 50 ns |

The start-up bench's row holds with it (`startup_az` 0.0001 mV at slow_cold and fast_cold, `signoff sim`, schematic). Without the follower's share the loop alone set the headers, and stage 1 was then short of current at slow_cold (note on the bias line kicked in compare), so the loop's resistor went from 60 um to 45 um. Stage 1 now draws 19.6 uA at typ and 1.2 V and 13.1 uA at slow_cold and 0.9 V (same bench). With the bias copy of the note on the bias line kicked in compare, the whole monitor draws 78.4 uA in fast mode at tt and 86.7 uA at ff, 1.2 V and 27 C, against 73.0 and 78.4 uA before and a limit of 90 uA (`current_fast`, `signoff sim`, schematic).
