# POR fires on a fast droop at fast_cold

`droop_slow` at fast_cold drops the rail from 1.32 V to 0.85 V in 1 ns, 34 us after the power-on reset released. `flag` rose 57 ns later and `rst_n` was low at the end of the run, so the monitor had been reset rather than flagging the droop (bench run alone, schematic, logic in d_cosim). A burst cannot decide that fast, and no clock edge came in between. The POR's dip kick turns on when the rail falls a PMOS threshold below the delay node, which is charged to the full rail by then, and a 470 mV step is enough at fast_cold. At the other corners the same droop starts from 1.08 V, and `droop_slow` gave 88.6 us with `rst_n` still high. `droop_fast` at fast_cold comes 5 us after the release, with the delay node still charging, and flagged in 122.9 ns.

A droop to 0.85 V is inside the range in which the monitor must work, so the kick must not fire there. The kick now only enables a decision on the rail's own level, which leaves `por_n` high on this droop at every corner in `por_block` (note on POR dip detection). With it `droop_slow` gave 88.6 us at every corner, fast_cold included, with `rst_n` high at the end (CI run of 9903b39, schematic).

Before this run the bench took the first rise of `flag` after the droop, so the first CI run of this work printed 0.057 us at fast_cold and counted the row as met there. The bench now takes the last rise and requires `flag` and `rst_n` both high at the end.
