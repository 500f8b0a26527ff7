Droop latency, slow mode, code 0, logic in d_cosim

.include $ROOT/spice/headsag.sp

* The droop to 0.85 V comes 3 us after the clock edge at 37.5 us, after that edge's burst at
* every corner, so the next burst is the first to see it.
vsup sup 0 pwl(0 0 1u {vdd} 40.5176u {vdd} 40.5186u 0.85)
.include $ROOT/benches/slow_clock.inc
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(flag) v(rst_n)

.control
set num_threads=1
tran 20n 130.5u
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let released = 0
let flag_before = 1
let flagged = 1
let flag_end = 0
let released_end = 0
meas tran released find v(rst_n) at=40.5u
meas tran flag_before max v(flag) from=7.1u to=40.5u
* The last rise counts, and flag and rst_n must both be high at the end, so a glitch of the
* output buffer on the droop or a reset by the power-on reset is not taken for a flag.
meas tran flagged when v(flag)=0.425 rise=last td=40.5176u
meas tran flag_end find v(flag) at=130.4u
meas tran released_end find v(rst_n) at=130.4u
let latency_us = (flagged - 40.5176u) * 1e6
if flag_end < 0.425
  echo "flag not high at the end"
  let latency_us = 1e6
end
if released_end < 0.425
  echo "rst_n asserted after the droop"
  let latency_us = 1e6
end
if released < 0.5
  echo "rst_n not released before the droop"
  let latency_us = 1e6
end
if flag_before > 0.5
  echo "flag high in slow mode before the droop"
  let latency_us = 1e6
end
* a transient that stopped early fails the row
if t_last < 130.5u * 0.999
  echo "transient stopped at $&t_last s"
  let latency_us = 1e6
end
print latency_us
.endc
.end
