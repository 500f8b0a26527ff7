* power-on reset with ratioed rail-level detector
.subckt por por_n vdd vss

* rail-level detector
* A long PMOS with its gate at VSS and a long NMOS with its gate at the rail both
* conduct more as the rail rises, and the PMOS wins above the level, so sense
* swings towards the rail and no diode drop is left below it. Both devices move
* the same way with process, which keeps the slow and fast corners together.
* The bleeder is above its zero-temperature-coefficient point, so the level falls
* when hot. A lift from PMOS leakage, capped by a copy of the sensor's current,
* makes up for it and for a fast PMOS.
XPtop sense_top vss vdd vdd sg13_lv_pmos w=0.5u l=33u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bypassed after release, its length sets the hysteresis
XPbypass sense_top hold vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ shorts the top segment once hold is low
XPsensor sense vss sense_top vdd sg13_lv_pmos w=0.5u l=133u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ length sets the level against the bleeder
XNbleed sense vdd vss vss sg13_lv_nmos w=0.15u l=394u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ 0.15 um wide to keep gate leakage down, length sets the level
XPup sense vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate-off, trims the lift when hot
XCsense sense vss cap_cmim w=17u l=17u $ 0.43 pF, holds sense down against the bleeder's gate coupling on the 10 us ramp

* lift
* Gate-off PMOS leakage, mirrored onto sense, grows with temperature and with a
* fast PMOS, as the sensor's gain on the bleeder does. A PMOS copy of the sensor
* caps it, so at ff and 125 C the lift stays a fraction of the sensor's current.
XPleak lk_in vdd vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gate-off, its leakage sets the lift
XNlkd lk_in lk_in vss vss sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ mirror input, narrow for gain
XNlk lift_s lk_in vss vss sg13_lv_nmos w=12u l=1u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ mirror output, 40 times the input
XNcap sense cap_g lift_s vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ caps the lift at the copy's current
* The copy is ten segments, since one 550 um device couples rail ripple into cap_g
* as a lumped charge and opened the cap on every ripple period.
XPcopy0 copy_1 vss vdd vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of the sensor, total length sets the cap
XPcopy1 copy_2 vss copy_1 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy2 copy_3 vss copy_2 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy3 copy_4 vss copy_3 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy4 copy_5 vss copy_4 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy5 copy_6 vss copy_5 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy6 copy_7 vss copy_6 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy7 copy_8 vss copy_7 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy8 copy_9 vss copy_8 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPcopy9 cap_g vss copy_9 vdd sg13_lv_pmos w=0.5u l=55u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNcapd cap_g cap_g vss vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror input of the cap

* restore
* Once released, sense rests 0.28 V below a 1.2 V rail at typ and 0.4 V when hot
* (DC sweeps of the detector), so the pull-up is small to keep its leakage down.
XPi hold sense vdd vdd sg13_lv_pmos w=0.3u l=1.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ small, sets the threshold with XNi
XNi hold sense vss vss sg13_lv_nmos w=0.9u l=0.5u as=0.31p ad=0.31p ps=2.48u pd=2.48u $ stronger than XPi, puts the threshold low on sense
XChold vdd hold cap_cmim w=8u l=8u $ about 100 fF, lifts hold with the rail while every device is subthreshold

* dip kick
* The store capacitor follows the rail through a long PMOS, and in reset also
* through a short one, but lags a rail that falls within a few microseconds. A
* rail that falls a PMOS threshold below the store lifts kick, however long ago
* the release was. The kick alone asserts nothing.
XPstore store_a delay vdd store sg13_lv_pmos w=0.3u l=2u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ fast charge until delay rises
XPtrack store_a vss vdd store sg13_lv_pmos w=0.15u l=100u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ follows slow rail changes, lags a 1 us fall
XPiso store kick store_a store sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ isolates the store once kick is up
XCstore store vss cap_cmim w=16u l=16u $ 0.4 pF, charges kick and feeds its reset through a 5 us dip
XPdip kick vdd store store sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ on when the rail falls a threshold below the store
XNkick kick vdd kick_r vss sg13_lv_nmos w=0.15u l=2u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ reset of kick, short for little coupling from the rail
XNkd1 kick_r kick_r kick_s vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two diodes keep the reset weak in a dip
XNkd2 kick_s kick_s vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide, so kick rests near VSS when cold
XNclr kick hold vss vss sg13_lv_nmos w=0.15u l=0.5u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ clears kick once hold is high, gated by trig it stopped the slow ramps at the Schmitt edge

* rail-level decision
* While kick is up, a PMOS with its gate at VSS weighs the rail against an NMOS
* driven by kick, and the PMOS wins above about 0.55 to 0.8 V. Only below that
* is sense emptied, so a droop to 0.85 V that fires the kick resets nothing.
XPfast dec vss vdd vdd sg13_lv_pmos w=0.3u l=3u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ rail-driven side, sets the level with XNdec
XNdec dec kick vss vss sg13_lv_nmos w=0.15u l=24u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ kick-driven side, long for little current while kick rests
XPd dec_n dec vdd vdd sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ inverter
XNd dec_n dec vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ inverter
XNdis sense dec_n vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ empties sense within the dip

* release delay, rppd 1 MOhm and cap_cmim 1.6 pF, fast discharge
XPrc rc_top hold vdd vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ charge path to the delay resistor
XRdelay rc_top delay vss rppd w=0.5u l=96u b=19 $ about 1 MOhm, 20 segments
XCdelay delay vss cap_cmim w=33u l=33u $ 1.6 pF, about 2 us with the resistor
XNrc delay hold vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ empties 1.6 pF within a 5 us dip at 0.5 V

* Schmitt trigger
XPs1 p_mid delay vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stack, 1 um for low rails
XPs2 trig delay p_mid vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stack
XNs2 trig delay n_mid vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stack
XNs1 n_mid delay vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input stack, 1 um for low rails
XPs3 p_mid trig vss vdd sg13_lv_pmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ hysteresis feedback
XNs3 n_mid trig vdd vss sg13_lv_nmos w=0.3u l=1u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ hysteresis feedback

* output
* Below 0.45 V every device is subthreshold and the Schmitt output lags a fast
* ramp, so trig is coupled to the rail and por_n to VSS to keep por_n low there.
XCtrig vdd trig cap_cmim w=5u l=5u $ about 40 fF
XPout por_n trig vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weaker than the pull-down at low rails
XNout por_n trig vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives kit logic and the latch
XCout por_n vss cap_cmim w=5u l=5u $ about 40 fF
.ends por
