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

The figures below come from one run of `.ci/run` on a clean clone with an empty HOME on 2026-12-19, on the schematic with estimated wire loads (no block is drawn yet). That run's pending list was written before it and was then corrected from its report. Three changes came after it: the function bench's rail now follows the corner supply (at typ its deck is unchanged), the start-up bench declares that its figure is printed in mV, and the reset figures ignore crossings below a 0.3 V rail. The second makes the start-up row pass on the same figures. The other two leave their rows unmet, because those runs stop in ngspice. Rows that are not met stand in `signoff/pending` with their reasons, and the sign-off verdict is SIGNOFF OPEN, which is not a sign-off.

| Row | Limit | Result (schematic) |
|---|---|---|
| Phase margin of each auto-zero loop, both modes | at least 45 deg | 98.0 to 132.0 deg, met at every corner |
| First-stage self-bias error after enable, both modes | at most 1 mV | 0.0001 to 0.0005 mV at every corner |
| Supply current, fast mode, 1.2 V 27 C | at most 90 uA | 46.8 uA at typ; the other corners stop in ngspice |
| Droop flagged, fast mode | at most 200 ns | 123.4 ns at slow_hot; typ does not release rst_n, two corners stop |
| Ripple, false flags | 0 | 0 at slow_hot; three corners stop in ngspice |
| Threshold error, both modes | within 20 mV | not measured: most runs stop in ngspice (see below) |
| Hysteresis, both modes | 10 to 30 mV | not measured: most runs stop in ngspice |
| Droop flagged, slow mode | at most 150 us | not measured: every corner stops |
| Reset held and confirmations, both ramps | held, at least 2 | not measured: runs stop or find no crossing |
| Supply current, slow mode | at most 2 uA | not measured: every corner stops |
| Whole monitor, typical and every corner | 0 failures | not measured: stops at 8.1 us at typ |
| Model, logic bench, reset test, flow | | not built yet |

The project's own rows from the architecture's budgets and the design review were met on the schematic at every corner where they apply: comparator resolution 6.6 ns at slow_cold and 0.88 V (budget 15 ns), alpha at most 0.118 (budget 0.25), auto-zero settling at most 0.64 mV, an unresolved comparator latched as a trip in both modes, plate settling at most 8.0 ns, non-overlap at least 0.506 ns, and the oscillator period at 0.88 V at most 493 ns. The POR's release level misses its budget at typ and fast_cold (0.565 V against 0.6 V).

Most benches stop with "timestep too small" in ngspice. In the threshold searches the stop follows the kit flip-flop in `out_latch`: with an XSPICE flip-flop in its place the search at typ finishes with errors of -9.1 to -2.4 mV and hysteresis of 18.9 to 23.4 mV (diagnostic run, not a sign-off figure). The design notes in `doc/notes/` record what was tried.

## Run time

| Item | CPU time | Source |
|---|---|---|
| One fast conversion, threshold bench (array, switches, comparator, latch) | about 2 s | `signoff sim ... thr_fast --corner typ`, probes of two conversions |
| One fast conversion, whole monitor with the logic in d_cosim | about 1.6 s | bench copy of `function` at typ, 40 s a microsecond |
| One fast conversion, whole monitor with gate-level logic | about 6 s | bench copy of `current_fast` at typ, 150 s a microsecond |
| One slow burst, threshold bench | about 9 s | finished `thr_slow` runs at slow_hot, about 15 minutes for 50 probes of two bursts |
| Whole CI on 8 cores | 44 min wall, 289 min CPU | `.ci/run` on a clean clone |

CI runs longer than the 30 minutes aimed at. The runs that stop in ngspice end early, so a CI in which every run finishes will take longer still, and the threshold searches and the gate-level benches are the ones to trim next.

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
