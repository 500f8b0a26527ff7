* power-on reset with rail-level detector
.subckt por por_n vdd vss

* rail-level detector
* The chain (an NMOS diode drop plus a PMOS threshold) lifts sense once the rail
* clears both and outpulls the bleeders. After release a second chain PMOS joins,
* which lowers the falling level by the hysteresis. Chain devices are 1 um wide
* to stay clear of the narrow-width threshold rise.
XNdiode vdd vdd chain vss sg13_lv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ wide diode, one threshold of the level
XPchain sense vss chain chain sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second threshold of the level
XPhyst hyst_mid vss chain chain sg13_lv_pmos w=1u l=3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hysteresis
XPswitch sense hold hyst_mid chain sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ on after release
XNbleed sense vdd vss vss sg13_lv_nmos w=0.15u l=500u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 50 nA at 1.2 V, typ

* The gate-off bleeder adds a leakage that grows with temperature and with a fast
* process, so the chain needs more drive there. It offsets the fall of both chain
* thresholds when hot and keeps the level inside 0.55 to 0.8 V at every corner.
XNleak sense vss vss vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ level tempco compensation
XCsense sense vss cap_cmim w=18u l=18u $ 0.5 pF, absorbs bleeder channel charge on fast ramps

* dip kick
* The sense cap holds sense up when the rail drops faster than the bleeder can
* follow, so a rail that falls below the still-charged delay node by a PMOS
* threshold turns on a discharge of sense.
XPdip kick vdd delay delay sg13_lv_pmos w=0.3u l=0.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ on when the rail falls a threshold below delay
XNkick kick vdd vss vss sg13_lv_nmos w=0.15u l=10u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak reset of kick
XNdis sense kick vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ empties the sense cap within a dip

* level restore
* High sense rests a diode and a threshold below the rail, so the pull-up is
* current limited to keep its subthreshold current off the budget.
XPlimit limit_mid vss vdd vdd sg13_lv_pmos w=0.15u l=40u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ limits the restore current to a few nA
XPi1 hold sense limit_mid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ restore pull-up
XNi1 hold sense vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ short channel, off at low rail leakage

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
