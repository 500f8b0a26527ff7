# Conversions after the release in the fast reset bench

`reset_fast` runs 6 us past its 10 us ramp, because the power-on reset releases up to 6 us after the rail reaches its level at the slow corners. At typ `rst_n` rose at 9.6 us, and the clock ran on to 16 us, so about 160 conversions followed that no figure reads. That run took 1145 CPU-seconds (signoff sim at typ, schematic, logic in d_cosim, with other runs on the machine).

The bench's clock now stops once `rst_n` rises. A first try gated the clock with a kit NOR of `rst_n` alone. At slow_cold the clock then never reached the logic: below the logic's 0.45 V input threshold no clock edge has reset it, `rst_n` is undefined and its kit buffer drives it to the rail, so the gate closed at once. The stop is now armed at 5 us, where the rail is above 0.5 V at every corner and clock edges have reset the logic, through a kit AND-OR-invert.

The same undefined `rst_n` crossed half the rail 1 ns after the rail passed 0.3 V at slow_cold, and the reset measurement took that crossing for the release, which left no confirmation in its window. The release now counts from 0.7 V, where the held check starts (test with a crossing at 0.48 V).

With both changes `reset_fast` at slow_cold gave held 1 and 2 confirmations, `por_n` clear at 13.47 us and `rst_n` released at 13.84 us, in 408 CPU-seconds (signoff sim, schematic).
