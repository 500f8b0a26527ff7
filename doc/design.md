# Headsag design

Headsag compares a capacitively attenuated copy of its own rail with the 0.6 V reference once a conversion. During auto-zero every bottom plate of the array sits at VREF and each comparator stage is shorted input to output, so the top plate stores the first stage's trip point. During compare the base and the segments on the VDD side go to VDD and the rest to VSS, and the top plate moves by (C_A·VDD − C_sum·VREF)/C_T. The trip is therefore at Vth = VREF·C_sum/C_A, whatever the stage's own trip point and the top plate's parasitic capacitance. This page records the choices that the architecture left open, and why they were made.

## Blocks

| Block | File | Devices | Notes |
|---|---|---|---|
| attenuator | `spice/attenuator.sp` | 24 cap_cmim | exact values from Vth = 0.6·500 fF/C_A, area and edge terms of the kit's model, each segment its own instance |
| switches | `spice/switches.sp` | about 180 MOS, 2 rppd, 3 cap_cmim | VREF transmission gates with PMOS dummies of 0.52 of their gates driven in step, a 100 fF VREF reservoir, RC delays for the break-before-make, the base and the fixed part driven from one split so they move together, a keeper on every series node of the gate logic |
| comparator | `spice/comparator.sp` | 3 pseudo-NMOS stages, phase sequencer, constant-gm bias with a copy for the later stages | stage 1 input 12/0.5 um, headers 3/1 um and 1/1 um mirrored from the bias in both modes, 6/0.5 um auto-zero switch with half-size dummies on both sides, 14 fF coupling into 2/0.5 um stages |
| out_latch | `spice/out_latch.sp` | pseudo-NMOS input, two gain stages, StrongARM stage, NAND set/reset latch | the input stage switches 55 to 100 mV below stage 3's auto-zero level, so an unresolved comparator reads as a trip, and nothing regenerates between `strobe` edges |
| por | `spice/por.sp` | ratioed PMOS and NMOS level detector with a PMOS leakage lift capped by a copy of the sensor, rppd and cap_cmim delay, Schmitt, dip kick from a 0.4 pF store with a rail-level decision | the kick fires on any fall of a PMOS threshold below the stored rail, and only the decision, set near 0.55 to 0.8 V, empties the detector |
| burst_osc | `spice/burst_osc.sp` | five pseudo-NMOS stages | 0.2/8 um headers with their gates at VSS, the size of the comparator's former slow headers, and 1 um NMOS inputs |

## Choices

**The tap follows `flag`.** With the tap stepped by the latched decision, one low conversion inside the hysteresis band steps the tap, the next clean conversion trips too, and `flag` rises after a single low sample. The tap is therefore taken from the confirmed state: segment i goes to VSS when i is at most `thr + flag`. The output latch still holds the decision, and the logic's `flag` register steps the tap. The function bench holds a one-conversion spike inside the band that must not raise `flag`.

**The comparator sequences the compare phase.** On `az` falling stage 1 is released and the switches open VREF, with the dummies of both switched in step. Stage 2 waits until stage 1 has settled from both, on a delay charged by the bias, and stage 3 follows. Only then does the comparator tell the switches (`released_n`), which drive the plates after the break-before-make gap. Stages 2 and 3 store stage 1's output with the VREF gates' residual kick in it, so that kick returns as a fixed offset of about 2 mV of top plate when the plates are driven, and the only step that reaches the free chain is the plates' own (notes on a sequenced release and on the VREF gate kick).

**Auto-zero starts after the strobe.** In fast mode `strobe` is the clock itself and `az` rises on the same edge, but the comparator's close delay holds stage 1's switch open and also drives the switches (`az_late`), so the plates stay driven and VREF off until the latch has decided. In slow mode the logic holds compare from the strobe on a falling oscillator edge to the next rising edge.

**The headers follow a constant-gm bias.** A beta multiplier on rppd in weak inversion feeds stage 1's header from its own node, and every other header, the latch's input stage and the release delay from a diode-connected copy, so the swings of the later stages in compare do not reach stage 1's current (note on the bias line kicked in compare). Its start-up senses a copy of the loop current and turns fully off once the loop runs. Headers with their gates at VSS gave a third of their 1.2 V current at 0.9 V, and the slow corners at the low rail set the speed, while the current row is judged at 1.2 V. In slow mode the same loop runs during a burst on three times the resistance, at about a third of its fast current. The slow headers with their gates at VSS that stood there before gave stage 1 only 0.8 uA at ff, 125 C and 0.88 V, and the off auto-zero switches of fast NMOS at 125 C then leaked the decision away within the compare (note on slow-mode bias against hot leakage).

**Decisions are counted one clock late.** The logic samples `trip` on the clock edge after the strobe that latched it, in both modes. In fast mode the first trip after a droop is latched within one conversion and confirmed two edges later, which gives about 120 ns plus the output path. In slow mode a burst's decision is counted at the next 32.768 kHz edge, so detection takes three clock periods at most.

**Slow-mode bursts use a toggle handshake.** A rising `clk` edge in slow mode toggles a request only when no burst is running. The oscillator runs while request and acknowledge differ, and the burst sequencer, clocked by the oscillator, compares from its fourth rising edge, strobes on the falling edge after it, returns to auto-zero on its fifth rising edge and toggles the acknowledge on its sixth. This stops the oscillator synchronously on one of its own rising edges. A burst always runs to its end, even across a change to fast mode, and its decision is counted once, at the first clock edge after it has finished.

**A slow-mode compare lasts the oscillator's high phase.** With fast devices at 125 C the off auto-zero switches leak a held decision away, stage 1's most of all, whose gate sits only about 0.1 V below its channel. The comparator resolves in about 11 ns in slow mode, so the strobe comes on the falling edge after the compare starts, 42 to 54 ns later at ff and 125 C and about 156 ns at slow_cold on a 0.9 V rail (note on the slow-mode decision held too long when hot).

**Warm-up after every enable of the fast header.** Auto-zero is held for four clock cycles after `por_n` rises in fast mode and after each change from slow to fast, and the decisions of those cycles are not counted.

**Reset state.** After the power-on reset, `flag` is 1 and `rst_n` is 0, so the tap sits at the release point. Two comparisons above it clear `flag` and release `rst_n`. Any trip before that clears the count.

## Bench conventions

Benches drive the rail through 1 Ohm with 1 nF of decoupling, which stands for the tile's own, from one include (`benches/rail.inc`). The ripple bench puts its ripple between the decoupled rail and the monitor's VDD pin, so the pin carries the 100 ps edges of the specification. `vref` is driven through 5 kOhm and every logic input through a kit buffer. The drivers and the output loads stand for the tile's logic and run from a supply that follows the rail, so their current is not counted as the monitor's. Clocks and modes come from pulse and PWL sources with real edges, and a bench that changes mode passes its two clocks through a kit multiplexer while the fast clock is low.

Threshold benches drive the phases from the bench. The slow-mode benches hold the burst oscillator, run it once at 0.90 V before their search, and take the compare from its high phase and the next auto-zero from its period, as the logic does. Every probe is its own transient from the same mismatch draw, so no run is paused. A fast-mode probe is two conversions, of which the second is read. A slow-mode probe is one burst from the operating point with the slow header on, since its 650 ns auto-zero settles from any start. Each tap after the first is searched by a walk in 0.5 mV steps from the error that the previous taps predict, and the first by bisection. The probes use trapezoidal integration at reltol 5e-5. On the sequenced chain its code-0 thresholds agreed within 0.2 mV with reltol 1e-5 at every corner in both modes, and on the first cut reltol 1e-5 matched gear at reltol 1e-6 (see the notes on the solver's tolerances and on the solver setting and conversions of a threshold probe). A fast probe of one conversion still reads code 0 up to 1.6 mV high at slow_cold.

The settle bench searches code 0 in fast mode to 0.0625 mV with the same blocks and probes, once with the normal phases, once with a 40 ns compare phase, and once each after a first conversion 10 mV above and below the probe's rail. It holds the decision path to the rows `settle_long` and `settle_memory`. It keeps reltol 3e-5, which gave code 0 within 0.06 mV of reltol 1e-5 at every corner on the sequenced chain, since its figures are differences of two thresholds against limits of 1 mV.

The logic has its own self-checking bench in Icarus (`tb/`), whose behavioural comparator decides from a rail waveform against the ideal thresholds with an offset that the bench sets, and a reset test that fails on any unknown output. `flow/run_flow.sh` takes it through the kit's stock OpenROAD flow and times the routed layout at the slow and fast corners with a 5% derate.

The benches around the whole monitor use gear at reltol 1e-3, set once in the bench harness. The function, ripple, reset and slow-mode droop and current benches run the logic in d_cosim, with a 1 ns output delay that stands for the gates' clock-to-output delay. `droop_fast` and `current_fast` run the synthesised gate netlist, so that the logic's own fast-mode current and its timing at a 0.85 V rail are real, with short windows. The gate netlist stopped ngspice in every slow-mode run tried (see the note on gate-level slow-mode benches). The current and droop benches start their clock at 6.2 us, the ripple bench at 7.2 us and the function bench its fast clock at 6.12 us, after the power-on reset has released at every corner (`por_block` gives 2.8 to 6.0 us after the rail reaches the release level), because conversions before that cost run time and test nothing that those rows measure. The reset benches clock the logic from the start.

The function bench first measures the falling threshold and the release point of code 3 on ramps of 80 mV/us with the circuit's own decisions. Two sample-and-hold nodes of the bench keep the rail at the flag edges, and the checks inside the hysteresis band then place the rail midway between them, so they hold for any threshold within the specification's 20 mV. It is one transient, because the logic in d_cosim runs once in an ngspice process (see the note on the function bench in one transient). Every other check keeps its rail at least 25 mV from the nominal threshold.

The slow settle bench searches code 0 in slow mode to 0.0625 mV, once with the logic's phases and once with the compare held twice as long, at the crossing of fast devices and 125 C where the auto-zero switches leak most. It holds the decision to the rows `settle_slow_c0` and `settle_slow_long` of the crossed corners.
