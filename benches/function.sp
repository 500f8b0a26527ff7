Whole monitor on transistors, code 3 (falling 0.96 V, release 0.98 V), logic in d_cosim

.include $ROOT/spice/headsag.sp

* The first transient measures the falling threshold and the release point of code 3 with the
* circuit's own decisions on ramps of 80 mV/us, and the second places the rail mid-band from
* them. Every check outside the band keeps its rail at least 25 mV from the nominal threshold.
vsup sup 0 pwl(0 0 1u 1.01 6.6u 1.01 7.6u 0.93 7.65u 0.93 8.65u 1.01)

* 25 MHz and 32.768 kHz through the tile's clock mux, the mode changing while the fast clock is
* low. Power-up is in slow mode with no slow edge yet, and fast mode starts at 6.105 us, once the
* power-on reset has released at every corner. Slow spans are 7.945 to 72.025 us (three bursts,
* two clock periods, inside the band), 72.705 to 98.385 us (dip to 0.4 V) and 99.065 to
* 109.425 us (dip to 0.5 V).
vclk_fast clk_fast 0 pulse(0 1.4 0 100p 100p 19.9n 40n)
vclk_slow clk_slow 0 pulse(0 1.4 8u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 0 6.105u 0 6.1051u 1.4 7.945u 1.4 7.9451u 0 72.025u 0 72.0251u 1.4
+ 72.705u 1.4 72.7051u 0 98.385u 0 98.3851u 1.4 99.065u 1.4 99.0651u 0 109.425u 0 109.4251u 1.4)
xclkmux clk_src clk_slow clk_fast mode_src bench_vdd 0 sg13g2_mux2_1
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.csparam corner_vdd = {vdd}
.save v(vdd) v(half) v(flag) v(rst_n) v(xdut.por_n) v(xdut.hdr_slow_n)

.control
set num_threads=1

* vectors that outlive the first transient
let falling = -1
let release = -1
let mid = 0
let spike = 0
let failures = 0

* thresholds
tran 10n 8.7u 0 50n
let falling_found = -1
let release_found = -1
meas tran t_fall when v(flag)=v(half) rise=1 td=6.6u
let t_tripped = t_fall - 100n
meas tran falling_found find v(vdd) at=$&t_tripped
meas tran t_release when v(flag)=v(half) fall=1 td=$&t_fall
let t_cleared = t_release - 100n
meas tran release_found find v(vdd) at=$&t_cleared
let falling = falling_found
let release = release_found
print falling release
let mid = (falling + release) / 2
let spike = falling - 0.01
if falling < 0.9
  echo "failed: no falling threshold found"
  let failures = failures + 1
end
if release <= falling
  echo "failed: no release point found"
  let failures = failures + 1
end

* Scenarios at the corner supply: ramp and reset release, a one-conversion spike inside the
* band, a droop to 50 mV below the nominal threshold and its recovery, slow mode inside the
* band, the change back to fast mode inside the band, then a dip to 0.4 V for 20 us and one to
* 0.5 V for 5 us, each in slow mode until the power-on reset has cleared.
alter @vsup[pwl] = [ 0 0 1u $&corner_vdd 7u $&corner_vdd 7.001u $&mid 7.0201u $&mid 7.0211u $&spike 7.0391u $&spike 7.0401u $&mid 7.4u $&mid 7.401u 0.91 7.7u 0.91 7.701u $&corner_vdd 7.9u $&corner_vdd 7.901u $&mid 72.6u $&mid 72.601u $&corner_vdd 73u $&corner_vdd 73.1u 0.4 93u 0.4 93.1u $&corner_vdd 99.2u $&corner_vdd 99.3u 0.5 104.3u 0.5 104.4u $&corner_vdd ]
destroy all
tran 10n 110.3u 0 50n

* each measure starts from a value that fails its check, so a measure that finds no event fails
let rail_07 = 10
let por_a = 10
let rst_a1 = 10
let rst_a2 = -1
let flag_a2 = 10
let flag_b = 10
let flag_c = -1
let flag_d = 10
let header_e = 10
let flag_e = 10
let flag_f = 10
let rst_h1 = 10
let rst_h2 = -1
let flag_h2 = 10
let rst_g1 = 10
let rst_g2 = -1
let flag_g2 = 10

* reset held from 0.7 V until the power-on reset clears, then released with flag low
meas tran rail_07 when v(vdd)=0.7 rise=1
meas tran por_a when v(xdut.por_n)=v(half) rise=1 td=$&rail_07
let gap = v(rst_n) - v(half)
meas tran rst_a1 max gap from=$&rail_07 to=$&por_a
meas tran rst_a2 find v(rst_n) at=6.95u
meas tran flag_a2 find v(flag) at=6.95u
* one conversion below the falling threshold inside the band must not raise flag
meas tran flag_b max v(flag) from=7.0u to=7.39u
* droop flagged within 200 ns, cleared after recovery
meas tran flag_c find v(flag) at=7.601u
meas tran flag_d find v(flag) at=7.89u
* slow mode inside the band: bursts run and flag stays low, then back to fast inside the band
meas tran header_e min v(xdut.hdr_slow_n) from=8.0u to=71.9u
meas tran flag_e max v(flag) from=8.0u to=72.02u
meas tran flag_f max v(flag) from=72.03u to=72.59u
* dip to 0.4 V: reset asserts, then releases with flag low
meas tran rst_h1 find v(rst_n) at=92.9u
meas tran rst_h2 find v(rst_n) at=99.0u
meas tran flag_h2 find v(flag) at=99.0u
* dip to 0.5 V: reset asserts, then releases with flag low
meas tran rst_g1 find v(rst_n) at=104.2u
meas tran rst_g2 find v(rst_n) at=110.25u
meas tran flag_g2 find v(flag) at=110.25u

let high = 0.5 * corner_vdd
if rst_a1 > 0
  echo "failed: rst_n high between 0.7 V and the power-on reset's release"
  let failures = failures + 1
end
if rst_a2 < high
  echo "failed: rst_n not released after the ramp"
  let failures = failures + 1
end
if flag_a2 > high
  echo "failed: flag high after the ramp"
  let failures = failures + 1
end
if flag_b > 0.5 * mid
  echo "failed: one low conversion inside the band raised flag"
  let failures = failures + 1
end
if flag_c < 0.455
  echo "failed: droop not flagged within 200 ns"
  let failures = failures + 1
end
if flag_d > high
  echo "failed: flag not cleared after recovery"
  let failures = failures + 1
end
if header_e > 0.5 * mid
  echo "failed: no slow-mode burst"
  let failures = failures + 1
end
if flag_e > 0.5 * mid
  echo "failed: flag raised in slow mode inside the band"
  let failures = failures + 1
end
if flag_f > 0.5 * mid
  echo "failed: flag raised after the change to fast mode inside the band"
  let failures = failures + 1
end
if rst_h1 > 0.2
  echo "failed: reset not asserted in the dip to 0.4 V"
  let failures = failures + 1
end
if rst_h2 < high
  echo "failed: rst_n not released after the dip to 0.4 V"
  let failures = failures + 1
end
if flag_h2 > high
  echo "failed: flag high after the dip to 0.4 V"
  let failures = failures + 1
end
if rst_g1 > 0.25
  echo "failed: reset not asserted in the dip to 0.5 V"
  let failures = failures + 1
end
if rst_g2 < high
  echo "failed: rst_n not released after the dip to 0.5 V"
  let failures = failures + 1
end
if flag_g2 > high
  echo "failed: flag high after the dip to 0.5 V"
  let failures = failures + 1
end
print failures
.endc
.end
