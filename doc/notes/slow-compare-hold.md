# Slow-mode decision held too long when hot

A slow-mode burst used to compare for one whole oscillator period before the strobe. With fast devices at 125 C the open auto-zero switches leak the held decision away within that period, so the slow-mode threshold depended on how long the compare was held. The logic now strobes on the falling oscillator edge after the compare starts, so the compare lasts the oscillator's high phase, and auto-zero follows on the next rising edge. Every figure below comes from the schematic at the crossing ff_hot (ff, 125 C, res, cap and hbt bcs) unless another corner is named.

## The failure

One burst of mismatch sample 1 at a fixed rail of 0.912 V, 3.75 mV above that sample's threshold, was rerun in plain ngspice from the deck of the slow threshold bench with the chain's nodes saved (`build/probe`), with the phases of a burst as the logic ran them (212 ns oscillator period, header on at the burst's start, two bursts 30.5 us apart, the second read). From the plates' drive to the strobe the top plate fell from 144.47 to 142.26 mV, stage 1's output rose from 100 to 111 mV, and the comparator's output climbed from 50 to 100 mV towards the latch's switching level. The latch still read clear there. Solver settings (default, gear at reltol 1e-4, the bench's trapezoidal at 5e-5, 2 ns and 10 ns longest steps) moved the comparator's output at the strobe by 20 mV at most and left the decision unchanged.

Two diagnostic copies of the comparator found the leak. With stage 1's auto-zero switch gate taken to -0.3 V while it is off, the top plate rose by only 0.18 mV in the same span, so that switch's channel carries the drift. With the switches of stages 2 and 3 treated the same way, the comparator's output moved from 45 to 59 mV in place of 50 to 100 mV, so their leakage adds to the loss. The switch sees its gate at VSS about 0.1 V below stage 1's auto-zero level, and stage 1's gain puts tens of millivolts across it as soon as the plates move.

The slow threshold bench, then timed for a fixed 200 ns period, showed the dependence on the hold time at ff_hot with eight samples (`build/sim/base_thr_slow_ffhot`, `build/sim/exp1`, `build/sim/exp2`, `signoff sim`).

| Compare before the strobe | Code 0, mean | Code 0, sigma | Mean + 3 sigma |
|---|---|---|---|
| 51 ns | +5.44 mV | 1.36 mV | +9.5 mV |
| 118 ns | +6.00 mV | 1.60 mV | +10.8 mV |
| 200 ns | +7.94 mV | 2.12 mV | +14.3 mV |
| 235 ns | +9.31 mV | 2.69 mV | +17.4 mV |

Typical and wcs passives at ff and 125 C gave code-0 spreads no wider than bcs at 200 ns (`build/sim/exp4`), so bcs stays the crossing.

The mismatch draw of each device follows the order of the netlist, so a deck with other blocks in it draws other samples from the same seeds. The slow threshold bench, once timed by the burst oscillator that it now holds (212 ns at 0.90 V here), drew a new set and gave code 0 from +3.75 to +14.75 mV with a sigma of 3.48 mV, a mean + 3 sigma of +19.6 mV against the specification's 20 mV (`build/sim/s1_ffhot`). A by-hand deck of the whole analog core drew yet another set, with +22.4 mV. The new slow settle bench, which holds the compare twice as long, moved the code-0 threshold by +23.0 mV, as the decision decayed into the range that the latch reads as a trip (`build/sim/s1b_ffhot`). That row fails on the circuit as it stood.

## The mend

The comparator resolves in 10.7 to 11.8 ns in slow mode (comparator bench at 0.88 V), so the rest of the period only held the decision while it leaked. The oscillator's high phase is the shortest hold that the logic can take from it. The burst oscillator at 0.90 V (osc bench, `build/sim/osc09`, `build/sim/osc09ff`):

| Corner | Period | High phase |
|---|---|---|
| typ | 316 ns | 110 ns |
| slow_hot | 468 ns | 149 ns |
| slow_cold | 430 ns | 156 ns |
| fast_cold | 193 ns | 69 ns |
| ff_hot | 212 ns | 51 ns |

The chain settles well within the shortest of these. At slow_cold a fixed 40 ns compare gave code 0 from -2.25 to +0.75 mV over eight samples, against -1.75 to +0.25 mV at 156 ns (`build/sim/exp3`). The switches and the compare order were left as they are. A longer auto-zero switch would cut its leakage and its conductance alike, and the auto-zero at slow_cold is already within 0.1 mV of its 1 mV row.

| Figure at ff_hot | One period (before) | High phase (after) |
|---|---|---|
| thr_slow, code 0, mean + 3 sigma of 8 samples | +19.6 mV | +12.6 mV |
| thr_slow, every code, mean ± 3 sigma of 8 samples | -6.8 to +19.6 mV | -3.9 to +12.6 mV |
| hyst_slow, every sample | 17.5 to 19.5 mV | 18.5 to 20 mV |
| settle_slow, code 0 without mismatch | +9.41 mV | +6.22 mV |
| settle_slow, normal less compare held twice as long | -23.0 mV | -0.59 mV |

Both columns draw the same samples (`build/sim/s1_ffhot`, `build/sim/s1b_ffhot`, `build/sim/m1_ffhot`). The fast-mode threshold bench at ff_hot gives +10.3 mV at code 0 (`build/sim/base_thr_fast_ffhot`), and the change does not reach fast mode. At slow_cold the slow threshold bench gives -4.1 to +0.4 mV over every code with the new timing (`build/sim/m1_thr_slow_sc`).

## Benches

The slow threshold and settle benches hold the burst oscillator and run it once before the search at 0.90 V, the rail of code 0, where its period is the longest of all the taps. They take the compare from its high phase and the next auto-zero from its period, as the logic does. At the top code's rail the real high phase is shorter, and the 40 ns case above shows that the chain has settled there too. The comparator bench's slow mode compares for 50 ns, the shortest high phase found, and holds compare for 160 ns past the strobe.

## What remains at ff and 125 C

The oscillator's enable in these benches first rose with the operating point, and a ring enabled there sits at its balance point and starts when the solver lets it. In the clean-clone CI run of 1989045 five of eight samples at slow_hot found no third rising edge within 1.5 us, so `thr_slow` gave no figure there. The enable now rises at 10 ns and the timing run lasts 2 us, and all eight samples at slow_hot gave -1.25 to +3.25 mV at code 0 (`build/sim/m2_thr_slow_sh`).

With the slow-mode share of the stage 2 release delay drained into `t2` (note on the release delay node kicked at the edges of a burst), the clean-clone CI run of 4657bc6 gave at ff_hot a slow code-0 mean + 3 sigma of +19.8 mV in place of +12.6 mV, with the same samples, and `settle_slow` +9.03 mV and -0.97 mV in place of +6.22 mV and -0.59 mV. That change only moves stage 2's release in slow mode by about 1.5 ns, so the slow-mode decision at this corner still depends on that timing. A probe at 0.909 V without mismatch (`build/probe/t2`, plain ngspice, schematic) shows why. Stage 1 is released at 661 ns and stage 2 at about 665 ns, while stage 1's output still swings between 102 and 141 mV. In the same span the VREF gates have opened and the bottom plates float until the plates are driven at 667 ns. Segments 1 and 8 fall by about 1.5 mV/ns in that gap and the top plate follows by about 0.3 mV/ns, so stage 2 stores a moving output. Delaying stage 2 in slow mode made it worse, since the plates float longer (about 14 and 38 fF switched onto `t2` in slow mode, in probes only). Not mended. The reroute was taken back, and the clean-clone CI run of 380da60 gives the slow code-0 mean + 3 sigma at ff_hot as +12.6 mV again, with every row at ff_hot met. The floating plates and the timing of stage 2's release in slow mode at hot fast corners stay open as a fault of their own.
