# Weak VREF gates in the reference loop

At slow_cold the array bench measured a threshold error of -8 to -9.6 mV. The VREF transmission gates, the 5 kOhm reference resistor and the array form a loop that did not settle within one auto-zero phase. Doubling the VREF PMOS widths brought the error to -5.1 to -5.6 mV. Tripling them made typical worse, because more channel charge is drawn from vref at each reconnection.
