por block bench
* rail through 1 Ohm, POR current through its own ammeter, kit buffer load on por_n
Vrail rail_ramp 0 pwl(0 0 1u 0 11u 1.2 40u 1.2 41u 0.4 61u 0.4 62u 1.2 100u 1.2 101u 0.5 106u 0.5 107u 1.2 200u 1.2)
* The ripple source idles with a 1 s period until the ripple run, since its
* edges would otherwise set a breakpoint every 5 ns in every run.
Vripple rail_src rail_ramp pulse(0 0 1 100p 100p 0.5 1)
Rrail rail_src vdd 1
Vpor vdd vdd_por 0
Xpor por_n vdd_por 0 por
Xload load por_n vdd 0 sg13g2_buf_1
.option method=gear reltol=1e-4
.save v(vdd) v(por_n) i(Vpor)
.control
set num_threads=1

* quasi-static ramps of 100 ms up and down give the release and assert levels
* The 2 us longest step passes the Schmitt trigger's edge at every corner, where
* 10 us stopped ngspice at fs, and moved both levels by at most 10 uV from 1 us.
alter @Vrail[pwl] = [ 0 0 1u 0 100.001m 1.2 110m 1.2 210m 0.3 ]
tran 10u 210m 0 2u
let x = v(por_n) - 0.5*v(vdd)
meas tran t03 when v(vdd)=0.3 rise=1
meas tran t_level when x=0 rise=1 from=t03
meas tran release_level_v find v(vdd) at=t_level
meas tran t_assert when x=0 fall=1 from=110m
meas tran assert_level_v find v(vdd) at=t_assert
meas tran i_slow avg i(Vpor) from=105m to=110m
let level = release_level_v
let hysteresis = (release_level_v - assert_level_v)*1e3
let current = i_slow*1e6
set hysteresis = "$&hysteresis"
set level = "$&level"
set current = "$&current"

* 1 ms ramp
* por_n must stay low from 0.4 V until 1 us after the rail reaches the level
alter @Vrail[pwl] = [ 0 0 1u 0 1.001m 1.2 1.05m 1.2 ]
tran 50n 1.05m
let x = v(por_n) - 0.5*v(vdd)
meas tran t04 when v(vdd)=0.4 rise=1
meas tran t_level when v(vdd)=$level rise=1
let t_held = t_level + 1u
meas tran x_max max x from=t04 to=t_held
meas tran t_rel when x=0 rise=1 from=t04
meas tran release_slow_v find v(vdd) at=t_rel
let held_slow = x_max lt 0
let delay_slow_us = (t_rel - t_level)*1e6
print release_slow_v held_slow delay_slow_us

* 10 us ramp, dips and a steady stretch
alter @Vrail[pwl] = [ 0 0 1u 0 11u 1.2 40u 1.2 41u 0.4 61u 0.4 62u 1.2 100u 1.2 101u 0.5 106u 0.5 107u 1.2 200u 1.2 ]
tran 10n 200u
let x = v(por_n) - 0.5*v(vdd)
meas tran t04 when v(vdd)=0.4 rise=1
meas tran t_level when v(vdd)=$level rise=1
let t_held = t_level + 1u
meas tran x_max max x from=t04 to=t_held
meas tran t_rel when x=0 rise=1 from=t04
meas tran release_fast_v find v(vdd) at=t_rel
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
let idd_slow_ua = $current

* current at 1.2 V after settling
meas tran i_por avg i(Vpor) from=170u to=200u
let idd_por_ua = i_por*1e6
print release_level_v hysteresis_mv release_fast_v held_fast delay_fast_us dip04_asserts dip04_release_us dip05_asserts dip05_release_us idd_por_ua idd_slow_ua

* dip to 0.5 V for 5 us, 0.5 us after the release on the 10 us ramp
* The dip is placed from the release of the run above, which the same ramp
* repeats up to the dip. When the release comes before the ramp's top, the
* dip falls from the ramp's value at that time. The figure is 1 only if por_n
* is high just before the dip, low in it and high again at the end, and the
* release of this run lies 0.4 to 0.6 us before the dip.
set rel_fast = "$&t_rel"
let e0 = $rel_fast + 0.5u
let top = e0 gt 11u
let eb = top*11u + (1 - top)*(e0 - 10n)
let vb = 1.2*(eb - 1u)/10u
let v0 = top*1.2 + (1 - top)*1.2*(e0 - 1u)/10u
let e1 = e0 + 1u
let e2 = e1 + 5u
let e3 = e2 + 1u
let ebefore = e0 - 10n
set e0 = "$&e0"
set eb = "$&eb"
set vb = "$&vb"
set v0 = "$&v0"
set e1 = "$&e1"
set e2 = "$&e2"
set e3 = "$&e3"
set ebefore = "$&ebefore"
alter @Vrail[pwl] = [ 0 0 1u 0 $eb $vb $e0 $v0 $e1 0.5 $e2 0.5 $e3 1.2 40u 1.2 ]
tran 10n 40u
let x = v(por_n) - 0.5*v(vdd)
meas tran e04 when v(vdd)=0.4 rise=1
meas tran e_rel when x=0 rise=1 from=e04
meas tran e_high find x at=$ebefore
meas tran e_low min x from=$e0 to=$e3
meas tran e_end find x at=39.9u
let e_lead = $e0 - e_rel
let placed = (e_lead gt 0.4u) * (e_lead lt 0.6u)
let dip05_early_asserts = placed * (e_high gt 0) * (e_low lt 0) * (e_end gt 0)
print dip05_early_asserts

* droop from 1.32 V to 0.85 V in 1 ns, 50 us into the run, held 100 us
* The release comes 8 to 13 us into the run at every corner, so the rail
* has been settled for more than 30 us at the droop. The figure counts the
* falls of por_n through half the rail after the droop, and adds one if por_n
* is not high just before the droop or was released later than 20 us.
alter @Vrail[pwl] = [ 0 0 1u 0 11u 1.32 50u 1.32 50.001u 0.85 150u 0.85 ]
tran 10n 150u
let x = v(por_n) - 0.5*v(vdd)
meas tran g04 when v(vdd)=0.4 rise=1
meas tran g_rel when x=0 rise=1 from=g04
meas tran g_high find x at=49.99u
let high = x gt 0
let points = length(high)
let falls = high[0,points-2] gt high[1,points-1]
let after = time[1,points-1] ge 50u
let droop_falls = mean(falls*after)*(points-1)
let droop085_asserts = droop_falls + (g_high le 0) + (g_rel gt 20u)
print droop085_asserts

* slow ramp through the release level with 40 mV p-p ripple at 97 MHz
* The rail climbs to 50 mV below the level, then crosses 100 mV in 30 us while
* the ripple runs, and stays 50 mV above the level for 25 us. This run alone is
* at reltol 1e-3, since it only counts releases and takes most of the run time.
let below = $level - 0.05
let above = $level + 0.05
set below = "$&below"
set above = "$&above"
alter @Vrail[pwl] = [ 0 0 1u 0 11u $below 15u $below 45u $above 70u $above ]
alter @Vripple[pulse] = [ -0.02 0.02 15u 100p 100p 5.0547n 10.3093n ]
option reltol=1e-3
tran 2n 70u

* releases under ripple
* Rising crossings of por_n through half the rail, counted once the rail has passed 0.3 V
meas tran ripple_start when v(vdd)=0.3 rise=1
let released = v(por_n) gt 0.5*v(vdd)
let points = length(released)
let rises = released[1,points-1] gt released[0,points-2]
let after = time[1,points-1] ge ripple_start
let ripple_releases = mean(rises*after)*(points-1)
print ripple_releases
.endc
.end
