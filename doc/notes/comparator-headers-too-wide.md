# Comparator headers four times too wide

The first cut of the comparator drew 82 uA in fast mode at typical, because the header widths were taken from a misread characterisation. The headers were resized to 1.3/4 um (stage 1) and 0.65/4 um (stages 2 and 3), which gives 10 uA and 5 uA at typical. This also lowered the first stage's trip point at slow_cold and 0.88 V from 0.39 V to about 0.31 V. Found in the comparator block bench.
