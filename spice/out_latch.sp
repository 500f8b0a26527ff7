* Comparator output latch
* Nothing here regenerates while strobe is low. The kit flip-flop that stood here followed
* its input then and regenerated whenever sense crossed its threshold, which stopped ngspice.
.subckt out_latch in strobe por_n pbias hdr_fast_n hdr_slow_n trip vdd vss

* Input stage
* Its switching level, below stage 3's auto-zero level, is what makes an unresolved
* comparator read as a trip.
* A third of the comparator's third-stage current density, on a quarter of the first cut's
* gate area, which loaded stage 3
xni sense in vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 0.6 of a bias branch from the bias copy, in both modes. In slow mode 2.0 uA at ff 125 C
* and 0.88 V, 13 times the input device's leakage with its gate at VSS.
xpf sense pbias vdd vdd sg13_lv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Parks the input low while both headers are off
xpk1 sense hdr_fast_n park vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk2 park hdr_slow_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Gain stages
* They give the StrongARM a complementary pair that leaves the rails only within a few
* millivolts of the input stage's switching level, so the decision falls where sense
* crosses half the rail, as the comparator bench's latch level assumes.
* P at 1.5 times N for a switching level at half the rail
xan1 sense_n sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xap1 sense_n sense vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xan2 sense_buffered sense_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xap2 sense_buffered sense_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u

* StrongARM stage
* Precharged while strobe is low, decides on the rising edge, holds until strobe falls
* Twice an input device, so the pair sets the current
xtail tail strobe vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* L of 0.3 um lowers the threshold to 0.38 V at ss -40 C, for 27 times the current of
* L 0.13 um at half of a 0.85 V rail and the same when fully on
xis set_drain sense_n tail vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic clear_drain sense_buffered tail vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Cross-coupled pair, L 0.3 um as the inputs
xls set_n clear_n set_drain vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlc clear_n set_n clear_drain vss sg13_lv_nmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlps set_n clear_n vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpc clear_n set_n vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Output precharge, within 1 ns at slow_cold
xrs set_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrc clear_n strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Drain precharge, so no decision carries over, small loads
xrds set_drain strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdc clear_drain strobe vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Kickback compensation
* As the drains fall they pull both input gates down through their overlap capacitance,
* about 80 mV on these high-impedance nodes near balance at slow_cold 0.85 V, and a
* decision there then took up to 20 ns. When strobe rises, each device's channel takes
* charge from its input node and lifts it by a like amount. Same size on both inputs,
* the smallest tried that kept decisions near balance within 3 ns there.
xks sense_n strobe sense_n vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkc sense_buffered strobe sense_buffered vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Bridge between the pair's drains, on once either output has fallen
* In fast mode the input swaps during auto-zero while strobe is still high. The bridge
* keeps a path to ground under the low output through whichever input device is on, so
* the stage holds statically. It is off during the decision, so it does not dilute it.
* Minimum size, drives the bridge gate only
xdp1 decided set_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 decided clear_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn1 decided set_n decided_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn2 decided_mid clear_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Narrow and long, only has to beat leakage
xbridge set_drain decided clear_drain vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Set/reset latch
* held = nand(set_n, held_n, por_n), so por_n low sets it whatever the StrongARM holds.
* The logic keeps strobe low while por_n is low, so trip stays 1 until the next edge.
* P at 1.5 times a single N
xhp1 held set_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhp2 held held_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xhp3 held por_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Three in series, three times a single N
xhn1 held set_n held_mid vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xhn2 held_mid held_n held_low vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xhn3 held_low por_n vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* held_n = nand(clear_n, held)
xkp1 held_n clear_n vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xkp2 held_n held vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* As wide as the three-input side, so both StrongARM outputs see the same load
xkn1 held_n clear_n held_n_mid vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xkn2 held_n_mid held vss vss sg13_lv_nmos w=0.9u l=0.13u as=0.306p ad=0.306p ps=2.48u pd=2.48u

* Output buffer
* From held, the node that por_n sets
* Small first stage, P at 1.5 times N
xbn1 trip_n held vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbp1 trip_n held vdd vdd sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
* Kit inverter size, for one kit input and its wire
xbn2 trip trip_n vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xbp2 trip trip_n vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

* est. wire load
c_sense sense vss 2f
c_sense_n sense_n vss 1f
c_sense_buffered sense_buffered vss 1f
c_tail tail vss 0.5f
c_set_drain set_drain vss 0.5f
c_clear_drain clear_drain vss 0.5f
c_set_n set_n vss 1f
c_clear_n clear_n vss 1f
c_decided decided vss 0.5f
c_held held vss 1f
c_held_n held_n vss 1f
c_trip_n trip_n vss 0.5f
.ends out_latch
