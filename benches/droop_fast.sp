Droop latency, fast mode, code 0, gate-level logic

.include $ROOT/spice/headsag_gates.sp

* event times
* The power-on reset releases last at slow_cold (7.2 us on this rail). Without a clock, ngspice
* stopped on the gate netlist 4 ns after that release, so the clock starts at 6.2 us, before it.
* Edges on the gate-level logic during the ramp would cost much of the run and test nothing. The
* droop comes 2 ns before the 63rd strobe, more than 1 us after rst_n releases at slow_cold.
.param t_clk = 6.2u
.param t_droop = {t_clk + 63 * 40n - 2n}
.param t_end = {t_droop + 262n}

* 1 us ramp to the corner rail, then a 1 ns droop to 0.85 V
vsup sup 0 pwl(0 0 1u {vdd} {t_droop} {vdd} {t_droop + 1n} 0.85)
vclk clk_src 0 pulse(0 1.4 {t_clk} 100p 100p 19.9n 40n)
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 0
vthr0 thr0_src 0 dc 0

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag_gates
.save v(vdd) v(flag) v(rst_n) v(xdut.por_n)
.csparam t_droop = {t_droop}
.csparam t_end = {t_end}

.control
set num_threads=1
* 0.5 ns longest step. On 2 ns steps ngspice stopped on the gate netlist at slow_cold and in
* the ss run, where no shorter step then converged (note on floating stack nodes).
tran 2n $&t_end 0 0.5n
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let flagged = 1
let released = 0
let flag_before = 1
let released_end = 0
let t_before = t_droop - 8n
let t_after = t_end - 10n
meas tran released find v(rst_n) at=$&t_before
meas tran flag_before find v(flag) at=$&t_before
meas tran flagged when v(flag)=0.425 rise=1 td=$&t_droop
meas tran released_end find v(rst_n) at=$&t_after
let latency_ns = (flagged - t_droop) * 1e9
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
if t_last < t_end * 0.999
  echo "transient stopped at $&t_last s"
  let latency_ns = 1e6
end
print latency_ns
.endc
.end
