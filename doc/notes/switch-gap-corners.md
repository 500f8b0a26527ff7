# Non-overlap against delay at the slow corners

With 15.6 kOhm gap resistors the break-before-make gap at fast_cold was 0.35 ns. At 31 kOhm it is 0.506 ns, but at slow_cold and 0.85 V the gap between VREF off and drive on grows to about 2.5 ns, because the sense inverters and the drivers set it there rather than the RC. VREF off at fast_cold and 1.32 V is 1.25 ns, 0.65 ns after the comparator's last stage releases, which is less than the 1.5 ns aimed at.
