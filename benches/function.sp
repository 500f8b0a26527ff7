Whole monitor on transistors, code 3 (falling 0.96 V, release 0.98 V), logic in d_cosim

.include $ROOT/spice/headsag.sp

* rail
* The first part measures the falling threshold and the release point of code 3 with the
* circuit's own decisions, on ramps of 80 mV/us after power-up. Two sample-and-hold nodes take
* the rail at the flag edges, and the checks inside the band then sit midway between them, so
* they hold for any threshold within the specification's 20 mV. Every other check keeps its
* rail at least 25 mV from the nominal threshold. It is one transient because the logic in
* d_cosim runs once in an ngspice process.
vbase base 0 pwl(0 0 1u 1.01 6.6u 1.01 7.6u 0.93 7.65u 0.93 8.65u 1.01 8.7u 1.01 8.701u {vdd}
+ 9.4u {vdd} 9.401u 0.91 9.7u 0.91 9.701u {vdd} 75.5u {vdd} 75.6u 0.4 95.5u 0.4 95.6u {vdd}
+ 103.56u {vdd} 103.66u 0.5 108.56u 0.5 108.66u {vdd})
vband band 0 pwl(0 0 9u 0 9.001u 1 9.4u 1 9.401u 0 9.9u 0 9.901u 1 75.1u 1 75.101u 0)
vspike spike 0 pwl(0 0 9.0201u 0 9.0211u 1 9.0391u 1 9.0401u 0)
vfall_window fall_window 0 pwl(0 0 6.6u 0 6.601u 1 7.65u 1 7.651u 0)
vrelease_window release_window 0 pwl(0 0 7.65u 0 7.651u 1 8.7u 1 8.701u 0)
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
* Power-up is in slow mode with no clock edge yet, and fast mode starts at 6.105 us, once the
* power-on reset has released at every corner. The clock is a chain of pulse trains in series,
* each with its own count, so no edge runs where nothing needs it: 25 MHz in each fast span
* and three 32.768 kHz edges in the slow span inside the band. Slow spans are 9.945 to
* 74.545 us (three bursts, two clock periods, inside the band), 75.185 to 102.6 us (dip to
* 0.4 V) and 103.32 to 115.665 us (dip to 0.5 V). The mode changes while the clock is low.
* Each fast span after a dip starts 7 us after the rail is back, past the power-on reset's
* delay of up to 6 us at the slow corners.
vclk1 clk_a 0 pulse(0 1.4 6.12u 100p 100p 19.9n 40n 96)
vclk2 clk_b clk_a pulse(0 1.4 10u 100p 100p 2u 30.5176u 3)
vclk3 clk_c clk_b pulse(0 1.4 74.56u 100p 100p 19.9n 40n 16)
vclk4 clk_d clk_c pulse(0 1.4 102.615u 100p 100p 19.9n 40n 18)
vclk5 clk_src clk_d pulse(0 1.4 115.68u 100p 100p 19.9n 40n 17)
vmode mode_src 0 pwl(0 0 6.105u 0 6.1051u 1.4 9.945u 1.4 9.9451u 0 74.545u 0 74.5451u 1.4
+ 75.185u 1.4 75.1851u 0 102.6u 0 102.6001u 1.4 103.32u 1.4 103.3201u 0 115.665u 0 115.6651u 1.4)
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.csparam corner_vdd = {vdd}
.save v(vdd) v(half) v(flag) v(rst_n) v(held_fall) v(held_release) v(xdut.por_n) v(xdut.hdr_slow_n)

.control
set num_threads=1
tran 10n 116.34u 0 50n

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
meas tran t_fall when v(flag)=v(half) rise=1 td=6.6u
meas tran t_release when v(flag)=v(half) fall=1 td=7.65u
meas tran held_fall_v find v(held_fall) at=8.7u
meas tran held_release_v find v(held_release) at=8.7u
let falling = held_fall_v + 0.008
let release = held_release_v - 0.008
print falling release
* reset held from 0.7 V until the power-on reset clears, then released with flag low
meas tran rail_07 when v(vdd)=0.7 rise=1
meas tran por_a when v(xdut.por_n)=v(half) rise=1 td=$&rail_07
let gap = v(rst_n) - v(half)
meas tran rst_a1 max gap from=$&rail_07 to=$&por_a
meas tran rst_a2 find v(rst_n) at=6.95u
meas tran half_a2 find v(half) at=6.95u
meas tran flag_a2 find v(flag) at=6.95u
* one conversion below the falling threshold inside the band must not raise flag
meas tran flag_b max v(flag) from=9.0u to=9.39u
* droop flagged within 200 ns, cleared after recovery
meas tran flag_c find v(flag) at=9.601u
meas tran flag_d find v(flag) at=9.89u
* slow mode inside the band: bursts run and flag stays low, then back to fast inside the band
meas tran header_e min v(xdut.hdr_slow_n) from=10.0u to=73.9u
meas tran flag_e max v(flag) from=10.0u to=74.54u
meas tran flag_f max v(flag) from=74.55u to=75.09u
* dip to 0.4 V: reset asserts, then releases with flag low
meas tran rst_h1 find v(rst_n) at=95.4u
meas tran rst_h2 find v(rst_n) at=103.27u
meas tran flag_h2 find v(flag) at=103.27u
* dip to 0.5 V: reset asserts, then releases with flag low
meas tran rst_g1 find v(rst_n) at=108.46u
meas tran rst_g2 find v(rst_n) at=116.29u
meas tran flag_g2 find v(flag) at=116.29u

let failures = 0
let mid = (falling + release) / 2
let high = 0.5 * corner_vdd
if t_fall > 7.65u
  echo "failed: no falling threshold found"
  let failures = failures + 1
end
if t_release < 7.65u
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
print failures
.endc
.end
