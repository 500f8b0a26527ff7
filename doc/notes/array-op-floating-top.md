# Operating point of the array with the top plate floating

The array bench first started with az low, so the top plate had no DC path, the operating point failed and ngspice fell back to a transient operating point. Benches now start in auto-zero, where the top plate is tied to the first stage through its switch.
