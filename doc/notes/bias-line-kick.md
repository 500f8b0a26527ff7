# The bias line kicked in compare

Once the start-up turned off (note on start-up of the constant-gm bias), `settle_long` at slow_cold rose from 1.03 mV to 2.59 mV, and it stood at -1.16 mV at fast_cold. Both were traced on the settle deck that `signoff sim` writes, rerun in plain ngspice at the normal threshold with a 20 ns and a 40 ns compare phase and every node of the decision path saved (schematic).

## Slow_cold

The VREF gates opened after stage 3 had been released. Their residual kick moved the top plate by -2.7 mV, stage 1's output rose 41 mV and stage 2's output fell 200 mV, so the chain was driven to the trip side 12 ns before the strobe. The plates' drive then dipped the top plate by 15 mV for 0.5 ns, as the fixed part's switch turned on 0.3 ns before the base's. Stage 1 was still moving by 8 mV at the strobe, and stage 3 and the latch's input stage were slewing through their levels.

## Fast_cold

The top plate stood still from 69 ns to the strobe at 80 ns, yet stage 1's output rose 20 mV. The bias line fell 7 mV over the same time (0.2591 to 0.2517 V). The latch's input stage and stage 3 swing by most of the rail in compare and kick the gate line of their headers through the overlap, and on the beta multiplier's own node such a kick relaxes over tens of ns. Stage 1's header shares that line, so its current moved with it.

## Changes

| Step | slow_cold | fast_cold | typ | slow_hot |
|---|---|---|---|---|
| start-up that turns off, alone | +2.59 | | | |
| VREF gates opened with stage 1's release (note on the VREF gate kick) | +1.28 | | | |
| loop resistor from 60 um to 45 um | +0.72 | -1.16 | | |
| a copy of the loop current for every load but stage 1 | +0.78 | -0.09 | +0.22 | +0.22 |

The figures are `settle_long` in mV (`signoff sim` of the settle bench, schematic, one corner a run, each row on top of the one before). Stage 1's header now hangs on the loop's own node alone, and the stages 2 and 3, the drivers' delay and the latch's input stage draw from a diode-connected copy. The last row at slow_cold is from the run with node shunts (note on floating stack nodes), since its run without them stopped on one probe.

The copy was first tried before the VREF gates were moved, at slow_cold only. It gave +4.72 mV, and +4.84 mV with four times the capacitance on the loop's node, because there the kick reached stage 1 through the plates and not through the bias.
