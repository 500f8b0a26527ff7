# Comparator output hold after az rises

At fast_cold and 1.32 V the comparator closed its auto-zero switches 0.83 ns after az rose, which is less than the 1 ns that the latch needs on the same edge. The inverters of the close delay were lengthened from L = 1.5 um to 1.8 um, which gives 1.08 ns there and more at every other corner.
