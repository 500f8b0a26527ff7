* Comparator output latch
.subckt out_latch in strobe por_n hdr_fast_n hdr_slow_n trip vdd vss

* Input stage
* A quarter of the comparator's third-stage current density, so an unresolved comparator reads as a trip
xni sense in vss vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2.8 uA and 0.5 uA at typ
xpf sense hdr_fast_n vdd vdd sg13_lv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xps sense hdr_slow_n vdd vdd sg13_lv_pmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Parks the input low while both headers are off
xpk1 sense hdr_fast_n park vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpk2 park hdr_slow_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* est. wire load
c_sense sense vss 2f

* Capture, reset gives trip
xff held trip strobe sense por_n vdd vss sg13g2_dfrbp_1
.ends out_latch
