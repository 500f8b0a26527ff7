# VREF gate turn-off lifts the floating plates

When the VREF PMOS gates open, their channel charge lifts the floating bottom plates and the top plate by 85 to 114 mV for 0.06 ns (fast_cold) to 0.3 ns (slow_cold, 0.85 V), because only small parasitic capacitance holds the plates. Half-size PMOS dummies on every plate cancel it, but they switch one inverter later than the gates. The comparator now decides correctly at 0.85 V in spite of the kick (threshold search at typ, slow_hot and slow_cold). Driving the dummies in step with the VREF gates would remove the kick.
