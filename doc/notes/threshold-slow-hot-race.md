# Marginal decisions at slow_hot

In the clean-clone CI run of commit 682d714, samples 5 and 8 of `thr_fast` at slow_hot tripped far above their thresholds at the lowest codes: sample 8 at +31.75, +22.25 and +12.75 mV for codes 0 to 2 and about -9 mV from code 3 on, with hysteresis of 10.5 mV and -2.5 mV at codes 1 and 2. The other six samples lay between -20.25 and -14.75 mV at code 0. In the CI run of commit daa7573 all eight lay between -20.2 and -4.6 mV.

Single probes of sample 8 at slow_hot, tap 0, on the deck that CI wrote (ngspice, schematic):

| Rail | Segment selects and `por_n` | Decision |
|---|---|---|
| 0.915 V | levels behind 3 kOhm, as in that run | trip |
| 0.915 V | kit buffers, as before | clear |
| 0.890 V | levels behind 3 kOhm | trip |
| 0.890 V | kit buffers | clear |
| 0.890 V | buffer on `por_n` only, or on the selects only | clear |

The waveforms of the two 0.890 V probes agree within a few millivolts until the strobe. In the read compare the comparator's output fell to 0.05 V and then rose again, to 0.14 V and 0.12 V by the strobe at 80 ns, and the latch's input node `sense` stood at 0.53 and 0.58 V, near half the 0.89 V rail, as the StrongARM stage decided. Auto-zero starts on the same edge and pulls the comparator's output back towards its auto-zero level while the stage decides. One probe then latched a trip and the other a clear.

The decision at slow_hot is therefore marginal for this sample: the comparator's output does not hold its level through the compare, and the latch samples it in a race with the start of auto-zero. How the bench drives the static lines only tipped that race. The cause of the drifting output, leakage at 125 C on the comparator's coupled nodes being the first suspect, and the timing of `strobe` against `az` are not traced yet. The threshold rows at slow_hot stay pending with these figures.
