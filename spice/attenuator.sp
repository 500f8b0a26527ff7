* Headsag capacitor attenuator

* PLUS is the MIM top plate (to the comparator), MINUS the Metal5 bottom plate.
* Sizes include the kit's 40 aF/um edge term: C = 1.5 fF/um2 * w * l + 0.08 fF/um * (w + l).
.subckt attenuator top bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vss

* always-VSS part, 4 x 41.667 fF = 166.67 fF
Xfix1 top bot_fix cap_cmim w=5.185u l=5.25u
Xfix2 top bot_fix cap_cmim w=5.185u l=5.25u
Xfix3 top bot_fix cap_cmim w=5.185u l=5.25u
Xfix4 top bot_fix cap_cmim w=5.185u l=5.25u

* always-VDD base, 7 x 40.432 fF = 283.02 fF
Xbase1 top bot_base cap_cmim w=5.255u l=5.025u
Xbase2 top bot_base cap_cmim w=5.255u l=5.025u
Xbase3 top bot_base cap_cmim w=5.255u l=5.025u
Xbase4 top bot_base cap_cmim w=5.255u l=5.025u
Xbase5 top bot_base cap_cmim w=5.255u l=5.025u
Xbase6 top bot_base cap_cmim w=5.255u l=5.025u
Xbase7 top bot_base cap_cmim w=5.255u l=5.025u

* segments, code k puts 1..k on VSS
Xseg1 top bot1 cap_cmim w=2.295u l=2.005u  $ 7.246 fF
Xseg2 top bot2 cap_cmim w=2.195u l=2.005u  $ 6.937 fF
Xseg3 top bot3 cap_cmim w=2.2u l=1.915u  $ 6.649 fF
Xseg4 top bot4 cap_cmim w=2.065u l=1.955u  $ 6.377 fF
Xseg5 top bot5 cap_cmim w=2.065u l=1.875u  $ 6.123 fF
Xseg6 top bot6 cap_cmim w=2.025u l=1.835u  $ 5.883 fF
Xseg7 top bot7 cap_cmim w=2.005u l=1.78u  $ 5.656 fF
Xseg8 top bot8 cap_cmim w=1.885u l=1.82u  $ 5.442 fF

* est. wire loads
Cwire_top top vss 3f  $ est. wire load, top-plate route to the comparator
Cwire_fix bot_fix vss 3f  $ est. wire load
Cwire_base bot_base vss 4f  $ est. wire load
Cwire_bot1 bot1 vss 0.5f  $ est. wire load
Cwire_bot2 bot2 vss 0.5f  $ est. wire load
Cwire_bot3 bot3 vss 0.5f  $ est. wire load
Cwire_bot4 bot4 vss 0.5f  $ est. wire load
Cwire_bot5 bot5 vss 0.5f  $ est. wire load
Cwire_bot6 bot6 vss 0.5f  $ est. wire load
Cwire_bot7 bot7 vss 0.5f  $ est. wire load
Cwire_bot8 bot8 vss 0.5f  $ est. wire load
.ends attenuator
