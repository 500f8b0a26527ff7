comparator block at a 0.88 V rail, fast then slow mode

.param rail=0.88
.param mode=0
.param overdrive=50m
.param taz0={mode == 0 ? 40n : 300n}
* Slow mode compares for the burst oscillator's high phase, 50 ns at its shortest (ff, 125 C),
* and holds compare for the low phase past the strobe.
.param tcmp={mode == 0 ? 20n : 50n}
.param taz={mode == 0 ? 20n : 750n}
.param thold={mode == 0 ? 0 : 160n}
.param s1={taz0}
.param s2={s1+tcmp+taz}
.param s3={s2+tcmp+taz}
* The reference sets code 0's threshold at 0.90 V VREF / 0.6 V, so it places the rail 50 mV below
* (trip) and above (clear) the threshold while the rail holds still.
.param vref_trip={0.6*(rail+overdrive)/0.9}
.param vref_clear={0.6*(rail-overdrive)/0.9}
.option method=gear reltol=1e-4

vrail vdd 0 {rail}

* Logic side, through kit buffers
vclk azsrc 0 pwl(0 {rail} {s1} {rail} {s1+0.1n} 0 {s1+tcmp+thold} 0 {s1+tcmp+thold+0.1n} {rail}
+ {s2} {rail} {s2+0.1n} 0 {s2+tcmp+thold} 0 {s2+tcmp+thold+0.1n} {rail}
+ {s3} {rail} {s3+0.1n} 0 {s3+tcmp+thold} 0 {s3+tcmp+thold+0.1n} {rail})
* Strobe on each compare end, and once late in the first AZ to read a comparator held at its trip point
vstb stbsrc 0 pwl(0 {rail} 1n {rail} 1.1n 0 {0.75*s1} 0 {0.75*s1+0.1n} {rail} {0.75*s1+5n} {rail} {0.75*s1+5.1n} 0
+ {s1+tcmp} 0 {s1+tcmp+0.1n} {rail} {s1+tcmp+5n} {rail} {s1+tcmp+5.1n} 0
+ {s2+tcmp} 0 {s2+tcmp+0.1n} {rail} {s2+tcmp+5n} {rail} {s2+tcmp+5.1n} 0
+ {s3+tcmp} 0 {s3+tcmp+0.1n} {rail})
vfast fastsrc 0 {mode == 0 ? 0 : rail}
vslow slowsrc 0 {mode == 0 ? rail : 0}
vpor porsrc 0 {rail}
xbaz az azsrc vdd 0 sg13g2_buf_1
xbst strobe stbsrc vdd 0 sg13g2_buf_1
xbhf hdr_fast_n fastsrc vdd 0 sg13g2_buf_1
xbhs hdr_slow_n slowsrc vdd 0 sg13g2_buf_1
xbpr por_n porsrc vdd 0 sg13g2_buf_1

* Reference through the bench's 5 kOhm. It steps halfway through each compare, once the plates
* are driven, so that the next auto-zero meets a settled reference as in the monitor.
vvref vrefsrc 0 pwl(0 {vref_trip} {s1+tcmp/2} {vref_trip} {s1+tcmp/2+0.1n} {vref_clear}
+ {s2+tcmp/2} {vref_clear} {s2+tcmp/2+0.1n} {vref_trip})
rvref vrefsrc vref 5k

* The array and its switches at code 0, so the plates move when the comparator releases them
rseg seg 0 3k
xsw az_late released_n seg seg seg seg seg seg seg seg
+ bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vref vdd 0 switches
xatt top bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 0 attenuator

xcmp top out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd 0 comparator
xlat out strobe por_n pbias hdr_fast_n hdr_slow_n trip vdd 0 out_latch

* Second latch for its switching level
vprobe probe 0 0
xlsw probe strobe por_n pbias hdr_fast_n hdr_slow_n tripsw vdd 0 out_latch

.control
set num_threads=1
save v(top) v(xcmp.s1) v(out) v(az) v(trip) v(xlat.sense) v(probe) v(xlsw.sense) v(xcmp.sw1) v(xcmp.sw2) v(xcmp.sw3)

* Fast mode
dc vprobe 0 0.6 0.5m
meas dc vsw find v(probe) when v(xlsw.sense)=0.44
set vswf = "$&vsw"
tran 0.2n 160n
meas tran ta when v(az)=0.44 fall=1
meas tran tb when v(az)=0.44 fall=2
meas tran tc when v(az)=0.44 fall=3
* the last crossing to the decided side before each strobe, past any kick of the release
meas tran ra when v(out)=0.44 rise=last from=40n to=60n
meas tran rb when v(out)=$vswf fall=last from=80n to=100n
meas tran rc when v(out)=0.44 rise=last from=120n to=140n
meas tran topref find v(top) at=39.9n
meas tran topb find v(top) at=79.9n
meas tran topc find v(top) at=119.9n
meas tran s1b find v(xcmp.s1) at=79.9n
meas tran s1c find v(xcmp.s1) at=119.9n
meas tran tripa find v(trip) at=62n
meas tran tripb find v(trip) at=102n
meas tran tripc find v(trip) at=142n
meas tran tripinit find v(trip) at=29n
meas tran triph find v(trip) at=38n
meas tran outaz find v(out) at=39.9n
meas tran sw1off when v(xcmp.sw1)=0.44 fall=2
meas tran sw2off when v(xcmp.sw2)=0.44 fall=2
meas tran sw3off when v(xcmp.sw3)=0.44 fall=2
meas tran sw1on when v(xcmp.sw1)=0.44 rise=2
meas tran azup when v(az)=0.44 rise=2
meas tran topafter find v(top) at=82.4n
meas tran senseb when v(xlat.sense)=0.44 rise=1 td=80n
let latch_clear_ns = 1e9*(senseb-tb)
set fast_latch = "$&latch_clear_ns"
let release_ns = 1e9*(sw3off-tb)
let release1_ns = 1e9*(sw1off-tb)
let hold_ns = 1e9*(sw1on-azup)
let injection_rail_mv = 1e3*(topafter-topb)/0.57
let held_reads_trip = triph gt 0.44
let trip_before_hold = tripinit gt 0.44
set fast_before = "$&trip_before_hold"
let latch_margin_mv = 1e3*(outaz-$vswf)
set fast_rel = "$&release_ns"
set fast_rel1 = "$&release1_ns"
set fast_hold = "$&hold_ns"
set fast_inj = "$&injection_rail_mv"
set fast_held = "$&held_reads_trip"
set fast_margin = "$&latch_margin_mv"
let resolve_ns = 1e9*max(max(ra-ta, rb-tb), rc-tc)
let az_settle_mv = 1e3*max(abs(topb-s1b), abs(topc-s1c))
let az_residual_mv = 1e3*max(abs(topb-topref), abs(topc-topref))
let trip_seq_ok = (tripa gt 0.44) & (tripb lt 0.44) & (tripc gt 0.44)
let latch_level_mv = 1e3*$vswf
set fast_res = "$&resolve_ns"
set fast_settle = "$&az_settle_mv"
set fast_resid = "$&az_residual_mv"
set fast_seq = "$&trip_seq_ok"
set fast_level = "$&latch_level_mv"
dc vrail 0.88 1.32 0.44
let alpha_vec = (v(top)[1]-v(top)[0])/0.44
set fast_alpha = "$&alpha_vec"

* Slow mode
alterparam mode=1
reset
dc vprobe 0 0.6 0.5m
meas dc vsw find v(probe) when v(xlsw.sense)=0.44
set vsws = "$&vsw"
tran 1n 2400n
meas tran ta when v(az)=0.44 fall=1
meas tran tb when v(az)=0.44 fall=2
meas tran tc when v(az)=0.44 fall=3
meas tran ra when v(out)=0.44 rise=last from=300n to=350n
meas tran rb when v(out)=$vsws fall=last from=1100n to=1150n
meas tran rc when v(out)=0.44 rise=last from=1900n to=1950n
meas tran tripa find v(trip) at=355n
meas tran tripb find v(trip) at=1155n
meas tran tripc find v(trip) at=1955n
meas tran tripinit find v(trip) at=224n
meas tran triph find v(trip) at=290n
meas tran outaz find v(out) at=299n
let held_reads_trip = triph gt 0.44
let latch_margin_mv = 1e3*(outaz-$vsws)
set slow_held = "$&held_reads_trip"
set slow_margin = "$&latch_margin_mv"
let resolve_slow_ns = 1e9*max(max(ra-ta, rb-tb), rc-tc)
let trip_seq_slow_ok = (tripa gt 0.44) & (tripb lt 0.44) & (tripc gt 0.44)
set slow_res = "$&resolve_slow_ns"
set slow_seq = "$&trip_seq_slow_ok"
dc vrail 0.88 1.32 0.44
let alpha_vec = (v(top)[1]-v(top)[0])/0.44
set slow_alpha = "$&alpha_vec"

echo "az_settle_mv = $fast_settle"
echo "az_residual_mv = $fast_resid"
echo "resolve_ns = $fast_res"
echo "alpha = $fast_alpha"
echo "latch_level_mv = $fast_level"
echo "latch_margin_mv = $fast_margin"
echo "held_reads_trip = $fast_held"
echo "trip_before_hold = $fast_before"
echo "latch_clear_ns = $fast_latch"
echo "release1_ns = $fast_rel1"
echo "release3_ns = $fast_rel"
echo "hold_ns = $fast_hold"
echo "injection_rail_mv = $fast_inj"
echo "trip_sequence_ok = $fast_seq"
echo "resolve_slow_ns = $slow_res"
echo "alpha_slow = $slow_alpha"
echo "trip_sequence_slow_ok = $slow_seq"
echo "latch_margin_slow_mv = $slow_margin"
echo "held_reads_trip_slow = $slow_held"
.endc
.end
