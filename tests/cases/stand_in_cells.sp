* Stand-ins for the kit cells and the blocks, for testing the benches' measurements
.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = v(A) > 0.7 ? v(VDD) : 0
.ends
.subckt sg13g2_buf_2 X A VDD VSS
bx X VSS v = v(A) > 0.7 ? v(VDD) : 0
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS v = v(A) > v(VDD) / 2 ? 0 : v(VDD)
.ends

* bot_fix carries the rail and each segment its select, so the array stand-in knows the tap
.subckt switches az released_n s1 s2 s3 s4 s5 s6 s7 s8 bot_fix bot_base b1 b2 b3 b4 b5 b6 b7 b8 vref vdd vss
bfix bot_fix vss v = v(vdd)
bbase bot_base vss v = 0
b1 b1 vss v = v(s1) > v(vdd) / 2 ? 1 : 0
b2 b2 vss v = v(s2) > v(vdd) / 2 ? 1 : 0
b3 b3 vss v = v(s3) > v(vdd) / 2 ? 1 : 0
b4 b4 vss v = v(s4) > v(vdd) / 2 ? 1 : 0
b5 b5 vss v = v(s5) > v(vdd) / 2 ? 1 : 0
b6 b6 vss v = v(s6) > v(vdd) / 2 ? 1 : 0
b7 b7 vss v = v(s7) > v(vdd) / 2 ? 1 : 0
b8 b8 vss v = v(s8) > v(vdd) / 2 ? 1 : 0
.ends

* top is the rail minus the tap's threshold, which is off by {offset_a} + {offset_b} tap + {offset_c} tap^2
* and moves with the time of the read by {offset_m} V/s
.subckt attenuator top bot_fix bot_base b1 b2 b3 b4 b5 b6 b7 b8 vss
btap tap vss v = v(b1) + v(b2) + v(b3) + v(b4) + v(b5) + v(b6) + v(b7) + v(b8)
btop top vss v = v(bot_fix) - 0.9 - 0.02 * v(tap) - {offset_a} - {offset_b} * v(tap) - {offset_c} * v(tap) * v(tap)
+ - {offset_m} * time
.ends

* oscillator of period {osc_period} and high phase {osc_high} while osc_en is high, first rise
* 50 ns after the start
.subckt burst_osc osc_en osc vdd vss
vring ring vss pulse(0 1 50n 1p 1p {osc_high} {osc_period})
bosc osc vss v = v(osc_en) > v(vdd) / 2 ? v(vdd) * v(ring) : 0
.ends

.subckt comparator top out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd vss
bout out vss v = v(top) < 0 ? v(vdd) : 0
.ends

.subckt out_latch in strobe por_n pbias hdr_fast_n hdr_slow_n trip vdd vss
btrip trip vss v = v(in)
.ends
