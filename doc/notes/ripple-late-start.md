# Ripple started late in the ripple bench

To save run time, the ripple bench once started its ripple at 7.1 us, just before its clock, in place of at 0. Before 7.1 us the ripple source then sat at its low level, so the rail stood at 0.95 V instead of carrying the ripple around 0.97 V.

In the clean-clone CI run of commit 682d714 the four ripple runs took 78.9 minutes in all, against 89 in the CI run of commit daa7573 with the ripple from 0, so the ripple before the clock had cost little. At slow_cold `rst_n` was still low and `flag` still high at the start of the window at 7.7 us, and the bench counted both as false flags (2). Typ, slow_hot and fast_cold gave 0. Why the release came later on the lower rail was not traced. The ripple starts at 0 again, as in the deck that had met the row at every corner.

With the ripple from 0 again, `ripple` gave 0 false flags at every corner, with `rst_n` released at the window's start (signoff sim at each corner, schematic).
