Whole monitor on transistors, code 3 (falling 0.96 V, release 0.98 V)

.include $ROOT/spice/headsag.sp

* rail: 1 us ramp, one-conversion spike in the band, droop, recovery, slow mode in the band,
* back to fast in the band, then a dip to 0.4 V for 20 us and one to 0.5 V for 5 us, each taken
* in slow mode and followed by recovery in fast mode
vsup sup 0 pwl(0 0 1u 1.2 5.7u 1.2 5.701u 0.97
+ 5.7201u 0.97 5.7211u 0.955 5.7391u 0.955 5.7401u 0.97
+ 6.1u 0.97 6.101u 0.91 6.4u 0.91 6.401u 1.2 6.6u 1.2 6.601u 0.97
+ 41.6u 0.97 41.7u 0.4 61.7u 0.4 61.8u 1.2 67u 1.2 67.1u 0.5 72.1u 0.5 72.2u 1.2)

* 25 MHz in fast mode, 32.768 kHz in slow mode from 6.625 to 40.425 us, 41.625 to 61.825 us
* and 67.025 to 72.225 us
vclk_fast clk_fast 0 pulse(0 1.4 0 100p 100p 19.9n 40n)
vclk_slow clk_slow 0 pulse(0 1.4 6.7u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 1.4 6.625u 1.4 6.6251u 0 40.425u 0 40.4251u 1.4
+ 41.625u 1.4 41.6251u 0 61.825u 0 61.8251u 1.4 67.025u 1.4 67.0251u 0 72.225u 0 72.2251u 1.4)
bclk clk_src 0 v = v(mode_src) > 0.7 ? v(clk_fast) : v(clk_slow)
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

.option method=trap reltol=1e-3 rshunt=1e12 gmin=1e-11

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(vdd) v(flag) v(rst_n) v(xdut.hdr_slow_n)

.control
set num_threads=1
tran 10n 77.5u

* reset held below 0.7 V on the ramp, then released with flag low
meas tran rail_a1 find v(vdd) at=0.58u
meas tran rst_a1 find v(rst_n) at=0.58u
meas tran rst_a2 find v(rst_n) at=5.6u
meas tran flag_a2 find v(flag) at=5.6u
* one conversion below threshold inside the band must not raise flag
meas tran flag_b max v(flag) from=5.7u to=6.09u
* droop of 50 mV below threshold flagged within 200 ns, cleared after recovery
meas tran flag_c find v(flag) at=6.301u
meas tran flag_d find v(flag) at=6.59u
* slow mode in the band: bursts run and flag stays low, then back to fast in the band
meas tran header_e min v(xdut.hdr_slow_n) from=6.7u to=40.3u
meas tran flag_e max v(flag) from=6.7u to=40.4u
meas tran flag_f max v(flag) from=40.4u to=41.6u
* dip to 0.4 V for 20 us after release: reset asserts, then releases with flag low
meas tran rail_h1 find v(vdd) at=61.6u
meas tran rst_h1 find v(rst_n) at=61.6u
meas tran rst_h2 find v(rst_n) at=66.9u
meas tran flag_h2 find v(flag) at=66.9u
* dip to 0.5 V for 5 us: reset asserts again, then releases
meas tran rail_g1 find v(vdd) at=72.0u
meas tran rst_g1 find v(rst_n) at=72.0u
meas tran rst_g2 find v(rst_n) at=77.4u
meas tran flag_g2 find v(flag) at=77.4u

let failures = 0
if rst_a1 > rail_a1 / 2
  echo "failed: rst_n high below 0.7 V on the ramp"
  let failures = failures + 1
end
if rst_a2 < 0.6
  echo "failed: rst_n not released after the ramp"
  let failures = failures + 1
end
if flag_a2 > 0.6
  echo "failed: flag high after the ramp"
  let failures = failures + 1
end
if flag_b > 0.485
  echo "failed: one low conversion in the band raised flag"
  let failures = failures + 1
end
if flag_c < 0.455
  echo "failed: droop not flagged within 200 ns"
  let failures = failures + 1
end
if flag_d > 0.6
  echo "failed: flag not cleared after recovery"
  let failures = failures + 1
end
if header_e > 0.485
  echo "failed: no slow-mode burst"
  let failures = failures + 1
end
if flag_e > 0.485
  echo "failed: flag raised in slow mode inside the band"
  let failures = failures + 1
end
if flag_f > 0.485
  echo "failed: flag raised after the change to fast mode inside the band"
  let failures = failures + 1
end
if rst_g1 > rail_g1 / 2
  echo "failed: reset not asserted in the dip to 0.5 V"
  let failures = failures + 1
end
if rst_g2 < 0.6
  echo "failed: rst_n not released after the dip to 0.5 V"
  let failures = failures + 1
end
if flag_g2 > 0.6
  echo "failed: flag high after the dip to 0.5 V"
  let failures = failures + 1
end
if rst_h1 > rail_h1 / 2
  echo "failed: reset not asserted in the dip to 0.4 V"
  let failures = failures + 1
end
if rst_h2 < 0.6
  echo "failed: rst_n not released after the dip to 0.4 V"
  let failures = failures + 1
end
if flag_h2 > 0.6
  echo "failed: flag high after the dip to 0.4 V"
  let failures = failures + 1
end
print failures
.endc
.end
