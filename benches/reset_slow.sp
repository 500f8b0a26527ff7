Reset on a 1 ms ramp, slow mode, code 0, logic in d_cosim

.include $ROOT/spice/headsag.sp

vsup sup 0 pwl(0 0 1m {vdd})
vclk clk_src 0 pulse(0 1.4 10u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 dc 0
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc
* Damped trapezoidal integration (xmu 0.4). Gear and plain trapezoidal integration both stopped
* ngspice as the burst oscillator finished its last cycle, and plain trapezoidal rang by a few
* millivolts from point to point on the oscillator's enable and output (note on stops at the end
* of a burst).
.option method=trap xmu=0.4

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(half) v(rst_n) v(xdut.por_n) v(xdut.az)

.control
set num_threads=1
tran 50n 1m 0 500n
let t_stop = 1m
.include $ROOT/benches/reset_measure.inc
.endc
.end
