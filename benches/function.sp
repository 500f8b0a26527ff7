Whole monitor on transistors, code 3 (falling 0.96 V, release 0.98 V), gate-level logic

.include $ROOT/spice/headsag_gates.sp

* rail at the corner supply: 1 us ramp, one-conversion spike in the band, droop, recovery, slow mode in the band,
* back to fast in the band, then a dip to 0.4 V for 20 us and one to 0.5 V for 5 us. The dips
* and the power-on reset that follows them are taken in slow mode, where the clock has few edges,
* and fast mode resumes once the reset has cleared at every corner.
vsup sup 0 pwl(0 0 1u {vdd} 6u {vdd} 6.001u 0.97
+ 6.0201u 0.97 6.0211u 0.955 6.0391u 0.955 6.0401u 0.97
+ 6.4u 0.97 6.401u 0.91 6.7u 0.91 6.701u {vdd} 6.9u {vdd} 6.901u 0.97
+ 42u 0.97 42.1u 0.4 62.1u 0.4 62.2u {vdd} 67.8u {vdd} 67.9u 0.5 72.9u 0.5 73u {vdd})

* 25 MHz from 5.2 us, after the power-on reset has released, and 32.768 kHz in slow mode from
* 6.925 to 40.725 us, 41.925 to 66.945 us and 67.745 to 77.545 us
vclk_fast clk_fast 0 pulse(0 1.4 5.2u 100p 100p 19.9n 40n)
vclk_slow clk_slow 0 pulse(0 1.4 7u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 1.4 6.925u 1.4 6.9251u 0 40.725u 0 40.7251u 1.4
+ 41.925u 1.4 41.9251u 0 66.945u 0 66.9451u 1.4 67.745u 1.4 67.7451u 0 77.545u 0 77.5451u 1.4)
bclk clk_src 0 v = v(mode_src) > 0.7 ? v(clk_fast) : v(clk_slow)
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

* decoupling of the tile's rail, which also keeps the rail node solvable
cdecap vdd 0 1n
.option method=trap reltol=1e-3 rshunt=1e12 gmin=1e-11

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag_gates
.save v(vdd) v(flag) v(rst_n) v(xdut.hdr_slow_n)

.control
set num_threads=1
tran 10n 78.3u

* reset held below 0.7 V on the ramp, then released with flag low
meas tran rail_a1 find v(vdd) at=0.58u
meas tran rst_a1 find v(rst_n) at=0.58u
meas tran rst_a2 find v(rst_n) at=5.9u
meas tran flag_a2 find v(flag) at=5.9u
* one conversion below threshold inside the band must not raise flag
meas tran flag_b max v(flag) from=6.0u to=6.39u
* droop of 50 mV below threshold flagged within 200 ns, cleared after recovery
meas tran flag_c find v(flag) at=6.601u
meas tran flag_d find v(flag) at=6.89u
* slow mode in the band: bursts run and flag stays low, then back to fast in the band
meas tran header_e min v(xdut.hdr_slow_n) from=7.0u to=40.6u
meas tran flag_e max v(flag) from=7.0u to=40.7u
meas tran flag_f max v(flag) from=40.7u to=41.9u
* dip to 0.4 V for 20 us after release: reset asserts, then releases with flag low
meas tran rail_h1 find v(vdd) at=62.0u
meas tran rst_h1 find v(rst_n) at=62.0u
meas tran rst_h2 find v(rst_n) at=67.6u
meas tran flag_h2 find v(flag) at=67.6u
* dip to 0.5 V for 5 us: reset asserts again, then releases
meas tran rail_g1 find v(vdd) at=72.8u
meas tran rst_g1 find v(rst_n) at=72.8u
meas tran rst_g2 find v(rst_n) at=78.2u
meas tran flag_g2 find v(flag) at=78.2u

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
