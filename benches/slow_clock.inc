* Clock and mode of the slow-mode benches. The deck sets t_fast, once the power-on reset has
* released at every corner. Power-up in fast mode, 17 fast cycles from t_fast release rst_n, slow
* mode from 0.705 us and 32.768 kHz from 0.8 us after t_fast. The two trains are in series, so the
* clock needs no mux.
.param t_slow = {t_fast + 0.8u}
vclk_fast clk_fast 0 pulse(0 1.4 {t_fast} 100p 100p 19.9n 40n 17)
vclk_slow clk_src clk_fast pulse(0 1.4 {t_slow} 100p 100p 15.2588u 30.5176u)
vmode mode_src 0 pwl(0 1.4 {t_fast + 0.705u} 1.4 {t_fast + 0.7051u} 0)
