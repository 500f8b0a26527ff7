* Reset figures, shared by reset_fast and reset_slow. Before this the deck has run the ramp and
* set t_stop to the end of its transient.
* held: rst_n stayed below half the rail from 0.7 V until the rail came within 25 mV of the
* nominal release point (0.895 V, code 0). confirmations: compare phases (az low) that ended
* after the power-on reset cleared and the rail reached 0.895 V, and before rst_n rose. The
* 25 mV keep both figures right for any release point within the specification's 20 mV.
* Crossings of half the rail count only once the rail has passed 0.3 V, because both start
* near 0 V and cross on noise. The release of rst_n counts from 0.7 V, where held starts: below
* the logic's input threshold no clock edge has reset the logic yet, and its undefined rst_n
* crossed half the rail just above 0.3 V at slow_cold.
* each measure starts from -1, and a missing event fails both figures
let rail_03 = -1
let rail_07 = -1
let rail_release = -1
let por_cleared = -1
let reset_released = -1
let por_release_v = -1
meas tran rail_03 when v(vdd)=0.3 rise=1
meas tran rail_07 when v(vdd)=0.7 rise=1
meas tran rail_release when v(vdd)=0.895 rise=1
meas tran por_cleared when v(xdut.por_n)=v(half) rise=1 td=$&rail_03
meas tran reset_released when v(rst_n)=v(half) rise=1 td=$&rail_07
meas tran por_release_v find v(vdd) at=por_cleared
let gap = v(rst_n) - v(half)
let stamp = time
let during = (stamp ge rail_07) * (stamp le rail_release)
let held_violations = mean((gap gt 0) * during) * length(gap)
let held = held_violations eq 0

let window_start = por_cleared
if rail_release > por_cleared
  let window_start = rail_release
end
let comparing = v(xdut.az) lt v(half)
let n = length(comparing)
let ends = comparing[0,n-2] gt comparing[1,n-1]
let end_stamp = time[1,n-1]
let inside = (end_stamp ge window_start) * (end_stamp le reset_released - 1n)
let confirmations = mean(ends * inside) * (n - 1)
let missing = (rail_03 lt 0) + (rail_07 lt 0) + (rail_release lt 0) + (por_cleared lt 0)
let missing = missing + (reset_released lt 0)
* t_stop is the deck's end of the transient, and a run that stopped early fails too
let missing = missing + (time[length(time) - 1] lt t_stop * 0.999)
if missing > 0
  echo "a reset event was not found, or the transient stopped early"
  let held = 0
  let confirmations = -1
end
print held confirmations por_release_v
