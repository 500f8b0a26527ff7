Supply current, slow mode, code 3, logic in d_cosim

.include $ROOT/spice/headsag.sp

* Averaged over one whole 32.768 kHz period in slow mode
vsup sup 0 pwl(0 0 1u {vdd})
* At 1.2 V and 27 C the power-on reset has released by 6.2 us at every process corner.
.param t_fast = 6.2u
.include $ROOT/benches/slow_clock.inc
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(rst_n) i(vsup)

.control
set num_threads=1
tran 20n 68.1u
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let released = 0
let supply = -1
meas tran released find v(rst_n) at=37.4u
meas tran supply avg i(vsup) from=37.5u to=68.0176u
let idd_ua = -supply * 1e6
if released < 0.6
  echo "rst_n not released before the window"
  let idd_ua = 1e6
end
* a transient that stopped early fails the row
if t_last < 68.1u * 0.999
  echo "transient stopped at $&t_last s"
  let idd_ua = 1e6
end
print idd_ua
.endc
.end
