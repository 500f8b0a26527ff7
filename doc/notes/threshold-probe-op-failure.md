# Threshold probe whose operating point fails

In the clean-clone CI run of commit daa7573, sample 5 of `thr_fast` at slow_cold ended its search after six probes. The sixth probe's operating point did not converge ("Transient op failed, timestep too small ... initial timepoint: trouble with node vdd"), so the transient never started. The search then read no decision, ended and printed no figure, as it must. Sample 3 of `thr_slow` at slow_cold failed the same way.

The search then cleared the probe's end time before each transient, so a failed operating point was run once more on half the longest step like a stopped probe. In a rerun of `thr_fast` at slow_cold the probe at 0.8905 V failed on its first attempt and converged on the second, but signoff still voids that run, because any ngspice error in its log does.

## Cause

Every probe's log showed the direct Newton iteration of the operating point failing, after its full iteration limit, and dynamic gmin stepping then finding the point. Where dynamic gmin stepping also failed, true gmin stepping and source stepping failed after it, and so did the transient operating point. The probes run at reltol 1e-5, which tightens the operating point's convergence test as well.

## Fix

The threshold search sets `noopiter`, which skips the direct Newton iteration and starts with gmin stepping. Operating points of the probe deck at tap 0, rails from 0.86 to 1.10 V in 2 mV steps, samples 3 and 5 at slow_cold, fast mode (ngspice on the decks that `signoff sim thr_fast --corner slow_cold` wrote, schematic):

| Setting | Operating points | Failed |
|---|---|---|
| as before | 59 | 4 |
| `noopiter` | 242 | 0 |
| `itl1=500 gminsteps=20` | 12 | 2 |

The same sweep in slow mode (headers off, sample 3) and at tap 8 (rails 0.96 to 1.20 V, sample 5 in fast mode and sample 3 in slow mode) found no failure with `noopiter`: 121, 120 and 120 operating points. In slow mode at tap 0 without it, 16 of 121 needed more than dynamic gmin stepping and none failed.

The failing probe at 0.8905 V converged with `noopiter`. It also made each probe cheaper, because the failed Newton attempt had cost more than the transient's start. One fast probe (sample 5, 0.895 V) took 13.3 s of CPU against 21.8 s, and three slow probes (sample 3 at 0.899, 0.901 and 0.903 V) 10.3 to 11.1 s against 17.7 to 20.7 s, with the same decisions.

Full searches of samples 2 and 5 at slow_cold with `noopiter` and the windows that follow the trend of the last two taps (33 probes each, against 42 and 36) gave every code's error and hysteresis within 0.5 mV of the CI rerun's figures, for example code 0 at -13.75 mV (both) and -9.25 mV (against -9.75 mV).
