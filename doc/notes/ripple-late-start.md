# Ripple started late in the ripple bench

To save run time, the ripple bench once started its ripple at 7.1 us, just before its clock, in place of at 0. Before 7.1 us the ripple source then sat at its low level, so the rail stood at 0.95 V instead of carrying the ripple around 0.97 V.

In the clean-clone CI run of commit 682d714 the four ripple runs took 78.9 minutes in all, against 89 in the CI run of commit daa7573 with the ripple from 0, so the ripple before the clock had cost little. At slow_cold `rst_n` was still low and `flag` still high at the start of the window at 7.7 us, and the bench counted both as false flags (2). Typ, slow_hot and fast_cold gave 0. Why the release came later on the lower rail was not traced. The ripple starts at 0 again, as in the deck that had met the row at every corner.

With the ripple from 0 again, `ripple` gave 0 false flags at every corner, with `rst_n` released at the window's start (signoff sim at each corner, schematic).

## Ripple at the pin, from 0.1 us before the clock

The ripple source had been in series with the rail source, ahead of the 1 Ohm and 1 nF of the tile's decoupling, so the monitor's VDD pin saw the ripple with edges of about 2 ns. The specification puts the 100 ps edges on VDD itself. The ripple now sits between the decoupled rail and the monitor's VDD pin. It starts at 7.1 us, 0.1 us before the first clock edge, and an offset source holds the pin at 0.97 V, the ripple's mean, until then, so the power-on reset sees the same rail level as with the ripple from 0.

With this deck `ripple` gave 0 false flags at typ and at slow_cold, with `rst_n` released and `flag` low at the window's start (signoff sim, schematic). The runs took 31 minutes each, with up to 11 ngspice runs sharing the 8 cores.
