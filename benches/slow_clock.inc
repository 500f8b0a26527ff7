* Clock and mode of the slow-mode benches. Power-up in fast mode, 17 fast cycles from 6.2 us,
* once the power-on reset has released at every corner, release rst_n. Slow mode from 6.9 us
* and 32.768 kHz from 7.0 us. The two trains are in series, so the clock needs no mux.
vclk_fast clk_fast 0 pulse(0 1.4 6.2u 100p 100p 19.9n 40n 17)
vclk_slow clk_src clk_fast pulse(0 1.4 7.0u 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 1.4 6.905u 1.4 6.9051u 0)
