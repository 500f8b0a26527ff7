# POR output glitch at a low rail

At slow_cold on the 10 us ramp, por_n reached 0.235 V at a 0.395 V rail, because the Schmitt output lags in subthreshold. Small capacitors from vdd to the Schmitt output and from por_n to VSS, and a pull-down stronger than the pull-up, hold it low.
