* Auto-zeroed three-stage pseudo-NMOS comparator

* Input stage, AZ switch and dummy
* The NMOS gate has its own port so that the stability bench can break the loop there.
.subckt comparator_input gate top out sw dm pbias vdd vss
* L 0.5 um and W/L 24 for a low trip point at ss -40 C, which the AZ switch needs for its
* overdrive. Narrower than the first cut, whose drain and overlap were a third of the output's load.
xn out gate vss vss sg13_lv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 19.6 uA at typ and 1.2 V, 13.1 uA at slow_cold and 0.9 V. In slow mode 6.4 uA at typ and
* 1.2 V, 6.9 uA at ff 125 C and 0.88 V, 4.4 uA at slow_cold and 0.88 V.
xpf out pbias vdd vdd sg13_lv_pmos w=3u l=1u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 6 um by 0.5 um switch with a half-size dummy on each side. In auto-zero the array's plates sit
* between the reference's 5 kOhm and this switch, whose resistance set the loop's settling at the
* slow corners. A longer or wider switch loaded stage 1 and slowed its release instead.
xsw out sw top vss sg13_lv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdm top dm top vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xdmo out dm out vss sg13_lv_nmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* est. wire load
c_out out vss 2f
.ends comparator_input

* AC-coupled stage
.subckt comparator_coupled drive gate in out sw dm pbias vdd vss
* 14 fF, about the input's own capacitance with its Miller part. Larger loads the stage ahead.
xc in drive cap_cmim w=3u l=3u
xn out gate vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* a third of stage 1, from the bias copy
xpf out pbias vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Small switch with a half-size dummy on the input side. Without the dummy its charge
* moved the input 37 mV at typ, which is 7 mV of rail through the gain ahead.
xsw out sw in vss sg13_lv_nmos w=0.4u l=0.5u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdm in dm in vss sg13_lv_nmos w=0.2u l=0.5u as=0.068p ad=0.068p ps=1.08u pd=1.08u
* est. wire load
c_out out vss 2f
.ends comparator_coupled

* Phase sequencer
* Compare runs in order: stage 1 released, stages 2 and 3 released once stage 1 has settled
* from its own release, and only then the plates' VREF gates opened and the plates driven
* (released_n low tells the switches). Auto-zero starts late, so the output latch decides on
* a still chain.
.subckt comparator_drivers az az_late released_n sw1 dm1 sw2 dm2 sw3 dm3 pbias hdr_slow_n vdd vss
* Close delay, holds the chain for the latch after az rises
xdn1 dl1 az vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp1 dl1 az vdd vdd sg13_lv_pmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdn2 azd dl1 vss vss sg13_lv_nmos w=0.3u l=1.2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdp2 azd dl1 vdd vdd sg13_lv_pmos w=0.6u l=1.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Close gate, opens at once on az falling
xgn1 close_n az gx vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgn2 gx azd vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgp1 close_n az vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgp2 close_n azd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Holds the stack node at VSS while az is low. Left floating through compare, gx was kicked to
* -0.2 V (note on floating stack nodes). Off before azd rises, so the close delay stays.
xgk gx dl1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Stage 1 switch driver
xs1n sw1 close_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs1p sw1 close_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Dummy driver, a pass gate in step with the switch driver
* One inverter later, the switch's charge kicked the top plate by 70 mV before the dummies took it.
xd1n dm1 vdd close_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p dm1 vss close_n vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Switches' phase, same edges as sw1
xlan az_late close_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlap az_late close_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Stage 2 release delay
* The bias charges t2 as it charges a stage's output, so the wait tracks stage 1's settling.
xt2n t2 sw1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt2s t2s pbias vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* small fixed share in slow mode, where the bias runs at a third of its fast current
xt2q t2s hdr_slow_n vdd vdd sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xt2p t2 sw1 t2s vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2n sw2 t2 vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs2p sw2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Release delay to stage 3
xt3n t3 sw2 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xt3p t3 sw2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xs3n sw3 t3 vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3p sw3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Stage 2 and 3 dummy drivers
xd2n dm2 sw2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2p dm2 sw2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xd3n dm3 sw3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3p dm3 sw3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Plates released after stage 3
xrn t4 sw3 vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrp t4 sw3 vdd vdd sg13_lv_pmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xron released_n t4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrop released_n t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends comparator_drivers

* Constant-gm bias of the headers
* Every stage and the latch's input stage draw mirrors of this loop's current, in both modes.
* Stage 1 keeps 0.67 of its 1.2 V typ current at slow_cold and 0.9 V, where a header with its
* gate at VSS kept a third. In slow mode the loop runs on three times the resistance, at about
* a third of its fast current. Slow headers with their gates at VSS stood here before. At ff,
* 125 C and 0.88 V they gave 0.8 uA to stage 1, which left every stage in deep weak inversion,
* and the off AZ switches then leaked the decision away within the compare (note on slow-mode
* bias against hot leakage).
.subckt comparator_bias pquiet pbias hdr_fast_n hdr_slow_n vdd vss
* mode decode, run high in either mode
xen_p en hdr_fast_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xen_n en hdr_fast_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsl_p slow hdr_slow_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsl_n slow hdr_slow_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xrun_pf run hdr_fast_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrun_ps run hdr_slow_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrun_nf run hdr_fast_n run_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrun_ns run_mid hdr_slow_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_p pquiet run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xoff_n nbias hdr_fast_n off_mid vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xoff_ns off_mid hdr_slow_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* beta multiplier in weak inversion: I = n Ut ln(4) / R
xn1 nbias nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn2 pquiet nbias rs vss sg13_lv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xr rs rslow vss rppd w=0.5u l=45u b=0  $ 60 um left stage 1 unsettled at the strobe at slow_cold
xrs rslow vss vss rppd w=0.5u l=90u b=0  $ slow mode, 180 um misread 10 mV of rail at ff 125 C
* Shorts the slow part in fast mode. Its 110 Ohm at ss -40 C and 0.88 V lowers the fast
* current by 0.5 %.
xrb rslow en vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp3 pquiet pquiet vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp4 nbias pquiet vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Start-up, on while the loop carries no current
* Its sense copy outruns the weak pull-down once the loop runs, and ok goes to the rail.
* The follower that stood here never turned off and added 5 uA at typ (note on start-up of the
* constant-gm bias).
xs1 ok pquiet vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 ok en vss vss sg13_lv_nmos w=0.15u l=12u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* weaker pull-down for the slow loop's smaller sense current, 0.3 uA at slow_cold
xs2s ok slow vss vss sg13_lv_nmos w=0.15u l=40u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xs_off ok run vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xs3 nbias ok vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* holds pquiet to the rail through ripple
xcp pquiet vdd cap_cmim w=5u l=5u

* Copy of the loop current for every load but stage 1
* The latch's input stage and the later stages swing while stage 1 compares and kick their
* headers' gate line through the overlap. On the loop's own node such a kick relaxed over
* tens of ns and moved stage 1's current (note on the bias line kicked in compare).
xcn pbias nbias vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcd pbias pbias vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_c pbias run vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xcq pbias vdd cap_cmim w=5u l=5u
.ends comparator_bias

.subckt comparator top out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd vss
xbias pquiet pbias hdr_fast_n hdr_slow_n vdd vss comparator_bias
xdrivers az az_late released_n sw1 dm1 sw2 dm2 sw3 dm3 pbias hdr_slow_n vdd vss comparator_drivers
xstage1 top top s1 sw1 dm1 pquiet vdd vss comparator_input
xstage2 s1 g2 g2 s2 sw2 dm2 pbias vdd vss comparator_coupled
xstage3 s2 g3 g3 out sw3 dm3 pbias vdd vss comparator_coupled
.ends comparator
