Supply current, slow mode, code 3, logic in d_cosim

.include $ROOT/spice/headsag.sp

* Power-up in fast mode, slow mode from 6.9 us, averaged over one whole 32.768 kHz period
vsup sup 0 pwl(0 0 1u {vdd})
* 17 fast cycles from 6.2 us, once the power-on reset has released at every corner, release
* rst_n, then 32.768 kHz from 7.0 us. The two trains are in series, so the clock needs no mux.
vclk_fast clk_fast 0 pulse(0 1.4 6.2u 100p 100p 19.9n 40n 17)
vclk_slow clk_src clk_fast pulse(0 1.4 7.0u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 1.4 6.905u 1.4 6.9051u 0)
vthr2 thr2_src 0 dc 0
vthr1 thr1_src 0 dc 1.4
vthr0 thr0_src 0 dc 1.4

.include $ROOT/benches/monitor_harness.inc

xdut vdd 0 vref clk fast thr2 thr1 thr0 flag rst_n headsag
.save v(rst_n) i(vsup)

.control
set num_threads=1
tran 20n 68.1u
meas tran released find v(rst_n) at=37.4u
meas tran supply avg i(vsup) from=37.5u to=68.0176u
let idd_ua = -supply * 1e6
if released < 0.6
  echo "rst_n not released before the window"
  let idd_ua = 1e6
end
print idd_ua
.endc
.end
