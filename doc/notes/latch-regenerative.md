# Regenerative output latch

The output latch keeps its pseudo-NMOS input stage, so its switching level and the trip reading of an unresolved comparator are unchanged. Two inverters behind it drive a StrongARM stage that is precharged while `strobe` is low, decides on the rising edge and holds until `strobe` falls, and a NAND set/reset latch holds `trip` until the next edge. `por_n` sets that latch directly. A bridge between the StrongARM's drains, switched on once either output has fallen, keeps the decision static while the comparator returns to its auto-zero level with `strobe` still high. Two small devices on `strobe` lift the StrongARM's inputs as the edge rises, which offsets the kickback of its falling drains.

The kit flip-flop that stood in its place stopped ngspice with "timestep too small" in most threshold searches. Its master follows D while the clock is low, so when `sense` rose slowly through its threshold in the middle of a compare phase it regenerated at that moment, and its internal nodes jumped 0.8 V in one step and overshot the rail (see Output latch stops ngspice near threshold). The new latch regenerates only on the strobe edge. Between edges a slow input moves nothing but the input stage and the two inverters, which have no feedback.

The comparator block rows with the new latch (schematic, signoff sim comparator_block at each corner named):

| Corner | held_reads_trip | held_reads_trip_slow | resolve_ns | latch_level_mv | latch_margin_mv | latch_margin_slow_mv |
|---|---|---|---|---|---|---|
| typ | 1 | 1 | 9.89 | 187.6 | 77.6 | 69.7 |
| slow_cold | 1 | 1 | 6.59 | 284.7 | 62.7 | 55.2 |
| fast_cold | 1 | 1 | 7.36 | 212.1 | 64.9 | 55.9 |

At slow_cold `trip_before_hold` reads 1, because the bench starts with `strobe` high and the latch's operating point already holds the decision for the auto-zero level. A copy of the bench that starts with `strobe` low and the latch cleared read 0 before the hold strobe and 1 after it in both modes (diagnostic run, schematic, slow_cold).

The latch alone, with `strobe` through a kit buffer and `trip` loading one kit inverter (diagnostic runs, schematic):

| Condition | slow_cold 0.85 V | typ 1.2 V | fast_cold 1.32 V |
|---|---|---|---|
| strobe to trip, rising and falling | 1.28 and 1.54 ns | 0.34 and 0.40 ns | 0.22 and 0.27 ns |
| decision within 1 uV of balance | 2.8 ns at most | 0.75 ns at most | 0.50 ns at most |

In fast mode at 1.2 V and 27 C the latch draws 0.80 uA with its input held low, 3.2 uA when the input changes every period and 3.5 uA with a trip held (typ), and 0.84, 3.7 and 3.9 uA at ff. The kit flip-flop version drew 0.41, 2.8 and 3.1 uA at typ. With both headers off the latch draws 0.4 nA at typ and 3 nA at ff, and it held `trip` at 0 and at 1 for 30 us at typ, slow_cold, fast_cold and slow_hot.

A plain deck with gear and reltol 1e-3 ramped the input through the switching level and back over 24 strobe periods. It ran to its end at typ (1.2 V) and at slow_cold (0.85 V), and `trip` never changed between edges. The decisions changed between 213.6 and 216.9 mV of input at typ, around a DC switching level of 215.4 mV, and between 282.9 and 289.6 mV rising and 272.9 and 279.5 mV falling at slow_cold, around 281.4 mV. The falling side lags because `sense` rises on the header current alone.

At ff and 125 C, which is not one of the locked corners, the input transistor's leakage beats the 0.5 uA slow header. `sense` then sits at 0.64 V with the input at 0 V, so a slow-mode decision there is unreliable and about 13 uA flows during a burst (diagnostic run, schematic). At ss and tt 125 C `sense` reaches 0.98 to 0.99 V. This belongs to the input stage kept from the first cut and is left for the crossed corners. The slow header has since given way to the bias copy in slow mode, which gives 2.0 uA there (note on slow-mode bias against hot leakage).
