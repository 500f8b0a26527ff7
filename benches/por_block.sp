por block bench
* rail through 1 Ohm, POR current through its own ammeter, kit buffer load on por_n
Vrail rail_src 0 pwl(0 0 1u 0 11u 1.2 40u 1.2 41u 0.4 61u 0.4 62u 1.2 100u 1.2 101u 0.5 106u 0.5 107u 1.2 200u 1.2)
Rrail rail_src vdd 1
Vpor vdd vdd_por 0
Xpor por_n vdd_por 0 por
Xload load por_n vdd 0 sg13g2_buf_1
.option method=gear reltol=1e-4
.save v(vdd) v(por_n) i(Vpor)
.control
set num_threads=1

* quasi-static ramps of 100 ms up and down give the release and assert levels
alter @Vrail[pwl] = [ 0 0 1u 0 100.001m 1.2 110m 1.2 210m 0.3 ]
tran 10u 210m
let x = v(por_n) - 0.5*v(vdd)
meas tran t03 when v(vdd)=0.3 rise=1
meas tran t_level when x=0 rise=1 from=t03
meas tran release_level_v find v(vdd) at=t_level
meas tran t_assert when x=0 fall=1 from=110m
meas tran assert_level_v find v(vdd) at=t_assert
let level = release_level_v
let hysteresis = (release_level_v - assert_level_v)*1e3
set hysteresis = "$&hysteresis"
set level = "$&level"

* 1 ms ramp
alter @Vrail[pwl] = [ 0 0 1u 0 1.001m 1.2 1.05m 1.2 ]
tran 50n 1.05m
let x = v(por_n) - 0.5*v(vdd)
meas tran t04 when v(vdd)=0.4 rise=1
meas tran t07 when v(vdd)=0.7 rise=1
meas tran x_max max x from=t04 to=t07
meas tran t_rel when x=0 rise=1 from=t04
meas tran release_slow_v find v(vdd) at=t_rel
meas tran t_level when v(vdd)=$level rise=1
let held_slow = x_max lt 0
let delay_slow_us = (t_rel - t_level)*1e6
print release_slow_v held_slow delay_slow_us

* 10 us ramp, dips and a steady stretch
alter @Vrail[pwl] = [ 0 0 1u 0 11u 1.2 40u 1.2 41u 0.4 61u 0.4 62u 1.2 100u 1.2 101u 0.5 106u 0.5 107u 1.2 200u 1.2 ]
tran 10n 200u
let x = v(por_n) - 0.5*v(vdd)
meas tran t04 when v(vdd)=0.4 rise=1
meas tran t07 when v(vdd)=0.7 rise=1
meas tran x_max max x from=t04 to=t07
meas tran t_rel when x=0 rise=1 from=t04
meas tran release_fast_v find v(vdd) at=t_rel
meas tran t_level when v(vdd)=$level rise=1
let held_fast = x_max lt 0
let delay_fast_us = (t_rel - t_level)*1e6

* dip to 0.4 V for 20 us
meas tran d04_low min x from=41u to=61u
meas tran d04_back when v(vdd)=$level rise=1 from=61u
meas tran d04_rel when x=0 rise=1 from=41u
meas tran d04_end find x at=99u
let dip04_asserts = (d04_low lt 0) * (d04_end gt 0)
let dip04_release_us = (d04_rel - d04_back)*1e6

* dip to 0.5 V for 5 us
meas tran d05_low min x from=101u to=106u
meas tran d05_back when v(vdd)=$level rise=1 from=106u
meas tran d05_rel when x=0 rise=1 from=101u
meas tran d05_end find x at=199u
let dip05_asserts = (d05_low lt 0) * (d05_end gt 0)
let dip05_release_us = (d05_rel - d05_back)*1e6

let release_level_v = $level
let hysteresis_mv = $hysteresis

* current at 1.2 V after settling
meas tran i_por avg i(Vpor) from=170u to=200u
let idd_por_ua = i_por*1e6
print release_level_v hysteresis_mv release_fast_v held_fast delay_fast_us dip04_asserts dip04_release_us dip05_asserts dip05_release_us idd_por_ua
.endc
.end
