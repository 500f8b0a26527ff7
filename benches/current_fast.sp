Supply current, fast mode, code 3, gate-level logic

.include $ROOT/spice/headsag_gates.sp

* 1 us ramp, rst_n released about 0.4 us after the clock starts, then ten conversions averaged
vsup sup 0 pwl(0 0 1u {vdd})
* The clock starts at 6.2 us, once the power-on reset has released at every corner, because
* 25 MHz edges on the gate-level logic during the ramp cost most of the run and test nothing here.
vclk clk_src 0 pulse(0 1.4 6.2u 100p 100p 19.9n 40n)
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag_gates
.save v(rst_n) i(vsup)

.control
set num_threads=1
* 0.5 ns longest step. On 2 ns steps ngspice stopped on the gate netlist at slow_cold and in
* the ss run, where no shorter step then converged (note on floating stack nodes).
tran 2n 7.2u 0 0.5n
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let released = 0
let supply = -1
meas tran released find v(rst_n) at=6.8u
meas tran supply avg i(vsup) from=6.8u to=7.2u
let idd_ua = -supply * 1e6
if released < 0.6
  echo "rst_n not released before the window"
  let idd_ua = 1e6
end
* a transient that stopped early fails the row
if t_last < 7.2u * 0.999
  echo "transient stopped at $&t_last s"
  let idd_ua = 1e6
end
print idd_ua
.endc
.end
