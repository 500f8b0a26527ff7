* Threshold search shared by thr_fast and thr_slow. The deck defines periodic phase sources
* (az_src, strobe_src, hdr_fast_src, hdr_slow_src), one conversion a period, and the
* csparams t_probe (one probe, its last decision read at its end, none where it is 0), t_step
* and t_max (the longest time step), level_tap0 and level_tap1 (the first window of taps 0 and
* 1, 0 to 3).

* rail and blocks
vsup sup 0 dc 0.9
.include $ROOT/benches/threshold_blocks.inc

* reltol 5e-5 put code 0 within 0.2 mV of reltol 1e-5 at the four corners in both modes, with
* 12 to 17% fewer time points than 3e-5. Reltol 1e-4 read it 0.5 mV low at slow_cold (note on
* the solver setting and conversions of a threshold probe).
* 10 fA/V from every node to ground, below junction leakage. The stack nodes of the gate logic
* float when both devices are off, and ngspice stopped on them ("timestep too small" at vdd)
* in a static auto-zero phase (note on floating stack nodes).
.option method=trap reltol=5e-5 noopiter rshunt=1e14
.save v(trip)

.control
set num_threads=1

* Every probe is its own transient at one rail, from the same mismatch draw. A fast probe is two
* conversions and only the second is read, so its auto-zero starts from a compare at the same
* rail, as in the circuit. One conversion from the operating point read code 0 up to 1.6 mV
* high at slow_cold. No run is paused, because ngspice fails soon after a resume here.
* Taps 0 to 8: tap k puts segments 1 to k on VSS, so its trip point is 0.90 + 0.02 k V.
* Taps 0 to 7 are the falling thresholds of codes 0 to 7, and tap k + 1 is the release point of
* code k. Every bracket is 0.5 mV wide, on a 0.5 mV grid around the tap's centre.
* Tap 0 starts with window level_tap0 around nominal and tap 1 with level_tap1 around tap 0's
* error. Every later tap is centred on the error that the last two taps' trend gives.
* Level 0 walks from the centre in 0.5 mV steps, towards the trip point, until a decision
* changes, so a centre within 0.5 mV of the trip point costs two probes. A walk that has not
* changed within 2 mV goes on to level 1. Levels 1 to 3 bisect +-8, +-32 and +-128 mV in 5, 7
* and 9 probes. A result on such a window's edge moves the search to the next wider window, and
* +-128 mV is centred on nominal.
* The operating point goes straight to gmin stepping (noopiter). A first Newton attempt failed
* at every probe and, at slow_cold, left some probes with no operating point at all.
* A probe whose transient stops, or whose operating point fails, is run once more on the bench's
* retry step. A second stop ends the search, and no figure is printed.
let failed = 0
if t_probe <= 0
  echo "no probe length, no figure"
  let failed = 1
end
let found = vector(9)
let windows = vector(4)
let windows[0] = 0.002
let windows[1] = 0.008
let windows[2] = 0.032
let windows[3] = 0.128
let tap = 0
let offset = 0
let trend = 0
let probes_run = 0
let t_end = 0
let decision = -1
let threshold = 0
let edge = 0
let rail = 0
let last_rail = 0
let direction = 0
let first_tripped = 0
let tripped = 0
while tap <= 8
  if failed = 1
    break
  end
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
  let level = 0
  if tap = 0
    let level = level_tap0
  end
  if tap = 1
    let level = level_tap1
  end
  let centre = floor((offset + trend / 2) / 0.0005 + 0.5) * 0.0005
  let walking = level eq 0
  let walk_steps = 0
  let new_window = 1
  let searching = 1
  while searching > 0
    if walking = 1
      let rail = nominal + centre
      if walk_steps > 0
        let rail = last_rail + direction * 0.0005
      end
    else
      if new_window = 1
        let half_window = windows[level]
        let probes = 3 + 2 * level
        if level = 3
          let centre = 0
        end
        let low = nominal + centre - half_window
        let high = nominal + centre + half_window
        let probe = 0
        let new_window = 0
      end
      let rail = (low + high) / 2
    end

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
        let step_limit = t_retry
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
    * a trip means that the tap's trip point lies above the rail
    let tripped = decision gt rail / 2

    if walking = 1
      if walk_steps = 0
        let first_tripped = tripped
        let direction = 2 * tripped - 1
        let last_rail = rail
        let walk_steps = 1
      else
        if tripped = first_tripped
          let last_rail = rail
          let walk_steps = walk_steps + 1
          if walk_steps > 4
            let walking = 0
            let level = 1
            let new_window = 1
          end
        else
          let threshold = (last_rail + rail) / 2
          let searching = 0
        end
      end
    else
      if tripped = 1
        let low = rail
      else
        let high = rail
      end
      let probe = probe + 1
      if probe >= probes
        let threshold = (low + high) / 2
        let edge = abs(threshold - nominal - centre) - half_window
        let searching = 0
        if edge > -0.0004
          if level < 3
            let level = level + 1
            let new_window = 1
            let searching = 1
          end
        end
      end
    end
  end
  if failed = 1
    break
  end
  let found[tap] = threshold
  if tap > 0
    let trend = threshold - nominal - offset
  end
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
