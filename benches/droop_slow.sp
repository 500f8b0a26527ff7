Droop latency, slow mode, code 0, logic in d_cosim

.include $ROOT/spice/headsag.sp

* event times
* Fast mode starts once the power-on reset has released at every corner, with 1 us to spare at
* slow_cold, where it releases last (7.2 us on this rail). The droop to 0.85 V comes 3 us after
* the second slow clock edge, after that edge's burst at every corner, so the next burst is the
* first to see it. The run ends 1.43 us after the fourth slow edge from the droop.
.param t_fast = 8.4u
.param t_droop = {t_fast + 0.8u + 30.5176u + 3u}
.param t_end = {t_droop + 89.9824u}

vsup sup 0 pwl(0 0 1u {vdd} {t_droop} {vdd} {t_droop + 1n} 0.85)
.include $ROOT/benches/slow_clock.inc
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(flag) v(rst_n)
.csparam t_slow = {t_slow}
.csparam t_droop = {t_droop}
.csparam t_end = {t_end}

.control
set num_threads=1
* 10 ns longest step. On the 20 ns print step ngspice stopped at slow_hot 150 ns after the end
* of the burst that follows the droop, with every node inside the rails, and ran through with
* 10 ns (note on start times of the whole-monitor benches).
tran 20n $&t_end 0 10n
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let released = 0
let flag_before = 1
let flagged = 1
let flag_end = 0
let released_end = 0
let t_before = t_droop - 17.6n
let t_quiet = t_slow + 0.1u
let t_after = t_end - 0.1u
meas tran released find v(rst_n) at=$&t_before
meas tran flag_before max v(flag) from=$&t_quiet to=$&t_before
* The last rise counts, and flag and rst_n must both be high at the end, so a glitch of the
* output buffer on the droop or a reset by the power-on reset is not taken for a flag.
meas tran flagged when v(flag)=0.425 rise=last td=$&t_droop
meas tran flag_end find v(flag) at=$&t_after
meas tran released_end find v(rst_n) at=$&t_after
let latency_us = (flagged - t_droop) * 1e6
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
if t_last < t_end * 0.999
  echo "transient stopped at $&t_last s"
  let latency_us = 1e6
end
print latency_us
.endc
.end
