Reset on a 1 ms ramp, slow mode, code 0, logic in d_cosim

.include $ROOT/spice/headsag.sp

vsup sup 0 pwl(0 0 1m {vdd})
vclk clk_src 0 pulse(0 1.4 10u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 dc 0
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc
* Trapezoidal integration here: with gear the end of a slow-mode burst stopped ngspice at
* slow_hot (see the note on the d_cosim output).
.option method=trap

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(half) v(rst_n) v(xdut.por_n) v(xdut.az)

.control
set num_threads=1
tran 50n 1m 0 500n
let t_stop = 1m
.include $ROOT/benches/reset_measure.inc
.endc
.end
