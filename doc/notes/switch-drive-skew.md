# Top-plate excursion from skewed plate drivers

In the threshold search at typical with a 0.85 V rail the comparator read clear, although the top plate ended 28 mV below its auto-zero level. The base plate reached VDD about 3 ns before the fixed part reached VSS, because the base PMOS gate is a heavily loaded node that falls slowly at a low rail. The top plate therefore jumped 110 mV the wrong way before settling, and the comparator could not recover in the rest of the compare phase. The fix starts every plate move together and shortens the delays at low rails.
