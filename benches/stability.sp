comparator auto-zero loops, phase margin of each stage in both modes

.param mode=0
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* Logic side, held in auto-zero
vazsrc azsrc 0 {vdd}
vfast fastsrc 0 {mode == 0 ? 0 : vdd}
vslow slowsrc 0 {mode == 0 ? vdd : 0}
xbaz az azsrc vdd 0 sg13g2_buf_1
xbhf hdr_fast_n fastsrc vdd 0 sg13g2_buf_1
xbhs hdr_slow_n slowsrc vdd 0 sg13g2_buf_1

* Array stand-in, bottom plate at the reference
vbot botsrc 0 {vref}
rbot botsrc bot 5k
xcin top bot cap_cmim w=18.25u l=18.25u
xcrest top 0 cap_cmim w=7.3u l=7.3u

* The comparator's own stages and drivers, each loop opened at its NMOS gate by a series
* source that is 0 V at DC. The gate current still flows from the switch side, so every
* load stays in place, and the gate's impedance is ten times the switch side's at the
* crossover, so the voltage ratio alone is the loop gain. Current injection was left out
* because the gate-drain capacitance makes its correction report passive feedthrough as
* loop gain above 1 GHz.
.include $ROOT/spice/comparator.sp
xbias pquiet pbias hdr_fast_n hdr_slow_n vdd 0 comparator_bias
xdrv az az_late released_n sw1 dm1 sw2 dm2 sw3 dm3 pbias hdr_slow_n vdd 0 comparator_drivers
xstage1 gate1 top s1 sw1 dm1 pquiet vdd 0 comparator_input
xstage2 s1 gate2 g2 s2 sw2 dm2 pbias vdd 0 comparator_coupled
xstage3 s2 gate3 g3 out sw3 dm3 pbias vdd 0 comparator_coupled
xlat out az por_n pbias hdr_fast_n hdr_slow_n trip vdd 0 out_latch
vpor por_n 0 {vdd}

vinj1 gate1 top dc 0 ac 0
vinj2 gate2 g2 dc 0 ac 0
vinj3 gate3 g3 dc 0 ac 0

.control
set num_threads=1
let mode = 0
while mode < 2
  if mode = 1
    alterparam mode=1
    reset
  end
  let k = 1
  while k < 4
    alter vinj1 ac = 0
    alter vinj2 ac = 0
    alter vinj3 ac = 0
    if k = 1
      alter vinj1 ac = 1
    end
    if k = 2
      alter vinj2 ac = 1
    end
    if k = 3
      alter vinj3 ac = 1
    end
    ac dec 40 1k 10g
    let loop = -v(top)/v(gate1)
    if k = 2
      let loop = -v(g2)/v(gate2)
    end
    if k = 3
      let loop = -v(g3)/v(gate3)
    end
    let loopmag = mag(loop)
    let loopphase = 180/pi*cph(loop)
    meas ac unity when loopmag=1 fall=1
    meas ac phase_at_unity find loopphase at=unity
    let phase_margin_deg = 180 + phase_at_unity
    print phase_margin_deg
    let k = k + 1
  end
  let mode = mode + 1
end
.endc
.end
