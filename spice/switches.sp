* Headsag bottom-plate switches

.subckt switches az released_n seg_vss1 seg_vss2 seg_vss3 seg_vss4 seg_vss5 seg_vss6 seg_vss7 seg_vss8
+ bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vref vdd vss

* VREF opens with stage 1's release, the plates are driven once stage 3 is released
* Stage 1 takes the VREF gates' kick before stages 2 and 3 store their levels, so the kick
* returns only as a fixed offset of its own size once the plates are driven. Opened after
* stage 3, it reached a chain that was already free and drove it to the trip side before the
* plates' step (note on the VREF gate kick).
Xopen_p open az vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xopen_n open az vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* VREF enable, held off until the drive gates have been off for a while
Xvref_on_pa vref_on_m open vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xvref_on_pb vref_on drive_sense vref_on_m vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xvref_on_na vref_on open vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xvref_on_nb vref_on drive_sense vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* Stack keeper, gated like the PMOS at the rail. Each series node below has one small device
* that holds it while its stack is off and never fights the stack (note on floating stack nodes).
Xvref_on_k vref_on_m open vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xvref_b1_p vref_on_n vref_on vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xvref_b1_n vref_on_n vref_on vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xvref_b2_p vref_on_b vref_on_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xvref_b2_n vref_on_b vref_on_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* complementary VREF gates with matched delay
* The dummies switch in step with the VREF gates. One inverter later, the floating plates
* took an 85 mV kick and stage 1 had to recover from it before stages 2 and 3 could go.
Xvref_gp_p vref_gp vref_on_b vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ about 65 fF of VREF PMOS gates
Xvref_gp_n vref_gp vref_on_b vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xvref_gn_n vref_gn vdd vref_on_b vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ always-on pass gate, also drives the dummies
Xvref_gn_p vref_gn vss vref_on_b vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* VREF off sense, break-before-make delay
Xvref_rc_p vref_rc_m vref_gn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xvref_rc_r vref_rc_m vref_rc vss rppd w=0.5u l=60u b=0  $ 31 kOhm, 0.5 ns non-overlap at ff -40 C and 1.32 V
Xvref_rc_n vref_rc vref_gn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xvref_rc_c vref_rc vss cap_cmim w=2.5u l=2.5u  $ 9.8 fF
Xvref_sense_p vref_sense vref_rc vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xvref_sense_n vref_sense vref_rc vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* drive enable, off at once on az rising
* NOR of az, the VREF off sense and released_n
Xdrive_pa drive_m az vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xdrive_pb drive_r released_n drive_m vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xdrive_pc drive vref_sense drive_r vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u
Xdrive_na drive az vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrive_nb drive vref_sense vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrive_nc drive released_n vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* stack keepers
Xdrive_km drive_m az vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xdrive_kr drive_r released_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* complementary drive with matched delay
* The pass gate stands in for the inverter of the other branch, so the PMOS and the NMOS
* plate switches turn on together and the top plate moves only by the net step.
Xdrive_n_p drive_n drive vdd vdd sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xdrive_n_n drive_n drive vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrive_d_n drive_d vdd drive vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ always-on pass gate
Xdrive_d_p drive_d vss drive vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbase_gp_p base_gp drive_d vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xbase_gp_n base_gp drive_d vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ turns the base on
Xfix_gn_p fix_gn drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ turns the fixed part on
Xfix_gn_n fix_gn drive_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* drive off sense, break-before-make delay
Xdrive_rc_p drive_rc_m fix_gn vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xdrive_rc_r drive_rc_m drive_rc vss rppd w=0.5u l=60u b=0  $ 31 kOhm, likewise
Xdrive_rc_n drive_rc fix_gn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrive_rc_c drive_rc vss cap_cmim w=2.5u l=2.5u  $ 9.8 fF
Xdrive_sense_p drive_sense drive_rc vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xdrive_sense_n drive_sense drive_rc vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* VREF reservoir
* Each VREF gate leaves half its channel charge on the reference side. Behind only the source's
* 5 kOhm that side rose 150 mV, so more than half went to the floating plates and lifted the top
* plate by 12 mV at slow_hot while they waited for the drive. A larger reservoir slows the
* reference's recovery from the charge that the plates return at each auto-zero.
Xvref_reservoir vref vss cap_cmim w=8u l=8u  $ 100 fF

* always-VSS part
* The plate switches of the base and the fixed part must turn on within a few ps of each
* other: 50 ps of skew moves the top plate 50 mV the wrong way near the threshold.
* The VREF PMOS widths follow the plate sizes. Wider gates settle the plates faster at
* ss -40 C but draw more channel charge from vref at every reconnection.
Xfix_vref_p bot_fix vref_gp vref vdd sg13_lv_pmos w=10u l=0.2u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ L = 0.2 um gives the lowest on-resistance per width at VSG = 0.6 V
Xfix_vref_n bot_fix vref_gn vref vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xfix_dummy bot_fix vref_gn bot_fix vdd sg13_lv_pmos w=5.2u l=0.2u as=1.77p ad=1.77p ps=11.08u pd=11.08u  $ 0.52 of the gate, absorbs its channel charge
Xfix_vss bot_fix fix_gn vss vss sg13_lv_nmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ sized with the base switch, see above

* always-VDD base
Xbase_vref_p bot_base vref_gp vref vdd sg13_lv_pmos w=16u l=0.2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xbase_vref_n bot_base vref_gn vref vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Xbase_dummy bot_base vref_gn bot_base vdd sg13_lv_pmos w=8.3u l=0.2u as=2.82p ad=2.82p ps=17.28u pd=17.28u
Xbase_vdd bot_base base_gp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 4 um against 1.6 um for the fixed part: equal plate time constants at typ

* segment 1
Xseg1_vref_p bot1 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg1_vref_n bot1 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg1_dummy bot1 vref_gn bot1 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg1_vdd bot1 seg1_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum width, L sets the segment's time constant near the base's
Xseg1_vss bot1 seg1_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ likewise, near the fixed part's
Xseg1_inv_p seg1_b seg_vss1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg1_inv_n seg1_b seg_vss1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
* gate logic: VDD when drive and not seg_vss, VSS when drive and seg_vss
Xseg1_gp_pa seg1_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg1_gp_pb seg1_gp seg1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg1_gp_na seg1_gp drive_d seg1_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg1_gp_nb seg1_gp_m seg1_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Stack keepers on the code alone. A keeper of the NOR's node switched by drive_n slowed
* drive_n and the fixed part's switch behind the base by enough to kick the top plate.
Xseg1_gp_k seg1_gp_m seg1_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg1_gn_pa seg1_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg1_gn_pb seg1_gn seg1_b seg1_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg1_gn_na seg1_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg1_gn_nb seg1_gn seg1_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg1_gn_k seg1_gn_m seg_vss1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 2
Xseg2_vref_p bot2 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg2_vref_n bot2 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_dummy bot2 vref_gn bot2 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg2_vdd bot2 seg2_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_vss bot2 seg2_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_inv_p seg2_b seg_vss2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg2_inv_n seg2_b seg_vss2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_gp_pa seg2_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg2_gp_pb seg2_gp seg2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg2_gp_na seg2_gp drive_d seg2_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg2_gp_nb seg2_gp_m seg2_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg2_gp_k seg2_gp_m seg2_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_gn_pa seg2_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg2_gn_pb seg2_gn seg2_b seg2_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg2_gn_na seg2_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_gn_nb seg2_gn seg2_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg2_gn_k seg2_gn_m seg_vss2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 3
Xseg3_vref_p bot3 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg3_vref_n bot3 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_dummy bot3 vref_gn bot3 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg3_vdd bot3 seg3_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_vss bot3 seg3_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_inv_p seg3_b seg_vss3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg3_inv_n seg3_b seg_vss3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_gp_pa seg3_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg3_gp_pb seg3_gp seg3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg3_gp_na seg3_gp drive_d seg3_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg3_gp_nb seg3_gp_m seg3_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg3_gp_k seg3_gp_m seg3_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_gn_pa seg3_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg3_gn_pb seg3_gn seg3_b seg3_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg3_gn_na seg3_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_gn_nb seg3_gn seg3_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg3_gn_k seg3_gn_m seg_vss3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 4
Xseg4_vref_p bot4 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg4_vref_n bot4 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_dummy bot4 vref_gn bot4 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg4_vdd bot4 seg4_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_vss bot4 seg4_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_inv_p seg4_b seg_vss4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg4_inv_n seg4_b seg_vss4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_gp_pa seg4_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg4_gp_pb seg4_gp seg4_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg4_gp_na seg4_gp drive_d seg4_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg4_gp_nb seg4_gp_m seg4_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg4_gp_k seg4_gp_m seg4_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_gn_pa seg4_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg4_gn_pb seg4_gn seg4_b seg4_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg4_gn_na seg4_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_gn_nb seg4_gn seg4_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg4_gn_k seg4_gn_m seg_vss4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 5
Xseg5_vref_p bot5 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg5_vref_n bot5 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_dummy bot5 vref_gn bot5 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg5_vdd bot5 seg5_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_vss bot5 seg5_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_inv_p seg5_b seg_vss5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg5_inv_n seg5_b seg_vss5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_gp_pa seg5_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg5_gp_pb seg5_gp seg5_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg5_gp_na seg5_gp drive_d seg5_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg5_gp_nb seg5_gp_m seg5_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg5_gp_k seg5_gp_m seg5_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_gn_pa seg5_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg5_gn_pb seg5_gn seg5_b seg5_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg5_gn_na seg5_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_gn_nb seg5_gn seg5_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg5_gn_k seg5_gn_m seg_vss5 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 6
Xseg6_vref_p bot6 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg6_vref_n bot6 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_dummy bot6 vref_gn bot6 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg6_vdd bot6 seg6_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_vss bot6 seg6_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_inv_p seg6_b seg_vss6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg6_inv_n seg6_b seg_vss6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_gp_pa seg6_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg6_gp_pb seg6_gp seg6_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg6_gp_na seg6_gp drive_d seg6_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg6_gp_nb seg6_gp_m seg6_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg6_gp_k seg6_gp_m seg6_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_gn_pa seg6_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg6_gn_pb seg6_gn seg6_b seg6_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg6_gn_na seg6_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_gn_nb seg6_gn seg6_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg6_gn_k seg6_gn_m seg_vss6 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 7
Xseg7_vref_p bot7 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg7_vref_n bot7 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_dummy bot7 vref_gn bot7 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg7_vdd bot7 seg7_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_vss bot7 seg7_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_inv_p seg7_b seg_vss7 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg7_inv_n seg7_b seg_vss7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_gp_pa seg7_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg7_gp_pb seg7_gp seg7_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg7_gp_na seg7_gp drive_d seg7_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg7_gp_nb seg7_gp_m seg7_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg7_gp_k seg7_gp_m seg7_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_gn_pa seg7_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg7_gn_pb seg7_gn seg7_b seg7_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg7_gn_na seg7_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_gn_nb seg7_gn seg7_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg7_gn_k seg7_gn_m seg_vss7 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* segment 8
Xseg8_vref_p bot8 vref_gp vref vdd sg13_lv_pmos w=0.8u l=0.2u as=0.272p ad=0.272p ps=2.28u pd=2.28u
Xseg8_vref_n bot8 vref_gn vref vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_dummy bot8 vref_gn bot8 vdd sg13_lv_pmos w=0.415u l=0.2u as=0.141p ad=0.141p ps=1.51u pd=1.51u
Xseg8_vdd bot8 seg8_gp vdd vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_vss bot8 seg8_gn vss vss sg13_lv_nmos w=0.15u l=0.4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_inv_p seg8_b seg_vss8 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg8_inv_n seg8_b seg_vss8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_gp_pa seg8_gp drive_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg8_gp_pb seg8_gp seg8_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg8_gp_na seg8_gp drive_d seg8_gp_m vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg8_gp_nb seg8_gp_m seg8_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseg8_gp_k seg8_gp_m seg8_b vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_gn_pa seg8_gn_m drive_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg8_gn_pb seg8_gn seg8_b seg8_gn_m vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xseg8_gn_na seg8_gn drive_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_gn_nb seg8_gn seg8_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xseg8_gn_k seg8_gn_m seg_vss8 vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends switches
