# Long PMOS chains swing below VSS on fast rail edges

The POR's sensor (a 33 um and a 133 um PMOS in series) and its cap copy (ten 55 um segments) have series nodes that only the long channels reach. On a fast rail edge these nodes swing far outside the rails in simulation. The POR alone on the function bench's 1 us power-up ramp at typ (`build/sim/p0_por_ramp`, plain ngspice, gear, schematic) took `copy_1` to -3.85 V at 480 ns and `sense_top` to -3.23 V, and the swing then moved down the chain one node after another (`copy_2` -4.02 V at 1.0 us, `copy_3` -3.34 V at 1.6 us). A single 0.5 by 55 um PMOS with its gate at VSS, its source and n-well on the same ramp and 1 fF on its drain (`build/sim/p1_pmos`) took its drain to -4.27 V. A 5 um device in the same place stayed at 0 V or above. The kit's non-quasi-static model (`rfmode=1`) still gave -3.08 V.

As the rail rises the channel inverts, and the model draws part of the channel's charge through the drain. A series node has almost no capacitance of its own, so that share of the charge moves it by volts. We think these swings are a fault of the model's charge partition rather than of the circuit, since in silicon the end of the channel at a node that low would be off and would draw no more charge. This was not checked against another model. They still matter here, since ngspice must follow them.

The same POR alone at slow_cold, on a rail back from a 5 us dip to 0.5 V in 100 ns (`build/sim/p0_por_ramp/ramp2.sp`), took `copy_1` to -4.22 V and stopped ngspice 6 ns after the rail was back ("timestep too small", trouble at `hold`). The function bench at slow_cold, once its fast spans started after the POR's release, stopped at the same point of its own rail (115.671 us, 11 ns after the rail is back from the 0.5 V dip, `build/sim/f6_slow_cold`), after every check before it had passed. The function bench with the comparator's slow-mode bias of the note on slow-mode bias against hot leakage stopped on the power-up ramp at typ (343 ns), where the same swing was seen in its saved nodes. The other whole-monitor stops on fast rail edges (the function bench at fast_cold on the fall into the 0.4 V dip) were not traced to it.

Not mended yet. A mend must keep the sensor's and the copy's currents and must not rely on the swing. Fewer series nodes (the sensor and the copy each one device in place of segments in series) or a capacitance on each series node to the rail that carries the channel's charge are the first candidates. The copy was segmented for rail ripple (note on the POR lift capped by a copy of the sensor), so either mend has to be checked again with the ripple case.
