# POR released early on fast ramps

The first POR's long bleeder device coupled its channel charge into the sense node, which rose to 1.03 V at a 0.31 V rail and released por_n at 0.37 V. A 0.5 pF capacitor on the sense node fixed it. That capacitor then held the sense node up during fast dips, because the NMOS diode blocks reverse current. A discharge device that fires when the rail falls a threshold below the delay node fixed that.
