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

The figures below come from two runs of `.ci/run` on clean clones with an empty HOME, on the schematic with estimated wire loads (no block is drawn yet). The run of commit 3ab3947 gave SIGNOFF FAIL only because the pending list had not been set from it yet. The list `signoff/pending` was then set from its report, and the commits after it changed only documents, comments and that list. The run of commit f03a9e7 gave the same figures for every row and the verdict SIGNOFF OPEN: every row that missed stands in the pending list with its figures and causes. Only SIGNOFF PASS is a sign-off. Threshold rows give the mean minus and plus three sigma of eight mismatch samples over codes 0 to 7.

| Row | Limit | Result (schematic) |
|---|---|---|
| Threshold error, fast mode | within 20 mV | -5.6 to +3.2 mV at typ, -11.3 to +9.3 mV at slow_hot over six samples, -10.2 to +6.9 mV at slow_cold, -4.6 to +2.6 mV at fast_cold; open, because slow_hot samples 1 and 3 gave no value (a probe stopped ngspice) |
| Threshold error, slow mode | within 20 mV | +0.9 to +4.9 mV at typ, +0.9 to +4.4 mV at slow_hot, -0.1 to +3.0 mV at slow_cold, +0.9 to +5.8 mV at fast_cold |
| Hysteresis, fast mode | 10 to 30 mV | 19.0 to 22.0 mV in every sample that gave a value |
| Hysteresis, slow mode | 10 to 30 mV | 19.5 to 20.5 mV |
| Droop flagged, fast mode | at most 200 ns | 122.9 ns at fast_cold; the gate-level runs at typ, slow_hot and slow_cold stopped ngspice |
| Droop flagged, slow mode | at most 150 us | 88.6 us at typ, slow_hot and fast_cold; the slow_cold run stopped ngspice at 69.7 us |
| Ripple, false flags | 0 | 0 at every corner |
| Reset held and confirmations, 10 us ramp | held, at least 2 | held, 2 at every corner |
| Reset held and confirmations, 1 ms ramp | held, at least 2 | held, 2 or 3 at every corner |
| Supply current, fast mode, 1.2 V 27 C | at most 90 uA | 73.0 uA (tt) and 78.4 uA (ff); the ss run stopped ngspice |
| Supply current, slow mode, 1.2 V 27 C | at most 2 uA | 0.40 to 0.56 uA, without the logic's own current |
| Whole monitor, typical | 0 failures | 0 |
| Whole monitor, every corner | 0 failures | 0 at typ, slow_hot and fast_cold; the slow_cold run stopped ngspice at 0.42 us |
| Phase margin of each auto-zero loop | at least 45 deg | 92.9 to 132.9 deg |
| First-stage self-bias error after enable | at most 1 mV | 0.0005 mV at most |
| Logic bench and reset test | 0 failures, 0 unknowns | 0 and 0 (Icarus, RTL) |
| Flow, setup and hold slack at the slow and fast corners, violations | at least 0 ns, 0 | 8.74 ns, 0.074 ns, 0 (routed layout of the logic) |
| Model, drawn core | | not built yet |

The project's own rows, at every corner in the same run: the code-0 fast-mode threshold with no mismatch lies within -1.41 to -0.22 mV, a compare phase of 40 ns moves it by +0.47 (typ), +0.91 (slow_hot), +1.03 (slow_cold) and -1.22 mV (fast_cold) against a limit of 1 mV, and a conversion 10 mV above or below moves it by -0.84 mV at most. The comparator resolves 50 mV of rail overdrive in 12.1 ns at slow_cold and 0.88 V (budget 15 ns), alpha is at most 0.063 (budget 0.25), its auto-zero after a compare 50 mV from threshold settles to 0.91 mV at most (budget 1 mV), and an unresolved comparator latches as a trip in both modes. The plates settle in 11.3 ns at most, the break-before-make gap is 0.493 ns at fast_cold against 0.5 ns, the oscillator period at 0.88 V is at most 493 ns, and the POR rows hold as before.

The comparator now releases its stages in order and moves the plates only once they are free, on headers fed by a constant-gm bias (note on a sequenced release of the comparator chain). The fast-mode thresholds sit within a few millivolts of the slow-mode ones at every corner, which mended the slow_cold and slow_hot threshold misses and the whole monitor at slow_hot. The ngspice stops are the main open item: the gate-level benches stop on a clock edge soon after the bias turns on, where a start-up device that never fully turns off is the first suspect (note on start-up of the constant-gm bias).

## Run time

| Bench | Runs | Share of the run time |
|---|---|---|
| thr_fast | 32 | 102 min |
| ripple | 4 | 85 min |
| thr_slow | 32 | 41 min |
| function | 4 | 37 min |
| current_fast | 4 | 20 min |
| settle | 4 | 17 min |
| reset_fast | 4 | 17 min |
| droop_fast | 4 | 15 min |
| reset_slow | 4 | 12 min |
| por_block | 4 | 10 min |
| droop_slow | 4 | 9 min |
| current_slow | 4 | 7 min |
| comparator_block | 4 | 6 min |
| other block benches, stability, start-up, fault | 17 | 3 min |
| logic bench and flow | 2 | about 2 min |

The shares are the wall times of each run folder of the CI run of f03a9e7, added up, with eight runs at a time on 8 cores. Runs that stopped ngspice (droop_fast, current_fast at ss, function at slow_cold) count only up to their stop. That `.ci/run` took 49.6 minutes and 382 CPU-minutes (user and system time of the run and its children), and the run of 3ab3947 46.5 minutes and 355 CPU-minutes, against 558 CPU-minutes for commit 9903b39 on the same machine. That is within the 480 CPU-minute ceiling but above the 240 aimed at, and the row stays in the pending list with the runs that did not finish.

## Use

The project needs the sign-off command `signoff`, which is installed on the build machine, with ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with the stock flow under `$FLOW_HOME`, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

```
make        # builds the logic and its gate netlist, and runs the whole monitor at typical
make test   # what CI runs: the project's tests and the whole sign-off
```

`make` prints the function bench's checks at typical. `make test` runs the tests in `tests/`, compares the limits with the locked copy, runs `signoff run signoff/headsag.toml` and prints the pending list `signoff/pending`.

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
