burst_osc block bench
* block on its own rail source, logic and loads on another
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Ven en_in 0 pwl(0 0 100n 0 100.1n {vdd} 3.1u {vdd} 3.1001u 0)
Xdrive osc_en en_in vdd_logic 0 sg13g2_buf_1
Xosc osc_en osc vdd 0 burst_osc
Xload load osc vdd_logic 0 sg13g2_buf_1
.option method=gear reltol=1e-4
.save v(osc) v(osc_en) v(vdd_logic) i(Vdd)
.control
set num_threads=1
* first pass at the corner rail, second at 0.88 V
foreach supply 0 0.88
  if $supply > 0
    alter Vdd dc=$supply
    alter Vlogic dc=$supply
    alter @Ven[pwl] = [ 0 0 100n 0 100.1n $supply 3.1u $supply 3.1001u 0 ]
  end
  tran 1n 4u
  let half = 0.5*mean(v(vdd_logic))
  meas tran t_on when v(osc_en)=half rise=1
  meas tran t_off when v(osc_en)=half fall=1
  meas tran t_first when v(osc)=half rise=1
  meas tran t_r2 when v(osc)=half rise=2
  meas tran t_f2 when v(osc)=half fall=2
  meas tran t_r5 when v(osc)=half rise=5
  meas tran t_lastrise when v(osc)=half rise=last
  meas tran t_lastfall when v(osc)=half fall=last
  if $supply > 0
    let period_088_ns = (t_r5 - t_r2)/3*1e9
    let first_edge_088_ns = (t_first - t_on)*1e9
    print period_088_ns first_edge_088_ns
  else
    * on current over three whole periods
    meas tran i_on avg i(Vdd) from=$&t_r2 to=$&t_r5
    meas tran i_off avg i(Vdd) from=3.6u to=4u
    let period_ns = (t_r5 - t_r2)/3*1e9
    let first_edge_ns = (t_first - t_on)*1e9
    let idd_on_ua = -i_on*1e6
    let idd_off_na = -i_off*1e9
    let high_ns = (t_f2 - t_r2)*1e9
    let last_high_ns = (t_lastfall - t_lastrise)*1e9
    let last_rise_after_off_ns = (t_lastrise - t_off)*1e9
    print period_ns first_edge_ns idd_on_ua idd_off_na high_ns last_high_ns last_rise_after_off_ns
  end
end
.endc
.end
