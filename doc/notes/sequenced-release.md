# A sequenced release of the comparator chain

The first cut released stage 2 about 1 ns after stage 1, while stage 1 still rang from its own switch, and opened the VREF gates after stage 3 had let go. The floating plates then kicked the top plate by about 80 mV, stage 1 swung through its range, and the latch sampled the chain in motion (design review W1). A compare phase of 40 ns in place of 20 ns moved the fast-mode threshold by 3 to 11 mV, which was the whole difference between the fast and the slow mode.

## The order

The compare phase now runs in this order.

1. Stage 1's switch opens on `az` falling, with its dummies driven from a pass gate in step with the switch driver. The VREF gates open on the same edge, with their dummies driven from a pass gate in step with the gates.
2. Stage 2 is released once stage 1 has settled from both. The wait is a PMOS from the bias charging a small node, so it follows the stage's own current.
3. Stage 3 follows about 1 ns later, and the comparator then tells the switches that the chain is free (`released_n`).
4. The plates are driven once `released_n` falls and the break-before-make gap has passed.

The first version of this order opened the VREF gates in step 4. With the dummies one inverter late and no reservoir, the floating bottom plates then kept a net kick of 14 mV at typ until they were driven, which stage 2 would have stored and which would have come back as an offset. With the dummies in step and a reservoir the kick is about 2 mV, and opened after the release it drove the free chain to the trip side at slow_cold, so it moved back to step 1 (note on the VREF gate kick).

Auto-zero also starts later than the strobe. The close delay that holds stage 1's switch open after `az` rises now drives the switches too (`az_late`), so the plates stay driven and VREF stays off until the latch has decided.

## Speed at the slow corners

With the order right, the slow corners were still short of time. The first version drew three times the first cut's current from headers with their gates at VSS, and those give a third of their 1.2 V current at 0.9 V and less at ss -40 C. A constant-gm bias (a beta multiplier on rppd in weak inversion, on only in fast mode) now feeds every fast header and the latch's input stage, so the chain's speed follows the rail less. Stage 1 drew 19.1 uA at typ and 1.2 V and 11.0 uA at slow_cold and 0.88 V (operating points, schematic, plain ngspice), where its first version drew 28 and 10.9 uA from a header with its gate at VSS. With the start-up that turns off and a smaller loop resistor it draws 19.6 and 13.1 uA (note on start-up of the constant-gm bias).

## Figures

Fast-mode code-0 threshold error in mV, no mismatch, bisection to 0.3 mV with two conversions a probe, trapezoidal integration at reltol 3e-5 (plain ngspice on the thr_fast decks that `signoff sim` writes, with the search replaced by fixed-rail probes, schematic). "Long" is the same probe with a 40 ns compare phase, and "above" and "below" put the first conversion of each probe 10 mV above or below the probe's rail.

| Corner | First cut, normal | First cut, long | Normal | Long | Above | Below |
|---|---|---|---|---|---|---|
| typ | -7.97 | -2.34 | -0.16 | -0.78 | -0.47 | -0.78 |
| slow_hot | -16.72 | -6.09 | -0.16 | -1.09 | -0.16 | -1.09 |
| slow_cold | -16.09 | -5.47 | -0.78 | -2.03 | -0.78 | -1.41 |
| fast_cold | -3.28 | -0.16 | -1.41 | -0.16 | -1.41 | -1.72 |

The fast-mode threshold now sits within 2 mV of nominal at every corner. The long compare still moves it by about 1 mV at slow_hot and slow_cold and by -1.25 mV at fast_cold, so the settle rows are close to their limit of 1 mV. The `settle` bench measures the same differences to 0.0625 mV at every corner in CI.

## Trials that were not kept

| Change | Effect |
|---|---|
| VREF gates opened with stage 1's release, dummies one inverter late | top plate offset by the plates' net kick (14 mV at typ), as above |
| stage 1 three times as fast from its header alone (8 um input, 30 uA at typ) | trip point 0.385 V at slow_cold and 0.905 V, AZ switch with almost no overdrive, slow_cold 10 mV off its long figure |
| latch input header doubled without the bias | slow_hot moved by -6.5 mV, because the latch's level moved with it |
| stage 1's AZ switch of 8 um by 1 um | auto-zero met its row at the slow corners, but the switch loaded stage 1 and slow_cold moved 2.8 mV between the normal and the long compare |
