* Headsag top level, control logic in d_cosim (Icarus)

.subckt headsag vdd vss vref clk fast thr2 thr1 thr0 flag rst_n

* logic
aadc [clk fast thr2 thr1 thr0 por_n trip osc]
+ [d_clk d_fast d_thr2 d_thr1 d_thr0 d_por_n d_trip d_osc] logic_in
actl [d_clk d_fast d_thr2 d_thr1 d_thr0 d_por_n d_trip d_osc]
+ [d_az d_strobe d_hdr_fast_n d_hdr_slow_n d_osc_en
+ d_seg8 d_seg7 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_flag d_rst_n] logic_rtl
adac [d_az d_strobe d_hdr_fast_n d_hdr_slow_n d_osc_en
+ d_seg8 d_seg7 d_seg6 d_seg5 d_seg4 d_seg3 d_seg2 d_seg1 d_flag d_rst_n]
+ [l_az l_strobe l_hdr_fast_n l_hdr_slow_n l_osc_en
+ l_seg8 l_seg7 l_seg6 l_seg5 l_seg4 l_seg3 l_seg2 l_seg1 l_flag l_rst_n] logic_out
.model logic_in adc_bridge(in_low=0.45 in_high=0.45 rise_delay=10p fall_delay=10p)
* The 1 ns output delay stands for the gates' clock-to-output delay at a low rail. With none, an
* output event at the instant of its input crossing stopped ngspice, and with 100 ps the end of
* a slow-mode burst did (reset_slow at typ, 714 us, gear).
.model logic_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/headsag_ctrl.vvp"] delay=1n
* The bridges stand for the gates' output stage only: each output then passes a kit buffer.
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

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

.ends headsag
