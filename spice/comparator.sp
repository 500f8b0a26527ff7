* Auto-zeroed three-stage pseudo-NMOS comparator

* Input stage, AZ switch and dummy
* The NMOS gate has its own port so that the stability bench can break the loop there.
.subckt comparator_input gate top out sw dm hdr_fast_n hdr_slow_n vdd vss
* L 0.5 um gives W/L 32 on the gate area of an 8 um by 1 um device, deeper in weak inversion for a lower alpha
xn out gate vss vss sg13_lv_nmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 10 uA at typ, L 4 um keeps the header saturated
xpf out hdr_fast_n vdd vdd sg13_lv_pmos w=1.3u l=4u as=0.442p ad=0.442p ps=3.28u pd=3.28u
* 1.7 uA at typ
xps out hdr_slow_n vdd vdd sg13_lv_pmos w=0.4u l=8u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* 2 um by 1 um switch with a half-size dummy on each side
* The output-side dummy matters as much as the top-side one: without it the output
* drops by about 80 mV at release and recovers only after stage 2 has let go, which
* stage 2 takes as signal.
xsw out sw top vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdm top dm top vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdmo out dm out vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* est. wire load
c_out out vss 2f
.ends comparator_input

* AC-coupled stage
.subckt comparator_coupled drive gate in out sw hdr_fast_n hdr_slow_n vdd vss
* 73 fF, about three times the input's own capacitance
xc in drive cap_cmim w=7u l=7u
xn out gate vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 5 uA at typ
xpf out hdr_fast_n vdd vdd sg13_lv_pmos w=0.65u l=4u as=0.221p ad=0.221p ps=1.98u pd=1.98u
* 0.9 uA at typ
xps out hdr_slow_n vdd vdd sg13_lv_pmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* Small switch, its injection divides by the gain ahead
xsw out sw in vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* est. wire load
c_out out vss 2f
.ends comparator_coupled

* Switch drivers
.subckt comparator_drivers az sw1 dm1 sw2 sw3 vdd vss
* Close delay, holds out for 1 ns after az rises at fast_cold and 1.32 V
xdn1 dl1 az vss vss sg13_lv_nmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1 dl1 az vdd vdd sg13_lv_pmos w=0.6u l=1.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn2 azd dl1 vss vss sg13_lv_nmos w=0.3u l=1.8u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 azd dl1 vdd vdd sg13_lv_pmos w=0.6u l=1.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Close gate, opens at once on az falling
xgn1 close_n az gx vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgn2 gx azd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgp1 close_n az vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2 close_n azd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Stage 1 switch driver
xs1n sw1 close_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p sw1 close_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Dummy driver, one gate after the switch so the dummy never pulls on a closed loop
xd1n dm1 sw1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1p dm1 sw1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Release delay to stage 2
xt2n t2 sw1 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2p t2 sw1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs2n sw2 t2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2p sw2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Release delay to stage 3
xt3n t3 sw2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p t3 sw2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3n sw3 t3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3p sw3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends comparator_drivers

.subckt comparator top out az hdr_fast_n hdr_slow_n vdd vss
xdrivers az sw1 dm1 sw2 sw3 vdd vss comparator_drivers
xstage1 top top s1 sw1 dm1 hdr_fast_n hdr_slow_n vdd vss comparator_input
xstage2 s1 g2 g2 s2 sw2 hdr_fast_n hdr_slow_n vdd vss comparator_coupled
xstage3 s2 g3 g3 out sw3 hdr_fast_n hdr_slow_n vdd vss comparator_coupled
.ends comparator
