* Burst oscillator for slow-mode conversions
.subckt burst_osc osc_en osc vdd vss

* enable and run control
* The ring keeps running after osc_en falls until osc has fallen, so the last
* high pulse is never cut short, and then rests with stage 1 low. No new rising
* edge can start after disable, since run falls as soon as osc falls.
XPor1 run_mid osc_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u $ NOR of osc_en and osc
XPor2 run_n osc run_mid vdd sg13_lv_pmos w=0.6u l=0.13u as=0.20p ad=0.20p ps=1.88u pd=1.88u $ NOR of osc_en and osc
XNor1 run_n osc_en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ NOR of osc_en and osc
XNor2 run_n osc vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ NOR of osc_en and osc
XPrun run run_n vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ inverter
XNrun run run_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ inverter

* ring stages, pseudo-NMOS as in the comparator
* Headers of 0.2 by 8 um with the gate at VSS, about 0.9 uA at typ. The period follows
* their current over process, temperature and rail, not the comparator's bias.
* Stage 1 keeps its header while osc is high. Gated by osc_en alone, it stalled
* stage 1 just above the buffer threshold when osc_en fell right after a rising edge.
XH1 s1 run_n vdd vdd sg13_lv_pmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak header, sets the period
XN1 s1 s5 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L as comparator stage 2
XH2 s2 run_n vdd vdd sg13_lv_pmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak header, sets the period
XN2 s2 s1 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L as comparator stage 2
XH3 s3 run_n vdd vdd sg13_lv_pmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak header, sets the period
XN3 s3 s2 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L as comparator stage 2
XH4 s4 run_n vdd vdd sg13_lv_pmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak header, sets the period
XN4 s4 s3 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L as comparator stage 2
XH5 s5 run_n vdd vdd sg13_lv_pmos w=0.2u l=8u as=0.068p ad=0.068p ps=1.08u pd=1.08u $ weak header, sets the period
XN5 s5 s4 vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ L as comparator stage 2
* W 1 um: wider inputs cut the slow_hot 0.88 V to typ period ratio only from 2.9
* to 2.8 and leak more when off.

* stage timing caps
* About 60 fF each: period near 170 ns at typ and 500 ns at slow_hot and 0.88 V.
XC1 s1 vss cap_cmim w=6.25u l=6.25u $ sets the period
XC2 s2 vss cap_cmim w=6.25u l=6.25u $ sets the period
XC3 s3 vss cap_cmim w=6.25u l=6.25u $ sets the period
XC4 s4 vss cap_cmim w=6.25u l=6.25u $ sets the period
XC5 s5 vss cap_cmim w=6.25u l=6.25u $ sets the period

* rest state s1 = 0, s2 = 1, s3 = 0, s4 = 1, s5 = 0
XNr1 s1 run_n vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ holds stage 1 low at rest
XPr2 s2 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ holds stage 2 high at rest
XPr4 s4 run vdd vdd sg13_lv_pmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ holds stage 4 high at rest

* output buffer
XPb1 s1_n s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.10p ad=0.10p ps=1.28u pd=1.28u $ small, stage 1 load
XNb1 s1_n s1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u $ small, stage 1 load
XPb2 osc s1_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the logic input
XNb2 osc s1_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives the logic input
.ends burst_osc
