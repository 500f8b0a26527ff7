# Skew between the base and the fixed part

The top plate moves about 1 mV for each picosecond of skew between the base reaching VDD and the fixed part reaching VSS. A 0.6/1.2 um pass gate in the base branch put the base 53 ps early (+42/-50 mV), and 0.3/0.6 um put the fixed part 92 to 110 ps early (-105 to -133 mV). A 0.5/1.0 um pass gate against one inverter gives 4 to 7 ps. At low rails the fixed part's NMOS starts saturated with 0.6 V across it and lagged the base, so the plate switches were sized together (base PMOS 4 um, fixed NMOS 1.6 um), which keeps the excursion within 18 mV.
