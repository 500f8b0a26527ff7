# Latch setup time at a low rail

At slow_cold and 0.88 V the latch missed a capture when its input changed only 2.4 ns before the strobe. This is the setup time of the kit flip-flop inside out_latch at that rail. The comparator resolves in 6.6 ns there, so a 20 ns compare phase still leaves margin. Benches that strobe earlier than the logic does must leave at least 3 ns.
