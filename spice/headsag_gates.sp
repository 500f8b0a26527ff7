* Headsag top level, control logic as synthesised sg13g2 cells

.include $ROOT/build/gates/headsag_ctrl_gates.sp

.subckt headsag_gates vdd vss vref clk fast thr2 thr1 thr0 flag rst_n

* logic
xctl clk fast thr2 thr1 thr0 por_n trip osc l_az l_strobe l_hdr_fast_n l_hdr_slow_n l_osc_en
+ l_seg8 l_seg7 l_seg6 l_seg5 l_seg4 l_seg3 l_seg2 l_seg1 l_flag l_rst_n vdd vss headsag_ctrl_gates

xbaz az l_az vdd vss sg13g2_buf_2
xbst strobe l_strobe vdd vss sg13g2_buf_1
xbhf hdr_fast_n l_hdr_fast_n vdd vss sg13g2_buf_1
xbhs hdr_slow_n l_hdr_slow_n vdd vss sg13g2_buf_1
xbosc osc_en l_osc_en vdd vss sg13g2_buf_1
xbs1 seg1 l_seg1 vdd vss sg13g2_buf_1
xbs2 seg2 l_seg2 vdd vss sg13g2_buf_1
xbs3 seg3 l_seg3 vdd vss sg13g2_buf_1
xbs4 seg4 l_seg4 vdd vss sg13g2_buf_1
xbs5 seg5 l_seg5 vdd vss sg13g2_buf_1
xbs6 seg6 l_seg6 vdd vss sg13g2_buf_1
xbs7 seg7 l_seg7 vdd vss sg13g2_buf_1
xbs8 seg8 l_seg8 vdd vss sg13g2_buf_1
xbflag flag l_flag vdd vss sg13g2_buf_1
xbrst rst_n l_rst_n vdd vss sg13g2_buf_1

* analog
xsw az_late released_n seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8
+ bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vref vdd vss switches
xatt top bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vss attenuator
xcmp top cmp_out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd vss comparator
xlat cmp_out strobe por_n pbias hdr_fast_n hdr_slow_n trip vdd vss out_latch
xpor por_n vdd vss por
xosc osc_en osc vdd vss burst_osc

.ends headsag_gates
