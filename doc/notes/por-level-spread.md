# POR level set by two thresholds

The first POR sensed the rail through an NMOS diode and a PMOS in series, both 0.15 um wide. Its level was the sum of two narrow-device thresholds and spread from 0.51 V (fast_cold) to 0.945 V (slow_cold). At slow_cold it would reset the monitor during every droop to 0.85 V. Devices 1 um wide and a gate-off leakage bleeder, which draws more when hot and at a fast process, brought the assert level to 0.54 V at typical and fast_cold and 0.78 V at slow_cold (plain ngspice runs of the POR bench). The architecture's window of 0.6 to 0.8 V is still missed at typical and fast_cold, and the hysteresis is only 1.3 mV at slow_cold.
