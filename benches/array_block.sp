Headsag array block bench: attenuator and switches with a comparator first-stage stand-in

* rail, logic supply and reference
Vrail rail 0 pwl(0 {vdd})
Rrail rail vdd 1
Vlogic vlogic 0 pwl(0 {vdd})
Vref_src vref_in 0 {vref}
Rref vref_in vref 5k
Vaz_bias azb 0 0.3

* logic sources and kit buffers
Vaz az_in 0 pwl(0 {vdd})
Vrel rel_in 0 pwl(0 {vdd})
Xbuf_az az az_in vlogic 0 sg13g2_buf_1
Xbuf_rel released_n rel_in vlogic 0 sg13g2_buf_1
Xbuf_az_switch az_gate az_in vlogic 0 sg13g2_buf_1
Vseg1 s1 0 pwl(0 0)
Vseg2 s2 0 pwl(0 0)
Vseg3 s3 0 pwl(0 0)
Vseg4 s4 0 pwl(0 0)
Vseg5 s5 0 pwl(0 0)
Vseg6 s6 0 pwl(0 0)
Vseg7 s7 0 pwl(0 0)
Vseg8 s8 0 pwl(0 0)
Xbuf_s1 seg_vss1 s1 vlogic 0 sg13g2_buf_1
Xbuf_s2 seg_vss2 s2 vlogic 0 sg13g2_buf_1
Xbuf_s3 seg_vss3 s3 vlogic 0 sg13g2_buf_1
Xbuf_s4 seg_vss4 s4 vlogic 0 sg13g2_buf_1
Xbuf_s5 seg_vss5 s5 vlogic 0 sg13g2_buf_1
Xbuf_s6 seg_vss6 s6 vlogic 0 sg13g2_buf_1
Xbuf_s7 seg_vss7 s7 vlogic 0 sg13g2_buf_1
Xbuf_s8 seg_vss8 s8 vlogic 0 sg13g2_buf_1

* device under test, plate currents sensed between the blocks
Xsw az released_n seg_vss1 seg_vss2 seg_vss3 seg_vss4 seg_vss5 seg_vss6 seg_vss7 seg_vss8
+ sw_fix sw_base sw1 sw2 sw3 sw4 sw5 sw6 sw7 sw8 vref vdd 0 switches
Vsense_fix sw_fix bot_fix 0
Vsense_base sw_base bot_base 0
Vsense1 sw1 bot1 0
Vsense2 sw2 bot2 0
Vsense3 sw3 bot3 0
Vsense4 sw4 bot4 0
Vsense5 sw5 bot5 0
Vsense6 sw6 bot6 0
Vsense7 sw7 bot7 0
Vsense8 sw8 bot8 0
Xatt top bot_fix bot_base bot1 bot2 bot3 bot4 bot5 bot6 bot7 bot8 0 attenuator

* comparator stand-in: stage 1 AZ switch and input gate
Xaz_switch top az_gate azb 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xstage1_gate azb top azb 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.option method=gear reltol=1e-3
.save v(top) v(vdd) v(bot_fix) v(bot_base) v(bot1) v(bot2) v(bot3) v(bot4) v(bot5) v(bot6) v(bot7) v(bot8)
+ v(xsw.vref_gp) v(xsw.vref_gn) v(xsw.base_gp) v(xsw.fix_gn) v(xsw.seg1_gn) v(xsw.seg8_gp)
+ i(vrail) i(vsense_base) i(vsense5) i(vsense6) i(vsense7) i(vsense8)

.control
set num_threads=1
let corner_rail = 0
let corner_rail = @vrail[pwl]
let corner_rail = corner_rail[1]

* The logic, the rail and the code are stepped by PWL sources. Each run has a first
* compare phase and then nine conversions: AZ from 21.05 ns + 40 ns * n, compare 20 ns
* later. The rail and the code change 4 ns into each AZ phase, after VREF has reconnected.
* Run 0 takes codes 0 to 7 at 5 mV below their nominal trips and then code 4 at the corner
* rail. Run 1 takes them 5 mV above and then code 4 at 0.88 V.
let nconv = 9
let cap = vector(10)
let cap[0] = 166.667
let cap[1] = 283.019
let cap[2] = 7.2464
let cap[3] = 6.9380
let cap[4] = 6.6489
let cap[5] = 6.3776
let cap[6] = 6.1224
let cap[7] = 5.8824
let cap[8] = 5.6561
let cap[9] = 5.4427
let raw = vector(16)
let kick = vector(16)
let release_error = vector(16)
let vconv = vector(9)
let kconv = vector(9)
let rail_pts = vector(34)
let az_pts = vector(122)
let rel_pts = vector(122)
let seg_pts = vector(34)
let level = vector(9)
let worst_settle = 0
let worst_gap = 1
let worst_release = 0
let driver_ua = 0
let array_ua = 0
let t0 = 0
let t1 = 0
let tpre = 0
let tref = 0
let tend = 0
let tstop = 0
let half = 0
let settle = 0
let unsettled = 0
let kick_sum = 0
let release_sum = 0
let vnow = 0
let vbefore = 0
let r = 0
let n = 0
let m = 0
let i = 0
let p = 0

let r = 0
while r < 2
  let n = 0
  while n < 8
    let vconv[n] = 0.895 + 0.02 * n + 0.01 * r
    let kconv[n] = n
    let n = n + 1
  end
  let kconv[8] = 4
  if r = 0
    let vconv[8] = corner_rail
  else
    let vconv[8] = 0.88
  end

* rail and logic supply
  let rail_pts[0] = 0
  let rail_pts[1] = vconv[0]
  let p = 2
  let n = 1
  while n < nconv
    let rail_pts[p] = 25.05e-9 + 40e-9 * n
    let rail_pts[p + 1] = vconv[n - 1]
    let rail_pts[p + 2] = 26.05e-9 + 40e-9 * n
    let rail_pts[p + 3] = vconv[n]
    let p = p + 4
    let n = n + 1
  end
  alter @vrail[pwl] = rail_pts
  alter @vlogic[pwl] = rail_pts

* az and the comparator's release with rail-level highs
* The comparator releases the plates once its stages are free, 6 ns after az falls here, about
* its delay at the slow corners.
  let az_pts[0] = 0
  let az_pts[1] = vconv[0]
  let az_pts[2] = 1.0e-9
  let az_pts[3] = vconv[0]
  let az_pts[4] = 1.1e-9
  let az_pts[5] = 0
  let rel_pts[0] = 0
  let rel_pts[1] = vconv[0]
  let rel_pts[2] = 7.0e-9
  let rel_pts[3] = vconv[0]
  let rel_pts[4] = 7.1e-9
  let rel_pts[5] = 0
  let p = 6
  let n = 0
  while n <= nconv
    if n = 0
      let vbefore = vconv[0]
    else
      let vbefore = vconv[n - 1]
    end
    if n = nconv
      let vnow = vbefore
    else
      let vnow = vconv[n]
    end
    let az_pts[p] = 21.0e-9 + 40e-9 * n
    let az_pts[p + 1] = 0
    let az_pts[p + 2] = 21.1e-9 + 40e-9 * n
    let az_pts[p + 3] = vbefore
    let az_pts[p + 4] = 25.05e-9 + 40e-9 * n
    let az_pts[p + 5] = vbefore
    let az_pts[p + 6] = 26.05e-9 + 40e-9 * n
    let az_pts[p + 7] = vnow
    let rel_pts[p] = 21.0e-9 + 40e-9 * n
    let rel_pts[p + 1] = 0
    let rel_pts[p + 2] = 21.1e-9 + 40e-9 * n
    let rel_pts[p + 3] = vbefore
    let rel_pts[p + 4] = 25.05e-9 + 40e-9 * n
    let rel_pts[p + 5] = vbefore
    let rel_pts[p + 6] = 26.05e-9 + 40e-9 * n
    let rel_pts[p + 7] = vnow
    let p = p + 8
    if n < nconv
      let az_pts[p] = 41.0e-9 + 40e-9 * n
      let az_pts[p + 1] = vnow
      let az_pts[p + 2] = 41.1e-9 + 40e-9 * n
      let az_pts[p + 3] = 0
      let rel_pts[p] = 47.0e-9 + 40e-9 * n
      let rel_pts[p + 1] = vnow
      let rel_pts[p + 2] = 47.1e-9 + 40e-9 * n
      let rel_pts[p + 3] = 0
      let p = p + 4
    end
    let n = n + 1
  end
  alter @vaz[pwl] = az_pts
  alter @vrel[pwl] = rel_pts

* segment inputs: high puts the segment on VSS
  let i = 1
  while i <= 8
    let n = 0
    while n < nconv
      if i <= kconv[n]
        let level[n] = vconv[n]
      else
        let level[n] = 0
      end
      let n = n + 1
    end
    let seg_pts[0] = 0
    let seg_pts[1] = level[0]
    let p = 2
    let n = 1
    while n < nconv
      let seg_pts[p] = 25.05e-9 + 40e-9 * n
      let seg_pts[p + 1] = level[n - 1]
      let seg_pts[p + 2] = 26.05e-9 + 40e-9 * n
      let seg_pts[p + 3] = level[n]
      let p = p + 4
      let n = n + 1
    end
    set source = "vseg$&i"
    alter @{$source}[pwl] = seg_pts
    let i = i + 1
  end

  let tstop = 41.05e-9 + 40e-9 * (nconv - 1) + 20e-9 + 20e-9 * (1 - r) + 6e-9 * r
  tran 20p $&tstop 0 0.25n

* threshold conversions: top-plate step and plate kick at the stand-in's release
  let n = 0
  while n < 8
    let t0 = 41.05e-9 + 40e-9 * n
    let tpre = t0 - 0.05e-9
    let tref = t0 + 1.0e-9
    let tend = t0 + 19.5e-9
    meas tran top_ref find v(top) at=$&tref
    meas tran top_end find v(top) at=$&tend
    let m = 8 * r + n
    let raw[m] = top_end - top_ref
    meas tran plate_pre find v(bot_fix) at=$&tpre
    meas tran plate_ref find v(bot_fix) at=$&tref
    let kick_sum = cap[0] * (plate_ref - plate_pre)
    let release_sum = cap[0] * (plate_pre - 0.6)
    meas tran plate_pre find v(bot_base) at=$&tpre
    meas tran plate_ref find v(bot_base) at=$&tref
    let kick_sum = kick_sum + cap[1] * (plate_ref - plate_pre)
    let release_sum = release_sum + cap[1] * (plate_pre - 0.6)
    let i = 1
    while i <= 8
      meas tran plate_pre find v(bot$&i) at=$&tpre
      meas tran plate_ref find v(bot$&i) at=$&tref
      let kick_sum = kick_sum + cap[i + 1] * (plate_ref - plate_pre)
      let release_sum = release_sum + cap[i + 1] * (plate_pre - 0.6)
      let i = i + 1
    end
    let kick[m] = kick_sum
    let release_error[m] = release_sum / 500
    let worst_release = max(worst_release, abs(release_sum / 500))
    let n = n + 1
  end

* bottom-plate settling after every compare edge, within 1 mV of VDD or VSS
  let n = 0
  while n < nconv
    let t0 = 41.05e-9 + 40e-9 * n
    let tend = t0 + 19.5e-9
    let e_fix = v(bot_fix)
    let e_base = v(vdd) - v(bot_base)
    meas tran ts_fix when e_fix=1m td=$&t0 fall=1
    meas tran ts_base when e_base=1m td=$&t0 fall=1
    meas tran ef_fix find e_fix at=$&tend
    meas tran ef_base find e_base at=$&tend
    let settle = max(ts_fix, ts_base) - t0
    let unsettled = max(abs(ef_fix), abs(ef_base))
    let i = 1
    while i <= 8
      if i <= kconv[n]
        let e_seg = v(bot$&i)
      else
        let e_seg = v(vdd) - v(bot$&i)
      end
      meas tran ts_seg when e_seg=1m td=$&t0 fall=1
      meas tran ef_seg find e_seg at=$&tend
      let settle = max(settle, ts_seg - t0)
      let unsettled = max(unsettled, abs(ef_seg))
      let i = i + 1
    end
    if unsettled > 1e-3
      let settle = 1
    end
    let worst_settle = max(worst_settle, settle)
    let n = n + 1
  end

* break-before-make on the last conversion (code 4): gate signals at half the rail
  let t0 = 41.05e-9 + 40e-9 * (nconv - 1)
  let t1 = t0 + 20e-9
  let half = vconv[nconv - 1] / 2
  meas tran vref_gp_off when v(xsw.vref_gp)=$&half td=$&t0 rise=1
  meas tran vref_gn_off when v(xsw.vref_gn)=$&half td=$&t0 fall=1
  meas tran base_on when v(xsw.base_gp)=$&half td=$&t0 fall=1
  meas tran fix_on when v(xsw.fix_gn)=$&half td=$&t0 rise=1
  meas tran seg1_on when v(xsw.seg1_gn)=$&half td=$&t0 rise=1
  meas tran seg8_on when v(xsw.seg8_gp)=$&half td=$&t0 fall=1
  meas tran base_off when v(xsw.base_gp)=$&half td=$&t1 rise=1
  meas tran fix_off when v(xsw.fix_gn)=$&half td=$&t1 fall=1
  meas tran seg1_off when v(xsw.seg1_gn)=$&half td=$&t1 fall=1
  meas tran seg8_off when v(xsw.seg8_gp)=$&half td=$&t1 rise=1
  meas tran vref_gp_on when v(xsw.vref_gp)=$&half td=$&t1 fall=1
  meas tran vref_gn_on when v(xsw.vref_gn)=$&half td=$&t1 rise=1
  let vref_off = max(vref_gp_off, vref_gn_off)
  let drive_on = min(min(base_on, fix_on), min(seg1_on, seg8_on))
  let drive_off = max(max(base_off, fix_off), max(seg1_off, seg8_off))
  let vref_on = min(vref_gp_on, vref_gn_on)
  let worst_gap = min(worst_gap, min(drive_on - vref_off, vref_on - drive_off))
  let vref_off_ns = (vref_off - t0) * 1e9
  let drive_on_ns = (drive_on - t0) * 1e9
  let drive_off_ns = (drive_off - t1) * 1e9
  let vref_on_ns = (vref_on - t1) * 1e9
  if r = 0
    set run = rail
  else
    set run = low
  end
  echo {$run}_vref_off_ns = $&vref_off_ns
  echo {$run}_drive_on_ns = $&drive_on_ns
  echo {$run}_drive_off_ns = $&drive_off_ns
  echo {$run}_vref_on_ns = $&vref_on_ns

* driver current over one period at the corner rail, less the plate charge from VDD
  if r = 0
    let tcycle = t0 + 40e-9
    meas tran q_rail integ i(vrail) from=$&t0 to=$&tcycle
    meas tran q_base integ i(vsense_base) from=$&t0 to=$&t1
    meas tran q_seg5 integ i(vsense5) from=$&t0 to=$&t1
    meas tran q_seg6 integ i(vsense6) from=$&t0 to=$&t1
    meas tran q_seg7 integ i(vsense7) from=$&t0 to=$&t1
    meas tran q_seg8 integ i(vsense8) from=$&t0 to=$&t1
    let q_array = q_base + q_seg5 + q_seg6 + q_seg7 + q_seg8
    let driver_ua = (-q_rail - q_array) / 40e-9 * 1e6
    let array_ua = q_array / 40e-9 * 1e6
  end
  setplot const
  destroy all
  let r = r + 1
end

* trip per code where the top-plate step crosses zero. The stand-in's own release
* injection is taken out: after release the plates move only by the kick through vref,
* which is added back with the measured gain C_A / C_T.
let n = 0
while n < 8
  let gain = (raw[8 + n] - raw[n]) / 0.01
  let c_a = 300 / (0.9 + 0.02 * n)
  let step_lo = raw[n] + kick[n] * gain / c_a
  let step_hi = raw[8 + n] + kick[8 + n] * gain / c_a
  let vth = 0.895 + 0.02 * n + 0.01 * step_lo / (step_lo - step_hi)
  let err = (vth - 0.9 - 0.02 * n) * 1e3
  set code = "$&n"
  echo err_c{$code}_mv = $&err
  let n = n + 1
end

let settle_ns = worst_settle * 1e9
let nonoverlap_ns = worst_gap * 1e9
let release_error_mv = worst_release * 1e3
echo settle_ns = $&settle_ns
echo nonoverlap_ns = $&nonoverlap_ns
echo release_plate_error_mv = $&release_error_mv
echo driver_current_ua = $&driver_ua
echo array_current_ua = $&array_ua
.endc
.end
