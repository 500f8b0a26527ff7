# Oscillator period spread

With the comparator's slow headers (0.2/8 um) the ring's period at slow_hot and 0.88 V is about 2.9 times its typical period, because the header current falls with the rail and the process as the comparator's does. The stage loads were sized for 493 ns there, which gives 170 ns at typical rather than 200 ns (oscillator bench, schematic). The ring draws 4.9 uA while running at typical, about 0.16 uA averaged over a 32.768 kHz period.
