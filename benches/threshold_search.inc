* Threshold search shared by thr_fast and thr_slow. The deck defines periodic phase sources
* (az_src, cmp_src, strobe_src, hdr_fast_src, hdr_slow_src), one conversion a period, and the
* csparams t_probe (one probe, its last decision read at its end), t_step and t_max (the
* longest time step).

* rail and reference
vsup sup 0 dc 0.9
.include $ROOT/benches/rail.inc
vvref vref_src 0 {vref}
rvref vref_src vref 5k

* controller through kit buffers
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
xbcmp cmp cmp_src vdd 0 sg13g2_buf_2
xbst strobe strobe_src vdd 0 sg13g2_buf_1
xbhf hdr_fast_n hdr_fast_src vdd 0 sg13g2_buf_1
xbhs hdr_slow_n hdr_slow_src vdd 0 sg13g2_buf_1
xbpor por_n por_src vdd 0 sg13g2_buf_1
xbs1 seg1 seg_src1 vdd 0 sg13g2_buf_1
xbs2 seg2 seg_src2 vdd 0 sg13g2_buf_1
xbs3 seg3 seg_src3 vdd 0 sg13g2_buf_1
xbs4 seg4 seg_src4 vdd 0 sg13g2_buf_1
xbs5 seg5 seg_src5 vdd 0 sg13g2_buf_1
xbs6 seg6 seg_src6 vdd 0 sg13g2_buf_1
xbs7 seg7 seg_src7 vdd 0 sg13g2_buf_1
xbs8 seg8 seg_src8 vdd 0 sg13g2_buf_1

* blocks under test
xsw az cmp seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8
+ bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 vref vdd 0 switches
xatt top bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 0 attenuator
xcmp top cmp_out az hdr_fast_n hdr_slow_n vdd 0 comparator
xlat cmp_out strobe por_n hdr_fast_n hdr_slow_n trip vdd 0 out_latch
xload trip_load trip vdd 0 sg13g2_inv_1

.option method=trap reltol=1e-5
.save v(trip)

.control
set num_threads=1

* Every probe is its own transient at one rail, from the same mismatch draw. A fast probe is two
* conversions and only the second is read, so its auto-zero starts from a compare at the same
* rail, as in the circuit. No run is paused, because ngspice fails soon after a resume here.
* Taps 0 to 8: tap k puts segments 1 to k on VSS, so its trip point is 0.90 + 0.02 k V.
* Taps 0 to 7 are the falling thresholds of codes 0 to 7, and tap k + 1 is the release point of
* code k. Tap 0 searches +-16 mV in 6 probes, every later tap +-2 mV around the last error in
* 3 probes, which leaves 0.5 mV. A result on a window's edge moves the search to the next wider
* window (+-16 mV, then +-128 mV in 9 probes).
* A probe whose transient stops, or whose operating point fails, is run once more on half the
* longest step. A second stop ends the search, and no figure is printed.
let found = vector(9)
let tap = 0
let offset = 0
let failed = 0
let probes_run = 0
let t_end = 0
let decision = -1
let threshold = 0
let edge = 0
while tap <= 8
  let i = 1
  while i <= 8
    if i <= tap
      alter vs$&i dc = 1.4
    else
      alter vs$&i dc = 0
    end
    let i = i + 1
  end

  let nominal = 0.9 + 0.02 * tap
  if tap = 0
    let level = 1
  else
    let level = 0
  end
  let searching = 1
  while searching > 0
    if level = 0
      let half_window = 0.002
      let probes = 3
    end
    if level = 1
      let half_window = 0.016
      let probes = 6
    end
    if level = 2
      let half_window = 0.128
      let probes = 9
      let offset = 0
    end
    let low = nominal + offset - half_window
    let high = nominal + offset + half_window
    let probe = 0
    while probe < probes
      let rail = (low + high) / 2
      alter vsup dc = $&rail
      let step_limit = t_max
      let attempt = 0
      let done = 0
      while done = 0
        destroy all
        let t_end = 0
        tran $&t_step $&t_probe 0 $&step_limit
        let attempt = attempt + 1
        let t_end = time[length(time) - 1]
        if t_end > t_probe * 0.999
          let done = 1
        else
          echo "probe at $&rail V stopped at $&t_end s, attempt $&attempt"
          if attempt > 1
            let done = 2
          end
          let step_limit = step_limit / 2
        end
      end
      let probes_run = probes_run + 1
      if done = 2
        let failed = 1
        break
      end
      let decision = -1
      let decision = v(trip)[length(time) - 1]
      if decision < -0.5
        let failed = 1
        break
      end
      if decision > rail / 2
        let low = rail
      else
        let high = rail
      end
      let probe = probe + 1
    end
    if failed = 1
      break
    end
    let threshold = (low + high) / 2
    let edge = abs(threshold - nominal - offset) - half_window
    if edge > -0.0004
      if level < 2
        let level = level + 1
      else
        let searching = 0
      end
    else
      let searching = 0
    end
  end
  if failed = 1
    break
  end
  let found[tap] = threshold
  let offset = threshold - nominal
  let tap = tap + 1
end

echo "probes run: $&probes_run"
if failed = 1
  echo "search ended by a failed probe, no figure"
else
  let err_c0_mv = (found[0] - 0.90) * 1000
  let err_c1_mv = (found[1] - 0.92) * 1000
  let err_c2_mv = (found[2] - 0.94) * 1000
  let err_c3_mv = (found[3] - 0.96) * 1000
  let err_c4_mv = (found[4] - 0.98) * 1000
  let err_c5_mv = (found[5] - 1.00) * 1000
  let err_c6_mv = (found[6] - 1.02) * 1000
  let err_c7_mv = (found[7] - 1.04) * 1000
  print err_c0_mv err_c1_mv err_c2_mv err_c3_mv err_c4_mv err_c5_mv err_c6_mv err_c7_mv
  let code = 0
  while code <= 7
    let hyst_mv = (found[code + 1] - found[code]) * 1000
    print hyst_mv
    let code = code + 1
  end
end
.endc
