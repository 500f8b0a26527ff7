# Headsag

Headsag is a sampled brown-out and supply monitor for the 1.2 V core rail of a processor tile on IHP SG13G2. It runs from the rail it watches. Once a conversion, a capacitor array compares a fraction of VDD with the 0.6 V reference, and an auto-zeroed three-stage inverter comparator decides the sign. There is no divider current and no input pair, so the monitor draws only the charge it switches and its comparator's current while that is on. Two consecutive trips raise `flag`, and the tap of the array follows `flag`, which gives one step of hysteresis.

```
 vdd ──┬────────────────────────────────────────────────┐
       │   switches            attenuator     comparator         out_latch
 vref ─┼─► VREF/VDD/VSS ─bot─► cap_cmim  ─top─► 3 pseudo-   ─out─► capture ─trip─┐
       │   per segment         segments        NMOS stages       on strobe      │
       │     ▲  ▲                               ▲  ▲                 ▲          │
       │     │  └──── az, cmp, seg_vss[8:1] ────┘  └─ hdr_fast_n ... │          │
       │     │                                        hdr_slow_n     │          │
 clk ──┼──►  headsag_ctrl (SystemVerilog) ◄── trip ◄───────────────────────────┘
 fast ─┼──►  phases, two-trip confirmation,   ──► flag, rst_n
 thr ──┼──►  burst control                    ◄── osc (burst_osc)  ◄── osc_en
       └──► por (rppd RC + Schmitt) ── por_n ──►
```

## Results

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME started on 2026-12-20, of commit 9903b39, on the schematic with estimated wire loads (no block is drawn yet). Its verdict was SIGNOFF OPEN: every row that missed stands in `signoff/pending` with its figures and causes. SIGNOFF OPEN is not a sign-off. Threshold rows give the mean minus and plus three sigma of eight mismatch samples over codes 0 to 7.

| Row | Limit | Result (schematic) |
|---|---|---|
| Threshold error, fast mode | within 20 mV | -11.1 to -0.4 mV at typ, -5.2 to +1.8 mV at fast_cold, -31.5 to -0.4 mV at slow_cold, -69.2 to +58.3 mV at slow_hot over seven samples, so code 0 misses at both slow corners; slow_hot sample 6 gave no value (a probe stopped ngspice) |
| Threshold error, slow mode | within 20 mV | -1.3 to +5.2 mV at every corner |
| Hysteresis, fast mode | 10 to 30 mV | 20.0 to 29.0 mV in every sample except some at slow_hot, which reach -8.5 mV |
| Hysteresis, slow mode | 10 to 30 mV | 19.5 to 20.5 mV |
| Droop flagged, fast mode | at most 200 ns | 122.9 to 123.4 ns at typ, slow_hot and fast_cold, not flagged by the end of the run at slow_cold |
| Droop flagged, slow mode | at most 150 us | 88.6 us at every corner |
| Ripple, false flags | 0 | 0 at every corner, with the ripple at the VDD pin |
| Reset held and confirmations, 10 us ramp | held, at least 2 | held, 2 at every corner |
| Reset held and confirmations, 1 ms ramp | held, at least 2 | held, 2 or 3 at every corner |
| Supply current, fast mode, 1.2 V 27 C | at most 90 uA | 44.8 to 50.8 uA |
| Supply current, slow mode, 1.2 V 27 C | at most 2 uA | 0.39 to 0.50 uA, without the logic's own current |
| Whole monitor, typical | 0 failures | 0 |
| Whole monitor, every corner | 0 failures | 0 at typ, fast_cold and slow_cold, 2 at slow_hot |
| Phase margin of each auto-zero loop | at least 45 deg | 98.0 to 132.0 deg |
| First-stage self-bias error after enable | at most 1 mV | 0.0005 mV at most |
| Model, logic bench, reset test, flow | | not built yet |

The project's own rows were met at every corner in the same run: comparator resolution 6.6 ns at slow_cold and 0.88 V (budget 15 ns), alpha at most 0.118 (budget 0.25), auto-zero settling at most 0.64 mV, an unresolved comparator latched as a trip in both modes, plate settling at most 8.0 ns, non-overlap at least 0.506 ns, the oscillator period at 0.88 V at most 493 ns, and the POR released at 0.620 to 0.765 V with 45 to 64 mV of hysteresis, once only under 97 MHz ripple, after dips to 0.4 V and 0.5 V and after a dip 0.5 us after its release, not at all on a droop to 0.85 V, and 2.8 to 6.0 us after reaching its level.

The POR now detects a dip from a stored rail level and decides on the rail's own level (note on POR dip detection), which mended the slow-mode droop at fast_cold and the whole monitor at slow_cold. The fast-mode thresholds at the slow corners are the main open item. At slow_cold they sit up to about 24 mV below the slow-mode ones, and at slow_hot some mismatch samples latched trips far above their thresholds at the lowest codes. One auto-zero phase does not clear the compare before it: a conversion 10 mV above the probe's rail moved the next threshold by up to 35 mV at slow_hot (note on the cost of a threshold probe). The whole-monitor failures at slow_hot follow from the difference between the modes there.

## Run time

| Bench | Runs | Share of the run time |
|---|---|---|
| thr_fast | 32 | 167 min |
| ripple | 4 | 108 min |
| thr_slow | 32 | 72 min |
| function | 4 | 60 min |
| droop_fast | 4 | 37 min |
| current_fast | 4 | 30 min |
| reset_fast | 4 | 22 min |
| droop_slow | 4 | 18 min |
| por_block | 4 | 15 min |
| reset_slow | 4 | 15 min |
| current_slow | 4 | 12 min |
| other block benches, stability, start-up | 20 | 6 min |

The shares are the wall times of each run folder of that CI run, added up, with eight runs at a time on 8 cores. The whole `.ci/run` took 75 minutes and 558 CPU-minutes (user and system time of the run and its children), against 681 CPU-minutes for commit 682d714 on the same machine. That is above the 480 CPU-minute ceiling as well as the 240 aimed at, so it is not met and stands in the pending list. The note on the CPU time of CI keeps the three attempts and what was tried and not kept.

## Use

The project needs the sign-off command `signoff`, which is installed on the build machine, with ngspice 45, Icarus Verilog 13, Yosys with `read_slang` and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed off.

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
| `benches/` | ngspice decks, one a sign-off bench |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `scripts/` | synthesis script and the gate netlist writer |
| `tests/` | tests of the project's own scripts and measurements |
| `doc/` | design review and design notes |
