# Headsag

Headsag is a sampled brown-out and supply monitor for the 1.2 V core rail of a processor tile on IHP SG13G2. It runs from the rail it watches. Once a conversion, a capacitor array compares a fraction of VDD with the 0.6 V reference, and an auto-zeroed three-stage inverter comparator decides the sign. The comparator releases its stages one after another and only then lets the switches move the plates, so the latch decides on a settled chain. There is no divider current and no input pair, so the monitor draws only the charge it switches and its comparator's current while that is on. Two consecutive trips raise `flag`, and the tap of the array follows `flag`, which gives one step of hysteresis.

```
 vdd ──┬────────────────────────────────────────────────┐
       │   switches            attenuator     comparator         out_latch
 vref ─┼─► VREF/VDD/VSS ─bot─► cap_cmim  ─top─► 3 pseudo-   ─out─► capture ─trip─┐
       │   per segment         segments        NMOS stages       on strobe      │
       │     ▲  ▲                               ▲  ▲                 ▲          │
       │     │  └──── az, seg_vss[8:1] ─────────┘  └─ hdr_fast_n ... │          │
       │     │                                        hdr_slow_n     │          │
 clk ──┼──►  headsag_ctrl (SystemVerilog) ◄── trip ◄───────────────────────────┘
 fast ─┼──►  phases, two-trip confirmation,   ──► flag, rst_n
 thr ──┼──►  burst control                    ◄── osc (burst_osc)  ◄── osc_en
       └──► por (rppd RC + Schmitt) ── por_n ──►
```

## Results

The figures below come from one run of `.ci/run` on a clean clone of commit 380da60 with an empty HOME, on the schematic with estimated wire loads (no block is drawn yet). Both configurations gave SIGNOFF OPEN: every figure that missed stands in the pending list `signoff/pending`. The commits after it change only documents. Only SIGNOFF PASS is a sign-off. Threshold rows give the mean minus and plus three sigma of eight mismatch samples over codes 0 to 7.

| Row | Limit | Result (schematic, CI run of 380da60) |
|---|---|---|
| Threshold error, fast mode | within 20 mV | -6.3 to +4.5 mV at typ, -7.2 to +6.7 mV at slow_hot, -14.2 to +0.8 mV at slow_cold, -4.7 to +5.1 mV at fast_cold |
| Threshold error, slow mode | within 20 mV | -1.4 to +3.8 mV at typ, -2.3 to +4.6 mV at slow_hot, -4.1 to +0.4 mV at slow_cold, -0.7 to +5.5 mV at fast_cold |
| Hysteresis, fast mode | 10 to 30 mV | 18.5 to 20 mV in every sample |
| Hysteresis, slow mode | 10 to 30 mV | 19.5 to 20.5 mV in every sample |
| Droop flagged, fast mode | at most 200 ns | 123.2 ns (typ), 123.4 ns (slow_hot), 123.9 ns (slow_cold), 122.9 ns (fast_cold) |
| Droop flagged, slow mode | at most 150 us | 88.55 us at typ, slow_hot and fast_cold; open at slow_cold, where ngspice stopped at the POR's release |
| Ripple, false flags | 0 | 0 at every corner |
| Reset held and confirmations, 10 us ramp | held, at least 2 | held, 2 at every corner |
| Reset held and confirmations, 1 ms ramp | held, at least 2 | held, 2 (typ) and 3 (slow_hot); open at slow_cold and fast_cold (ngspice stopped at 0.834 ms) |
| Supply current, fast mode, 1.2 V 27 C | at most 90 uA | 78.4 uA (tt), 72.2 uA (ss), 86.5 uA (ff) |
| Supply current, slow mode, 1.2 V 27 C | at most 2 uA | 0.93 to 1.05 uA, without the logic's own current |
| Whole monitor, typical | 0 failures | 0 |
| Whole monitor, every corner | 0 failures | 0 at typ, slow_hot and slow_cold; open at fast_cold (ngspice stopped at 79.5 us) |
| Phase margin of each auto-zero loop | at least 45 deg | 93.1 to 134.6 deg |
| First-stage self-bias error after enable | at most 1 mV | 0.0005 mV at most |
| Logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 (Icarus, RTL) |
| Flow, setup and hold slack at the slow and fast corners, violations | at least 0 ns, 0 | 8.68 ns, 0.099 ns, 0 (routed layout of the logic) |
| Model, drawn core | | not built yet |

The project's own rows, at every corner in the same run: the code-0 fast-mode threshold with no mismatch lies within -5.1 to +2.0 mV, a compare phase of 40 ns moves it by -0.22 to +0.22 mV against a limit of 1 mV, and a conversion 10 mV above or below moves it by 0.53 mV at most. The comparator resolves 50 mV of rail overdrive in 9.9 ns at slow_cold and 0.88 V (budget 15 ns), alpha is at most 0.057 (budget 0.25), its auto-zero after a compare 50 mV from threshold settles to 0.91 mV at most (budget 1 mV), and an unresolved comparator latches as a trip in both modes. The plates settle in 9.1 ns at most, the break-before-make gap is at least 0.537 ns, the oscillator period at 0.88 V is at most 493 ns, and every POR row holds at the four corners (release level 0.643 to 0.771 V, hysteresis 61 to 74 mV, delay 4.4 to 6.7 us).

A slow-mode burst compares for the burst oscillator's high phase and strobes on its falling edge. Held for a whole oscillator period, the decision leaked away through the open auto-zero switches with fast devices at 125 C (note on the slow-mode decision held too long when hot). The crossed corner ff_hot (ff, 125 C, bcs passives) in `signoff/crossings.toml` holds both threshold benches with their eight samples and a slow settle bench, and in the same run it gives -3.9 to +12.6 mV in slow mode and -2.9 to +10.3 mV in fast mode, hysteresis of 18.5 to 20 mV, a slow code-0 error of +6.22 mV without mismatch and -0.59 mV for a compare held twice as long (limit 1 mV, +23.0 mV before the change). In slow mode at that corner stage 2 is still released while stage 1 moves and the bottom plates float, and a release 1.5 ns later raised the slow code-0 figure to +19.8 mV. That fault is not mended (review row T38). The comparator meets its rows at ff, 125 C and 0.85 V. The POR still misses its 0.5 V dips at tt and ff at 125 C and its hysteresis at ff at 125 C (note on POR dips and hysteresis when hot). What remains open at the four corners is four ngspice stops: one at the POR's release, two in one slow-mode burst of the 1 ms ramp and one on the rail's fall into a dip (notes on stops at the POR's release with no clock running, on stops at the end of a burst, on the release delay node kicked at the edges of a burst, and on long PMOS chains that swing below VSS).

## Run time

| Bench | Runs | Share of the run time |
|---|---|---|
| droop_fast | 4 | 77 min |
| thr_fast | 32 | 75 min |
| ripple | 4 | 64 min |
| thr_slow | 32 | 38 min |
| function | 4 | 36 min |
| current_fast | 4 | 33 min |
| thr_fast, crossed corner ff_hot | 8 | 17 min |
| reset_fast | 4 | 15 min |
| settle | 4 | 14 min |
| por_block | 4 | 14 min |
| por_block, crossed corners | 4 | 11 min |
| thr_slow, crossed corner ff_hot | 8 | 9 min |
| reset_slow | 4 | 8 min |
| droop_slow | 4 | 7 min |
| current_slow | 4 | 6 min |
| comparator_block, at the four corners and one crossed corner | 5 | 5 min |
| other block benches, stability, start-up, slow settle, fault | 18 | 4 min |
| logic bench and flow | 2 | about 2 min |

The shares are the wall times of each run folder of the CI run of 380da60, added up, with eight runs at a time on 8 cores. Runs that stopped ngspice count only up to their stop. That `.ci/run` took 56.7 minutes and 431.5 CPU-minutes (user and system time of the run and its children), under the 480 CPU-minute ceiling and above the 240 aimed at, and the row stays in the pending list. A slow threshold probe now ends at the high phase's strobe, and the runs that stopped ended earlier than before. The CI run of 21b4740 had taken 543.9 CPU-minutes without the crossed corner ff_hot, and its shares of thr_fast and ripple, whose decks and fast-mode circuits have not changed since, were larger by 43 and 28 minutes, so part of the fall is the machine's and not the benches'.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | monitored rail and ground |
| vref | input | 0.6 V reference (benches drive it through 5 kOhm) |
| clk | input | 25 MHz in fast mode, 32.768 kHz in slow mode |
| fast | input | 1 selects fast mode |
| thr[2:0] | input | falling threshold 0.90 + 0.02 thr V, the release point is one step higher |
| flag | output | 1 after two consecutive trips, 0 after two consecutive clear comparisons |
| rst_n | output | low while the power-on reset is asserted, and after that until two comparisons confirm the rail above the release point |

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a block, and the two top levels (`headsag.sp` with the logic in d_cosim, `headsag_gates.sp` with the synthesised cells) |
| `rtl/` | the control logic and its d_cosim wrapper |
| `tb/` | the logic's self-checking bench and reset test in Icarus |
| `flow/` | the stock OpenROAD flow of the logic, its constraints and timing script |
| `benches/` | ngspice decks, one a sign-off bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | synthesis script and the gate netlist writer |
| `tests/` | tests of the project's own scripts and measurements |
| `doc/` | design review and design notes |
