Settled decision, fast mode, code 0

* Phases of a 25 MHz conversion: auto-zero while az is high, compare while it is low, strobe
* with az rising. The long search alters both sources to a 40 ns compare phase.
vaz az_src 0 pulse(1.4 0 20n 100p 100p 19.9n 40n)
vst strobe_src 0 pulse(1.4 0 20n 100p 100p 19.9n 40n)
vhf hdr_fast_src 0 dc 0
vhs hdr_slow_src 0 dc 1.4

* The rail of the first conversion is the probe's rail, or the memory step above or below it.
vsup sup 0 pwl(0 0.9 41n 0.9 42n 0.9)
.include $ROOT/benches/threshold_blocks.inc

* 10 fA/V from every node to ground, below junction leakage. The stack nodes of the gate logic
* float when both devices are off, and ngspice stopped on them ("timestep too small" at vdd)
* in a static auto-zero phase (note on floating stack nodes).
* reltol 3e-5, tighter than the threshold benches, since the figures are differences of two
* thresholds against 1 mV limits
.option method=trap reltol=3e-5 noopiter rshunt=1e14
.save v(trip)

.control
set num_threads=1

* Every probe is two conversions from the operating point, and the decision of the second is
* read 6 ns after its strobe. The normal search bisects +-32 mV around 0.90 V and each other
* search +-8 mV around the normal threshold, all down to 0.0625 mV. A result within 0.1 mV of
* its window's edge, a probe that stops twice or a missing decision ends the bench with no
* figure. The memory step is 10 mV, the largest step between the threshold searches' probes
* that this figure stands for.
let step = 0.010
let found = vector(4)
let failed = 0
let kind = 0
let centre = 0.9
let half_window = 0.032
let t_probe = 86e-9
let first = 0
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
let pts = vector(6)
while kind <= 3
  if kind = 1
    alter @vaz[pulse] = [ 1.4 0 20n 100p 100p 39.9n 60n ]
    alter @vst[pulse] = [ 1.4 0 20n 100p 100p 39.9n 60n ]
    let t_probe = 126e-9
  end
  if kind = 2
    alter @vaz[pulse] = [ 1.4 0 20n 100p 100p 19.9n 40n ]
    alter @vst[pulse] = [ 1.4 0 20n 100p 100p 19.9n 40n ]
    let t_probe = 86e-9
  end
  if kind > 0
    let centre = found[0]
    let half_window = 0.008
  end
  let low = centre - half_window
  let high = centre + half_window
  while high - low > 0.0001
    let rail = (low + high) / 2
    let first = rail
    if kind = 2
      let first = rail + step
    end
    if kind = 3
      let first = rail - step
    end
    let pts[0] = 0
    let pts[1] = first
    let pts[2] = 41e-9
    let pts[3] = first
    let pts[4] = 42e-9
    let pts[5] = rail
    alter @vsup[pwl] = pts
    let step_limit = 1e-9
    let attempt = 0
    let done = 0
    while done = 0
      destroy all
      tran 2n $&t_probe 0 $&step_limit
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
  echo "settle search ended without a figure"
else
  let err_c0_mv = (found[0] - 0.9) * 1000
  let long_mv = (found[0] - found[1]) * 1000
  let above_mv = (found[2] - found[0]) * 1000
  let below_mv = (found[3] - found[0]) * 1000
  let memory_mv = above_mv
  if abs(below_mv) > abs(above_mv)
    let memory_mv = below_mv
  end
  print err_c0_mv long_mv above_mv below_mv memory_mv
end
.endc
.end
