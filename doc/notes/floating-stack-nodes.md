# Floating stack nodes

The plate switches' gate logic and the comparator's phase sequencer are static CMOS gates with two or three devices in series. The node between two series devices floats whenever both are off. Through a compare phase several of them did, and the coupling of the gates' edges left them beyond the rails, where only the junctions of their own devices pull them back. The kit flip-flops and gates of the logic's netlist have the same kind of node, and those are not the project's to change.

## Keepers

Each series node of the project's own gates now has one device of 0.15 um by 0.13 um. It conducts only while its stack is off, and it pulls the node the way the output already goes, so it never fights the stack.

| Gate | Node | Keeper | Its gate |
|---|---|---|---|
| comparator close gate, NAND of az and azd | `gx` | NMOS to VSS | `dl1`, high while az is low |
| switches, VREF enable, NOR of open and the drive off sense | `vref_on_m` | NMOS to VSS | open |
| switches, drive enable, NOR of az, released_n and the VREF off sense | `drive_m`, `drive_r` | NMOS to VSS | az, released_n |
| switches, segment VDD gate, NAND of drive and the code's inverse | `seg*_gp_m` | PMOS to VDD | `seg*_b` |
| switches, segment VSS gate, NOR of drive_n and the code's inverse | `seg*_gn_m` | PMOS to VDD | `seg_vss*` |

The segment keepers are switched by the code alone, which holds still through a conversion. A first version held `seg*_gn_m` low through an NMOS switched by `drive_n`. The eight nodes then swung at every conversion and their charge slowed `drive_n`. At fast_cold the fixed part's switch fell behind the base's (`fix_gn` at 0.74 V against 0.87 V at the same instant), the top plate jumped 69 mV the wrong way, and `comparator_block.resolve_ns` went from 7.06 to 8.39 ns. A first keeper of `gx`, a PMOS to VDD switched by azd, lengthened the close delay (`hold_ns`) by 53 ps. Neither is kept.

## Timing of the gates

Figures of `comparator_block` and `array_block` (schematic). The columns before come from the decks of the same runs with the keepers taken out of the netlist, run by hand with plain ngspice. The columns after come from `signoff sim` of this version.

| Figure | fast_cold before | fast_cold after | slow_cold before | slow_cold after |
|---|---|---|---|---|
| `array_block.nonoverlap_ns` | 0.5275 | 0.5372 | 1.2105 | 1.2071 |
| `array_block.rail_drive_on_ns` | 6.1962 | 6.2033 | 6.5117 | 6.5333 |
| `array_block.low_vref_on_ns` | 1.4362 | 1.4398 | 2.8871 | 2.8884 |
| `array_block.settle_ns` | 7.518 | 7.529 | 9.039 | 9.067 |
| `array_block.driver_current_ua` | 9.32 | 9.54 | 7.06 | 7.24 |
| `comparator_block.release1_ns` | 0.6472 | 0.6474 | 1.0546 | 1.0535 |
| `comparator_block.release3_ns` | 3.7821 | 3.7864 | 5.7003 | 5.6962 |
| `comparator_block.hold_ns` | 1.4965 | 1.4925 | 2.2132 | 2.2128 |
| `comparator_block.resolve_ns` | 7.058 | 7.091 | 9.300 | 9.870 |
| `comparator_block.resolve_slow_ns` | 20.84 | 20.90 | 25.83 | 25.88 |

The break-before-make gap and the release order moved by less than 15 ps. The drive enable turns on about 20 ps later at slow_cold, because its series nodes now start from VSS. At slow_cold the third compare of `resolve_ns` (a trip after a clear) took 0.60 ns longer, and the first 0.14 ns longer, while the second was 0.10 ns shorter. That change is not traced yet.

## The stops

The deck of a `signoff sim` run was run again by hand with plain ngspice, with every node saved over the last stretch. A `tran` start time is also a breakpoint, and a start that is not already one moves every later step. From 6.3 us the deck of `droop_fast` at slow_cold stopped at 6.32 us in place of 6.50 us, and the deck of `current_fast` in its ss run ran to its end in place of stopping at 3.84 us. The start was then put on a clock edge, 6.48 us, and the stop came back at the same time, 6.50398 us.

| Run (schematic) | Logic | Without keepers | With keepers |
|---|---|---|---|
| `droop_fast`, slow_cold, `signoff sim` | gate netlist | stop at 6.50 us (an earlier run of 3e570fb) | stop at 6.504 us |
| `droop_fast`, slow_cold, by hand, longest step 0.5 ns | gate netlist | not run | to its end, 123.9 ns |
| `current_fast`, ss run, by hand, longest step 0.5 ns | gate netlist | not run | to its end, 72.08 uA |
| `current_fast`, ss run, `signoff sim` | gate netlist | stop at 3.84 us (an earlier run of 3e570fb) | stop at 6.56 us, a rising clock edge |
| `function`, slow_cold, `signoff sim` | d_cosim | stop at 0.42 us (CI of 3ab3947) | to its end, no failure |
| `droop_slow`, slow_cold, `signoff sim` | d_cosim | stop at 69.7 us (CI of 3ab3947) | to its end, 88.55 us |
| `droop_fast`, typ, `signoff sim` | gate netlist | 123.2 ns (an earlier run of 3e570fb) | to its end, 123.17 ns |
| `droop_fast`, fast_cold, `signoff sim` | gate netlist | 122.9 ns (CI of 3ab3947) | to its end, 122.9 ns |
| `droop_fast`, slow_hot, `signoff sim` | gate netlist | stop at 6.32 us (CI of 3ab3947) | to its end, 123.4 ns |

Every stop was "timestep too small" at `vdd`, with a last step of 2.5e-21 s. At 6.504 us in `droop_fast` at slow_cold, with the keepers, the comparator was releasing stage 2. `t2` was rising on its starved current and `sw2` fell from 0.98 to 0.59 V in the last accepted step, which was 0.58 ns long. No later step converged at any length. The nodes outside the rails there were all stack nodes of the kit cells of the logic (1.37 V and -0.24 V on a 1.08 V rail). At 6.32 us in the run without keepers, the same kind of kit nodes sat at 1.33 V and -0.22 V, and the switches' `seg8_gn_m` and `drive_r` floated at 1.08 V and 1.03 V, on a quiet rising clock edge.

The keepers left the stop of `droop_fast` at slow_cold where it was, so the project's own floating nodes were not its cause. The runs with the logic in d_cosim, whose kit cells are buffers with no series devices, finished with the keepers. Their stops were last seen on 3ab3947 and were not run again on 3e570fb without the keepers, so what ended them is not shown. Which step fails first, and why no shorter step converges, was not found. With a longest step of 0.5 ns in place of 2 ns the same deck ran to its end. The setting was then run on decks that already finish with 2 ns (plain ngspice on the decks of the `signoff sim` runs above, keepers in).

| `droop_fast` | Longest step 2 ns | Longest step 0.5 ns |
|---|---|---|
| typ | 123.166 ns, 7 min | 123.164 ns, 11 min |
| slow_cold | stop at 6.504 us | 123.865 ns, 21 min |
| fast_cold | 122.936 ns | 122.936 ns |

The ss run of `current_fast`, which stopped at 6.56 us with 2 ns, ran to its end with 0.5 ns at 72.08 uA (plain ngspice on its deck, keepers in). Both benches now run with a longest step of 0.5 ns at every corner.

## Open

The threshold, settle, reset and start-up benches were not run again with the keepers. The first cut's thresholds moved with the levels at which the floating nodes of the switches started a conversion (note on the cost of a threshold probe), so the threshold figures of the last CI run do not carry over to this version.

## In CI

In the clean-clone CI run of 47d226b `droop_fast` and `current_fast` ran to their ends at every corner with the 0.5 ns step. `thr_slow` slow_cold sample 6 stopped on one probe 669 ns into its burst, on the first try and on half the step, `droop_slow` at slow_hot at 71.0 us, `function` at fast_cold at 75.5 us and `reset_slow` at slow_hot and slow_cold near the end of its ramp. Those stops are open. The deck of `reset_slow` at slow_hot from that run, rerun by hand in plain ngspice with every node saved from 0.855 ms, ran to its end, so that stop too depends on the sequence of steps and was not found in the saved nodes.
