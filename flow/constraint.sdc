# Timing of the conversion control, fast and slow mode in one set
source /opt/signoff/sdc.tcl

set clk_period 40
set osc_period 100

# clocks
create_clock -name clk -period $clk_period [get_ports clk]

# The ring runs near 170 ns at typical and faster at fast_cold, where no period is recorded, so it is
# timed at 100 ns.
create_clock -name osc -period $osc_period [get_ports osc]

# analog drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# 5% derate at every corner
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# ports against the mean clock arrival
set inputs [get_ports {fast thr[*] por_n trip}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 10 $inputs
set_input_delay {*}$outside -min 0.2 $inputs
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The burst handshake holds the request steady for the whole burst and the oscillator stops once the
# acknowledge follows it, so a crossing between clk and osc keeps only a bound of one clk phase.
set_max_delay 20 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks osc]
set_max_delay 20 -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk]
