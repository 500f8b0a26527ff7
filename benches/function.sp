Whole monitor on transistors, code 3 (falling 0.96 V, release 0.98 V), logic in d_cosim

.include $ROOT/spice/headsag.sp

* rail
* The first part measures the falling threshold and the release point of code 3 with the
* circuit's own decisions, on ramps of 80 mV/us after power-up. Two sample-and-hold nodes take
* the rail at the flag edges, and the checks inside the band then sit midway between them, so
* they hold for any threshold within the specification's 20 mV. Every other check keeps its
* rail at least 25 mV from the nominal threshold. It is one transient because the logic in
* d_cosim runs once in an ngspice process.
* event times
* Fast mode starts once the power-on reset has released at every corner, and each fast span after
* a dip starts t_por after the rail is back, past the reset's release at 9 us into the ramp at
* slow_cold. Spans are counted in conversions of 40 ns.
.param t_por = 10u
.param t_fast1 = 10.105u
.param t_ramp = {t_fast1 + 0.495u}
.param t_band = {t_ramp + 2.4u}
.param t_droop = {t_band + 0.4u}
.param t_slow1 = {t_fast1 + 96 * 40n}
.param t_fast2 = {t_slow1 + 64.6u}
.param t_slow2 = {t_fast2 + 16 * 40n}
.param t_dip1 = {t_slow2 + 0.315u}
.param t_back1 = {t_dip1 + 20.1u}
.param t_fast3 = {t_back1 + t_por}
.param t_slow3 = {t_fast3 + 18 * 40n}
.param t_dip2 = {t_slow3 + 0.24u}
.param t_back2 = {t_dip2 + 5.1u}
.param t_fast4 = {t_back2 + t_por}
.param t_end = {t_fast4 + 17 * 40n}

vbase base 0 pwl(0 0 1u 1.01 {t_ramp} 1.01 {t_ramp + 1u} 0.93 {t_ramp + 1.05u} 0.93
+ {t_ramp + 2.05u} 1.01 {t_ramp + 2.1u} 1.01 {t_ramp + 2.101u} {vdd} {t_droop} {vdd}
+ {t_droop + 1n} 0.91 {t_droop + 0.3u} 0.91 {t_droop + 0.301u} {vdd} {t_dip1} {vdd}
+ {t_dip1 + 0.1u} 0.4 {t_back1 - 0.1u} 0.4 {t_back1} {vdd} {t_dip2} {vdd}
+ {t_dip2 + 0.1u} 0.5 {t_back2 - 0.1u} 0.5 {t_back2} {vdd})
vband band 0 pwl(0 0 {t_band} 0 {t_band + 1n} 1 {t_droop} 1 {t_droop + 1n} 0
+ {t_droop + 0.5u} 0 {t_droop + 0.501u} 1 {t_slow2 - 85n} 1 {t_slow2 - 84.9n} 0)
vspike spike 0 pwl(0 0 {t_band + 20.1n} 0 {t_band + 21.1n} 1 {t_band + 39.1n} 1 {t_band + 40.1n} 0)
vfall_window fall_window 0 pwl(0 0 {t_ramp} 0 {t_ramp + 1n} 1 {t_ramp + 1.05u} 1 {t_ramp + 1.051u} 0)
vrelease_window release_window 0 pwl(0 0 {t_ramp + 1.05u} 0 {t_ramp + 1.051u} 1 {t_ramp + 2.1u} 1
+ {t_ramp + 2.101u} 0)
* track while the window is open and flag has not moved yet, 1 ns time constant
bfall_track 0 held_fall i = 1m * v(fall_window) * (v(vdd) - v(held_fall)) / (1 + exp((v(flag) - v(half)) / 0.02))
cfall_hold held_fall 0 1p
rfall_hold held_fall 0 1T
brelease_track 0 held_release i = 1m * v(release_window) * (v(vdd) - v(held_release)) / (1 + exp((v(half) - v(flag)) / 0.02))
crelease_hold held_release 0 1p
rrelease_hold held_release 0 1T
* mid-band, and 10 mV below the falling threshold for the spike. The rail is read at the flag
* edge, which comes two conversions after the first decision, so the rail at that decision is
* 8 mV off on a ramp of 80 mV/us. The two corrections cancel in the mid-band.
bmid mid 0 v = (v(held_fall) + v(held_release)) / 2
bsup sup 0 v = v(base) * (1 - v(band))
+ + v(band) * (v(mid) + v(spike) * (v(held_fall) + 0.008 - 0.01 - v(mid)))

* clock
* Power-up is in slow mode with no clock edge yet. The clock is a chain of pulse trains in
* series, each with its own count, so no edge runs where nothing needs it: 25 MHz in each fast
* span and three 32.768 kHz edges in the slow span inside the band. The mode changes while the
* clock is low.
vclk1 clk_a 0 pulse(0 1.4 {t_fast1 + 15n} 100p 100p 19.9n 40n 96)
vclk2 clk_b clk_a pulse(0 1.4 {t_slow1 + 55n} 100p 100p 2u 30.5176u 3)
vclk3 clk_c clk_b pulse(0 1.4 {t_fast2 + 15n} 100p 100p 19.9n 40n 16)
vclk4 clk_d clk_c pulse(0 1.4 {t_fast3 + 15n} 100p 100p 19.9n 40n 18)
vclk5 clk_src clk_d pulse(0 1.4 {t_fast4 + 15n} 100p 100p 19.9n 40n 17)
vmode mode_src 0 pwl(0 0 {t_fast1} 0 {t_fast1 + 0.1n} 1.4 {t_slow1} 1.4 {t_slow1 + 0.1n} 0
+ {t_fast2} 0 {t_fast2 + 0.1n} 1.4 {t_slow2} 1.4 {t_slow2 + 0.1n} 0 {t_fast3} 0 {t_fast3 + 0.1n} 1.4
+ {t_slow3} 1.4 {t_slow3 + 0.1n} 0 {t_fast4} 0 {t_fast4 + 0.1n} 1.4)
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.csparam corner_vdd = {vdd}
.csparam t_ramp = {t_ramp}
.csparam t_band = {t_band}
.csparam t_droop = {t_droop}
.csparam t_slow1 = {t_slow1}
.csparam t_fast2 = {t_fast2}
.csparam t_slow2 = {t_slow2}
.csparam t_back1 = {t_back1}
.csparam t_slow3 = {t_slow3}
.csparam t_back2 = {t_back2}
.csparam t_end = {t_end}
.save v(vdd) v(half) v(flag) v(rst_n) v(held_fall) v(held_release) v(xdut.por_n) v(xdut.hdr_slow_n)

.control
set num_threads=1
* 20 ns longest step. On 50 ns steps ngspice stopped at fast_cold as the rail fell into the
* 0.4 V dip (note on stops at the end of a burst).
tran 10n $&t_end 0 20n
let t_last = time[length(time) - 1]

* each measure starts from a value that fails its check, so a measure that finds no event fails
let t_fall = 10
let t_release = 0
let held_fall_v = -1
let held_release_v = -1
let rail_07 = 10
let por_a = 10
let rst_a1 = 10
let rst_a2 = -1
let half_a2 = 10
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

* thresholds
let t_at = t_ramp
meas tran t_fall when v(flag)=v(half) rise=1 td=$&t_at
let t_at = t_ramp + 1.05u
meas tran t_release when v(flag)=v(half) fall=1 td=$&t_at
let t_at = t_ramp + 2.1u
meas tran held_fall_v find v(held_fall) at=$&t_at
meas tran held_release_v find v(held_release) at=$&t_at
let falling = held_fall_v + 0.008
let release = held_release_v - 0.008
print falling release
* reset held from 0.7 V until the power-on reset clears, then released with flag low
meas tran rail_07 when v(vdd)=0.7 rise=1
meas tran por_a when v(xdut.por_n)=v(half) rise=1 td=$&rail_07
let gap = v(rst_n) - v(half)
meas tran rst_a1 max gap from=$&rail_07 to=$&por_a
let t_at = t_ramp + 0.35u
meas tran rst_a2 find v(rst_n) at=$&t_at
meas tran half_a2 find v(half) at=$&t_at
meas tran flag_a2 find v(flag) at=$&t_at
* one conversion below the falling threshold inside the band must not raise flag
let t_at = t_droop - 10n
meas tran flag_b max v(flag) from=$&t_band to=$&t_at
* droop flagged within 200 ns, cleared after recovery
let t_at = t_droop + 201n
meas tran flag_c find v(flag) at=$&t_at
let t_at = t_droop + 0.49u
meas tran flag_d find v(flag) at=$&t_at
* slow mode inside the band: bursts run and flag stays low, then back to fast inside the band
let t_from = t_slow1 + 55n
let t_at = t_fast2 - 0.645u
meas tran header_e min v(xdut.hdr_slow_n) from=$&t_from to=$&t_at
let t_at = t_fast2 - 5n
meas tran flag_e max v(flag) from=$&t_from to=$&t_at
let t_from = t_fast2 + 5n
let t_at = t_slow2 - 95n
meas tran flag_f max v(flag) from=$&t_from to=$&t_at
* dip to 0.4 V: reset asserts, then releases with flag low
let t_at = t_back1 - 0.2u
meas tran rst_h1 find v(rst_n) at=$&t_at
let t_at = t_slow3 - 50n
meas tran rst_h2 find v(rst_n) at=$&t_at
meas tran flag_h2 find v(flag) at=$&t_at
* dip to 0.5 V: reset asserts, then releases with flag low
let t_at = t_back2 - 0.2u
meas tran rst_g1 find v(rst_n) at=$&t_at
let t_at = t_end - 50n
meas tran rst_g2 find v(rst_n) at=$&t_at
meas tran flag_g2 find v(flag) at=$&t_at

let failures = 0
let mid = (falling + release) / 2
let high = 0.5 * corner_vdd
if t_fall > t_ramp + 1.05u
  echo "failed: no falling threshold found"
  let failures = failures + 1
end
if t_release < t_ramp + 1.05u
  echo "failed: no release point found"
  let failures = failures + 1
end
if release <= falling
  echo "failed: release point not above the falling threshold"
  let failures = failures + 1
end
if rst_a1 > 0
  echo "failed: rst_n high between 0.7 V and the power-on reset's release"
  let failures = failures + 1
end
if rst_a2 < half_a2
  echo "failed: rst_n not released after the ramp"
  let failures = failures + 1
end
if flag_a2 > half_a2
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
* a transient that stopped early fails the row
if t_last < t_end * 0.999
  echo "transient stopped at $&t_last s"
  let failures = failures + 1
end
print failures
.endc
.end
