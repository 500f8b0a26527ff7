* Threshold blocks of the fast and slow searches: switches, attenuator, comparator and output
* latch, driven from the deck's phase sources (az_src, strobe_src, hdr_fast_src, hdr_slow_src),
* segment selects (vs1 to vs8) and rail source (vsup on node sup).

* rail and reference
.include $ROOT/benches/rail.inc
vvref vref_src 0 {vref}
rvref vref_src vref 5k

* controller
* Lines that move during a probe pass kit buffers, for real edges and drive. The segment
* selects and por_n hold still through a probe, so each is a level at the rail or VSS behind
* about a kit buffer's output resistance, which saves nine buffers' devices on every step.
vpor por_src 0 dc 1.4
vs1 seg_src1 0 dc 0
vs2 seg_src2 0 dc 0
vs3 seg_src3 0 dc 0
vs4 seg_src4 0 dc 0
vs5 seg_src5 0 dc 0
vs6 seg_src6 0 dc 0
vs7 seg_src7 0 dc 0
vs8 seg_src8 0 dc 0
xbaz az az_src vdd 0 sg13g2_buf_2
xbst strobe strobe_src vdd 0 sg13g2_buf_1
xbhf hdr_fast_n hdr_fast_src vdd 0 sg13g2_buf_1
xbhs hdr_slow_n hdr_slow_src vdd 0 sg13g2_buf_1
* held line
.subckt static_line out src vdd
bline level 0 v = v(vdd) * v(src) / 1.4
rline level out 3k
.ends
xlpor por_n por_src vdd static_line
xls1 seg1 seg_src1 vdd static_line
xls2 seg2 seg_src2 vdd static_line
xls3 seg3 seg_src3 vdd static_line
xls4 seg4 seg_src4 vdd static_line
xls5 seg5 seg_src5 vdd static_line
xls6 seg6 seg_src6 vdd static_line
xls7 seg7 seg_src7 vdd static_line
xls8 seg8 seg_src8 vdd static_line

* blocks under test
xsw az_late released_n seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8
+ bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vref vdd 0 switches
xatt top bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 0 attenuator
xcmp top cmp_out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd 0 comparator
xlat cmp_out strobe por_n pbias hdr_fast_n hdr_slow_n trip vdd 0 out_latch
xload trip_load trip vdd 0 sg13g2_inv_1
