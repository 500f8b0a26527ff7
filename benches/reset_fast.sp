Reset on a 10 us ramp, fast mode, code 0, logic in d_cosim

.include $ROOT/spice/headsag.sp

* The run goes on 6 us after the ramp, because the power-on reset releases up to 6 us after the
* rail reaches its level at the slow corners.
vsup sup 0 pwl(0 0 10u {vdd})
* The bench's clock stops once rst_n rises, since nothing after the release is checked here
* and conversions cost most of the run. The stop is armed at 5 us, when the rail is above 0.5 V
* at every corner: below the logic's input threshold no clock edge has yet reset the logic, so
* rst_n can be undefined there. A kit AND-OR-invert gives the gated clock real edges.
vclk clk_n_src 0 pulse(1.4 0 0 100p 100p 19.9n 40n)
varm arm_src 0 pwl(0 0 5u 0 5.001u 1.4)
xgate clk_src rst_n arm_src clk_n_src bench_vdd 0 sg13g2_a21oi_1
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(half) v(rst_n) v(xdut.por_n) v(xdut.az)

.control
set num_threads=1
tran 2n 16u
let t_stop = 16u
.include $ROOT/benches/reset_measure.inc
.endc
.end
