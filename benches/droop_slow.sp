Droop latency, slow mode, code 0, gate-level logic

.include $ROOT/spice/headsag_gates.sp

* Power-up in fast mode, slow mode from 5.5 us with clock edges from 5.6 us. The droop to 0.85 V
* comes 3 us after the clock edge at 36.1 us, after that edge's burst at every corner, so the
* next burst is the first to see it.
vsup sup 0 pwl(0 0 1u {vdd} 39.1176u {vdd} 39.1186u 0.85)
vclk_fast clk_fast 0 pulse(0 1.4 0 100p 100p 19.9n 40n)
vclk_slow clk_slow 0 pulse(0 1.4 5.6u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 1.4 5.505u 1.4 5.5051u 0)
bclk clk_src 0 v = v(mode_src) > 0.7 ? v(clk_fast) : v(clk_slow)
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag_gates
.save v(vdd) v(flag) v(rst_n)

.control
set num_threads=1
tran 20n 129u
meas tran released find v(rst_n) at=39.1u
meas tran flag_before max v(flag) from=5.7u to=39.1u
meas tran flagged when v(flag)=0.425 rise=1 td=39.1176u
let latency_us = (flagged - 39.1176u) * 1e6
if released < 0.5
  echo "rst_n not released before the droop"
  let latency_us = 1e6
end
if flag_before > 0.5
  echo "flag high in slow mode before the droop"
  let latency_us = 1e6
end
print latency_us
.endc
.end
