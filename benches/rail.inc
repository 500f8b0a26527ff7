* Rail of every bench around the monitor: 1 Ohm source and the tile's own decoupling
rsup sup vdd 1
cdecap vdd 0 1n
