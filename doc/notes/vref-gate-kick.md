# VREF gate turn-off lifts the floating plates

When the VREF PMOS gates open, their channel charge lifts the floating bottom plates and the top plate by 85 to 114 mV for 0.06 ns (fast_cold) to 0.3 ns (slow_cold, 0.85 V), because only small parasitic capacitance holds the plates. Half-size PMOS dummies on every plate cancel it, but they switch one inverter later than the gates. The comparator now decides correctly at 0.85 V in spite of the kick (threshold search at typ, slow_hot and slow_cold). Driving the dummies in step with the VREF gates would remove the kick.

## Dummies in step, and a reservoir

The VREF gates now open only after the comparator is released, and their dummies are driven from a pass gate in step with the gates. A kick that stays on the floating plates until the drive is still a transient that the released chain must ride out, so its size was measured just before the drive (code 0, rail 0.897 V, schematic, plain ngspice on the thr_fast decks). With half-size dummies and no reservoir the top plate rose 12 mV at slow_hot: the reference side of each gate sits behind only the source's 5 kOhm, rose 150 mV, and sent more than half of the channel charge to the plates. With a 100 fF reservoir on VREF and dummies of 0.53 of their gates the top plate moved -1.2, +0.7, -3.8 and -2.1 mV at typ, slow_hot, slow_cold and fast_cold, and with 0.55 of their gates -4.4, -2.6, -6.5 and -5.5 mV. The dummies are 0.52 of their gates, chosen from those two runs and not run on their own in this measurement. The kick moves by about 18 mV for each 0.1 of the ratio, so the ratio is given to two decimals.

## Opened with stage 1's release

With the dummies in step and the reservoir, the net kick on the top plate is about 2 mV. The VREF gates now open with stage 1's release again, so stages 2 and 3 store stage 1's output with the kick in it, and the plates are driven once stage 3 is free. The kick then returns as a fixed offset of its own size when the plates are driven, where opened after the release it drove a chain that was already free. At slow_cold that ride-out was 1.3 mV of `settle_long` (note on the bias line kicked in compare). The offset shows in `settle_c0` (-4.4 mV of rail at slow_cold, `signoff sim`, schematic) and is not trimmed.
