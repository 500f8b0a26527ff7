# Output latch stops ngspice near threshold

Most threshold searches stop with "timestep too small" at a node named as the rail, late in a compare phase or at a strobe. The stop persisted with every solver setting tried and with plain resistors in place of the switches' rppd. It went away when the out_latch was replaced by a behavioural stand-in, and also when only its kit flip-flop (sg13g2_dfrbp_1) was replaced by an XSPICE flip-flop behind a bridge. The pseudo-NMOS input stage was kept in that run. Near threshold the comparator is barely resolved at the strobe, so the flip-flop captures a level near its switching point and its regeneration stalls the solver. Two inverters between the input stage and the flip-flop only delayed the stop. With the XSPICE flip-flop the continuous search at typical gave errors of -9.1 to -2.4 mV and hysteresis of 18.9 to 23.4 mV (diagnostic run, schematic, not a sign-off figure). The fix is a latch of the project's own that regenerates from a small input, which is not built yet, so the threshold rows stay pending.
