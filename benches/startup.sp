comparator start-up, first auto-zero after the header turns on

.param mode=0
.param drifted=1
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* The header starts off, so the operating point is the state after an endless off time
vazsrc azsrc 0 {vdd}
vfast fastsrc 0 pwl(0 {mode == 0 ? drifted*vdd : vdd} 5n {mode == 0 ? drifted*vdd : vdd} 5.1n {mode == 0 ? 0 : vdd})
vslow slowsrc 0 pwl(0 {mode == 1 ? drifted*vdd : vdd} 5n {mode == 1 ? drifted*vdd : vdd} 5.1n {mode == 1 ? 0 : vdd})
vpor porsrc 0 {vdd}
xbaz az azsrc vdd 0 sg13g2_buf_1
xbhf hdr_fast_n fastsrc vdd 0 sg13g2_buf_1
xbhs hdr_slow_n slowsrc vdd 0 sg13g2_buf_1
xbpr por_n porsrc vdd 0 sg13g2_buf_1

* Array stand-in, bottom plate at the reference
vbot botsrc 0 {vref}
rbot botsrc bot 5k
xcin top bot cap_cmim w=18.25u l=18.25u
xcrest top 0 cap_cmim w=7.3u l=7.3u

xcmp top out az az_late released_n pbias hdr_fast_n hdr_slow_n vdd 0 comparator
xlat out az por_n pbias hdr_fast_n hdr_slow_n trip vdd 0 out_latch

.control
set num_threads=1
save v(top)

* Fast mode, four clock cycles of AZ
alterparam drifted=0
reset
op
let settled = v(top)
set fast_settled = "$&settled"
alterparam drifted=1
reset
tran 0.5n 165n
meas tran start find v(top) at=5n
meas tran final find v(top) at=165n
let fast_error = 1e3*abs(final-$fast_settled)
let fast_start = 1e3*abs(start-$fast_settled)
set fast_err = "$&fast_error"
set fast_st = "$&fast_start"

* Slow mode, three oscillator periods of AZ
alterparam mode=1
alterparam drifted=0
reset
op
let settled = v(top)
set slow_settled = "$&settled"
alterparam drifted=1
reset
tran 1n 605n
meas tran start find v(top) at=5n
meas tran final find v(top) at=605n
let slow_error = 1e3*abs(final-$slow_settled)
let slow_start = 1e3*abs(start-$slow_settled)
set slow_err = "$&slow_error"
set slow_st = "$&slow_start"

echo "az_error_mv = $fast_err"
echo "az_error_mv = $slow_err"
echo "drift_fast_mv = $fast_st"
echo "drift_slow_mv = $slow_st"
.endc
.end
