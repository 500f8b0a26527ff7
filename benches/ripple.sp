False flags with 40 mV p-p 97 MHz ripple, 70 mV above the lowest and the highest threshold

.include $ROOT/spice/headsag.sp

* event times
* The clock starts once the power-on reset has released at every corner, with 1 us to spare at
* slow_cold, where it releases last (9.95 us on this lower rail). The window opens 0.5 us after
* the clock, with rst_n released, and holds 100 fast cycles at code 0 on 0.97 V, then 100 at
* code 7 on 1.11 V.
.param t_clk = 11u
.param t_window = {t_clk + 0.5u}
.param t_step = {t_window + 4.01u}
.param t_end = {t_window + 8.12u}

vrail sup 0 pwl(0 0 1u 0.97 {t_step} 0.97 {t_step + 0.1u} 1.11)
* The ripple sits between the decoupled rail and the monitor's VDD pin, so the pin carries it
* with its 100 ps edges, as the specification puts it. It starts 0.1 us before the first clock
* edge, and the offset source holds the pin at the ripple's mean until then.
voffset vdd ripple_m pwl(0 0.02 {t_clk - 0.1u} 0.02 {t_clk - 0.0999u} 0)
vripple ripple_m vdd_pin pulse(-0.02 0.02 {t_clk - 0.1u} 100p 100p 5.0547n 10.3093n)
vclk clk_src 0 pulse(0 1.4 {t_clk} 100p 100p 19.9n 40n)
vmode mode_src 0 dc 1.4
vthr2 thr2_src 0 pwl(0 0 {t_step + 10n} 0 {t_step + 10.1n} 1.4)
vthr1 thr1_src 0 pwl(0 0 {t_step + 10n} 0 {t_step + 10.1n} 1.4)
vthr0 thr0_src 0 pwl(0 0 {t_step + 10n} 0 {t_step + 10.1n} 1.4)

.include $ROOT/benches/monitor_harness.inc

xdut vdd_pin 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(vdd_pin) v(flag) v(rst_n) v(half)
.csparam t_window = {t_window}
.csparam t_end = {t_end}

.control
set num_threads=1
* 10 ns longest step, for the quiet ramp and wait before the clock. The ripple and clock edges
* are breakpoints, which keep the steps short in the window.
tran 1n $&t_end 0 10n
let t_last = time[length(time) - 1]
* a measure that finds no event leaves a value that fails
let released = 0
let flag_start = 1
meas tran released find v(rst_n) at=$&t_window
meas tran flag_start find v(flag) at=$&t_window
let high = v(flag) gt v(half)
let n = length(high)
let rises = high[1,n-1] gt high[0,n-2]
let stamp = time[1,n-1]
let inside = stamp ge t_window
let false_flags = mean(rises * inside) * (n - 1)
if flag_start > 0.485
  echo "flag high at the start of the window"
  let false_flags = false_flags + 1
end
if released < 0.485
  echo "rst_n not released at the start of the window"
  let false_flags = false_flags + 1
end
* a transient that stopped early fails the row
if t_last < t_end * 0.999
  echo "transient stopped at $&t_last s"
  let false_flags = false_flags + 1
end
print false_flags
.endc
.end
