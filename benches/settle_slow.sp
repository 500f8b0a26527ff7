Held decision, slow mode, code 0

* One burst a probe from the operating point, as in the slow threshold bench, with its phases
* timed by the burst oscillator at this corner. The long search holds the compare twice as long
* before the strobe.
vaz az_src 0 pulse(1.4 0 660n 100p 100p 299.9n 3000n)
vst strobe_src 0 pulse(0 1.4 860n 100p 100p 20n 3000n)
vhf hdr_fast_src 0 dc 1.4
vhs hdr_slow_src 0 dc 0
vsup sup 0 dc 0.9
.include $ROOT/benches/threshold_blocks.inc

* as the slow threshold bench, reltol as the fast settle bench
.option method=trap reltol=3e-5 noopiter rshunt=1e14
.save v(trip)

.include $ROOT/benches/slow_phases.inc

.control
set num_threads=1

* The normal search bisects +-32 mV around 0.90 V and the long one +-32 mV around the normal
* threshold, both down to 0.0625 mV. A result within 0.1 mV of its window's edge, a probe that
* stops on a 10 ns and then a 1 ns longest step, a missing decision or a missing oscillator
* period ends the bench with no figure.
let found = vector(2)
let failed = 0
if t_compare <= 0
  let failed = 1
end
let kind = 0
let centre = 0.9
let half_window = 0.032
let probe_end = t_probe
let long_phase = vector(7)
let low = 0
let high = 0
let rail = 0
let decision = -1
let tripped = 0
let attempt = 0
let done = 0
let step_limit = 0
let t_end = 0
let probes_run = 0
let edge = 0
while kind <= 1
  if failed = 1
    break
  end
  if kind = 1
    let long_phase[0] = 1.4
    let long_phase[1] = 0
    let long_phase[2] = 660e-9
    let long_phase[3] = 100e-12
    let long_phase[4] = 100e-12
    let long_phase[5] = t_compare + t_period
    let long_phase[6] = 3e-6
    alter @vaz[pulse] = long_phase
    let long_phase[0] = 0
    let long_phase[1] = 1.4
    let long_phase[2] = 660e-9 + 2 * t_compare
    let long_phase[5] = 20e-9
    alter @vst[pulse] = long_phase
    let probe_end = t_probe + t_compare
    let centre = found[0]
  end
  let low = centre - half_window
  let high = centre + half_window
  while high - low > 0.0001
    let rail = (low + high) / 2
    alter vsup dc = $&rail
    let step_limit = 10e-9
    let attempt = 0
    let done = 0
    while done = 0
      destroy all
      tran 10n $&probe_end 0 $&step_limit
      let attempt = attempt + 1
      let t_end = time[length(time) - 1]
      if t_end > probe_end * 0.999
        let done = 1
      else
        echo "probe at $&rail V stopped at $&t_end s, attempt $&attempt"
        if attempt > 1
          let done = 2
        end
        let step_limit = 1e-9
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
    * a trip means that the threshold lies above the rail
    let tripped = decision gt rail / 2
    if tripped = 1
      let low = rail
    else
      let high = rail
    end
  end
  if failed = 1
    break
  end
  let found[kind] = (low + high) / 2
  let edge = abs(found[kind] - centre) - half_window
  if edge > -0.0001
    echo "search $&kind ended on its window's edge"
    let failed = 1
    break
  end
  let kind = kind + 1
end

echo "probes run: $&probes_run"
if failed = 1
  echo "slow settle search ended without a figure"
else
  let err_c0_mv = (found[0] - 0.9) * 1000
  let long_mv = (found[0] - found[1]) * 1000
  print err_c0_mv long_mv
end
.endc
.end
