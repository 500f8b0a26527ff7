Droop latency, fast mode, code 0, gate-level logic

.include $ROOT/spice/headsag_gates.sp

* 1 us ramp to the corner rail, then a 1 ns droop to 0.85 V, 2 ns before a strobe
vsup sup 0 pwl(0 0 1u {vdd} 6.838u {vdd} 6.839u 0.85)
* The clock starts at 6.2 us, once the power-on reset has released at every corner, because
* 25 MHz edges on the gate-level logic during the ramp cost most of the run and test nothing here.
vclk clk_src 0 pulse(0 1.4 6.2u 100p 100p 19.9n 40n)
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag_gates
.save v(vdd) v(flag) v(rst_n) v(xdut.por_n)

.control
set num_threads=1
* 0.5 ns longest step. On 2 ns steps ngspice stopped on the gate netlist at slow_cold and in
* the ss run, where no shorter step then converged (note on floating stack nodes).
tran 2n 7.1u 0 0.5n
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let flagged = 1
let released = 0
let flag_before = 1
let released_end = 0
meas tran released find v(rst_n) at=6.83u
meas tran flag_before find v(flag) at=6.83u
meas tran flagged when v(flag)=0.425 rise=1 td=6.838u
meas tran released_end find v(rst_n) at=7.09u
let latency_ns = (flagged - 6.838u) * 1e9
if released_end < 0.425
  echo "rst_n asserted after the droop"
  let latency_ns = 1e6
end
if released < 0.5
  echo "rst_n not released before the droop"
  let latency_ns = 1e6
end
if flag_before > 0.5
  echo "flag high before the droop"
  let latency_ns = 1e6
end
* a transient that stopped early fails the row
if t_last < 7.1u * 0.999
  echo "transient stopped at $&t_last s"
  let latency_ns = 1e6
end
print latency_ns
.endc
.end
