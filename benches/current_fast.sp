Supply current, fast mode, code 3, gate-level logic

.include $ROOT/spice/headsag_gates.sp

* 1 us ramp, released by 5.3 us at every corner, then ten conversions averaged
vsup sup 0 pwl(0 0 1u {vdd})
vclk clk_src 0 pulse(0 1.4 0 100p 100p 19.9n 40n)
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag_gates
.save v(rst_n) i(vsup)

.control
set num_threads=1
tran 2n 5.8u
meas tran released find v(rst_n) at=5.4u
meas tran supply avg i(vsup) from=5.4u to=5.8u
let idd_ua = -supply * 1e6
if released < 0.6
  echo "rst_n not released before the window"
  let idd_ua = 1e6
end
print idd_ua
.endc
.end
