# Auto-zero after a compare far from threshold

The comparator block bench now drives the real switches and array at code 0, with the reference through the bench's 5 kOhm, and sets the rail 50 mV below or above the threshold by moving VREF halfway through each compare. Its first stand-in had driven a lone capacitor through 1 kOhm.

At the start of each auto-zero the plates return from VDD and VSS to VREF and hand the reference a charge of C_A·VDD − C_sum·VREF, about 17 fC for 50 mV of overdrive. The reference then recovers through 5 kOhm, and the array sits between that source and stage 1's auto-zero loop, whose switch resistance is in series. With the 2 um by 1 um switch of the first cut the time constant was about 7 ns at slow_hot, so one auto-zero left the first stage 5.3 mV from balance (typ 1.8 mV). Near threshold the returned charge vanishes, which is why the threshold benches do not see it.

Attempts on the figure of the comparator block bench (auto-zero error after one phase, limit 1 mV, schematic, `signoff sim` at each corner):

| AZ switch | Stage 1 input | typ | slow_hot | slow_cold |
|---|---|---|---|---|
| 2 um by 1 um | 8 um by 0.5 um | 1.76 | 5.31 | no figure, operating point failed |
| 4 um by 1 um | 8 um by 0.5 um | 0.91 | 2.71 | 3.15 |
| 8 um by 1 um | 12 um by 0.5 um, shorter close delay | 0.28 | 0.79 | 0.95 |
| 4 um by 0.5 um | 12 um by 0.5 um | not run | 0.94 | 1.48 |
| 6 um by 0.5 um | 12 um by 0.5 um | not run | 0.59 | 0.91 |

The wider input lowers stage 1's trip point at slow_cold (0.338 V against 0.380 V for 8 um at 0.88 V), which gives the switch more overdrive. The 8 um by 1 um switch met the row but slowed stage 1's release (note on a sequenced release of the comparator chain), so the 6 um by 0.5 um switch was kept. The close delay was shortened from 1.8 um to 1.2 um devices, which starts auto-zero about 1 ns earlier at the slow corners.
