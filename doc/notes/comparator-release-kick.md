# Stage 1 output kicked at switch release

When the stage 1 auto-zero switch opened, the stage 1 output dropped about 80 mV and recovered only after stage 2 had been released, so stage 2 stored the kick as signal. That was about 7 mV of rail offset toward a trip and a 13 ns resolution time. A half-size dummy on the output side of the switch, in addition to the one on the top plate, removed it (comparator block bench).
