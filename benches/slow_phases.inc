* Slow-mode phases timed by the burst oscillator at the corner, for decks with the phase sources
* vaz and vst. The oscillator runs alone first, at 0.90 V, where its period is the longest of all
* the taps' rails. Then, as the logic times a burst: auto-zero to 660 ns, compare for the
* oscillator's high phase, strobe, auto-zero again one period after the compare began. Sets the
* vectors t_compare, t_period and t_probe (the strobe plus 6 ns), all 0 where no period was
* found.

vosc osc_src 0 pwl(0 0 1 0)
xbosc osc_en osc_src vdd 0 sg13g2_buf_1
xosc osc_en osc vdd 0 burst_osc
xlosc osc_load osc vdd 0 sg13g2_inv_1
.save v(osc)

.control
set num_threads=1
* The enable rises at 10 ns. A ring enabled from the operating point sits at its balance point
* and starts at a time of the solver's choosing, beyond 1.5 us at slow_hot in some samples.
alter vsup dc = 0.9
let enable = vector(6)
let enable[0] = 0
let enable[1] = 0
let enable[2] = 10e-9
let enable[3] = 0
let enable[4] = 10.1e-9
let enable[5] = 1.4
alter @vosc[pwl] = enable
tran 1n 2u 0 1n
let half = 0.45
let t_rise2 = -1
let t_fall2 = -1
let t_rise3 = -1
meas tran t_rise2 when v(osc)=half rise=2
meas tran t_fall2 when v(osc)=half fall=2
meas tran t_rise3 when v(osc)=half rise=3
let compare = 0
let period = 0
if t_rise2 > 0 and t_fall2 > t_rise2 and t_rise3 > t_fall2
  let compare = t_fall2 - t_rise2
  let period = t_rise3 - t_rise2
  let osc_period_ns = period * 1e9
  let osc_high_ns = compare * 1e9
  echo "oscillator at 0.90 V: period $&osc_period_ns ns, high $&osc_high_ns ns"
  let az_phase = vector(7)
  let az_phase[0] = 1.4
  let az_phase[1] = 0
  let az_phase[2] = 660e-9
  let az_phase[3] = 100e-12
  let az_phase[4] = 100e-12
  let az_phase[5] = period
  let az_phase[6] = 3e-6
  let strobe_phase = vector(7)
  let strobe_phase[0] = 0
  let strobe_phase[1] = 1.4
  let strobe_phase[2] = 660e-9 + compare
  let strobe_phase[3] = 100e-12
  let strobe_phase[4] = 100e-12
  let strobe_phase[5] = 20e-9
  let strobe_phase[6] = 3e-6
  alter @vaz[pulse] = az_phase
  alter @vst[pulse] = strobe_phase
else
  echo "no oscillator period found"
end
let enable[5] = 0
alter @vosc[pwl] = enable
set compare_s = "$&compare"
set period_s = "$&period"
setplot const
let t_compare = $compare_s
let t_period = $period_s
let t_probe = 0
if t_compare > 0
  let t_probe = t_compare + 666e-9
end
.endc
