Reset on a 10 us ramp, fast mode, code 0, logic in d_cosim

.include $ROOT/spice/headsag.sp

* The run goes on 6 us after the ramp, because the power-on reset releases up to 6 us after the
* rail reaches its level at the slow corners.
vsup sup 0 pwl(0 0 10u {vdd})
vclk clk_src 0 pulse(0 1.4 0 100p 100p 19.9n 40n)
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(half) v(rst_n) v(xdut.por_n) v(xdut.cmp)

.control
set num_threads=1
tran 2n 16u
.include $ROOT/benches/reset_measure.inc
.endc
.end
