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

RESULTS_TABLE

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
