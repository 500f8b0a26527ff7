* Stand-ins for the settle bench's measurement: the threshold moves with the time of the read
* ({offset_m} V/s) and with the rail of the first conversion ({offset_up} and {offset_down} of
* the step above and below), on top of a fixed {offset_a}
.subckt sg13g2_buf_1 X A VDD VSS
bx X VSS v = v(A) > 0.7 ? v(VDD) : 0
.ends
.subckt sg13g2_buf_2 X A VDD VSS
bx X VSS v = v(A) > 0.7 ? v(VDD) : 0
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
by Y VSS v = v(A) > v(VDD) / 2 ? 0 : v(VDD)
.ends

.subckt switches az released_n s1 s2 s3 s4 s5 s6 s7 s8 bot_fix bot_base b1 b2 b3 b4 b5 b6 b7 b8 vref vdd vss
bfix bot_fix vss v = v(vdd)
.ends

* mem holds the rail of the operating point, the first conversion's rail, for 1 ms
.subckt attenuator top bot_fix bot_base b1 b2 b3 b4 b5 b6 b7 b8 vss
rmem bot_fix mem 1meg
cmem mem vss 1n
bup up vss v = v(mem) > v(bot_fix) ? v(mem) - v(bot_fix) : 0
bdown down vss v = v(mem) < v(bot_fix) ? v(mem) - v(bot_fix) : 0
btop top vss v = v(bot_fix) - 0.9 - {offset_a} - {offset_m} * time - {offset_up} * v(up) - {offset_down} * v(down)
.ends

.subckt comparator top out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd vss
bout out vss v = v(top) < 0 ? v(vdd) : 0
.ends

.subckt out_latch in strobe por_n pbias hdr_fast_n hdr_slow_n trip vdd vss
btrip trip vss v = v(in)
.ends
