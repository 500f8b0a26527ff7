* Bench around the whole monitor. The deck defines the rail source vsup (node sup), the clock
* clk_src, the mode mode_src, the code levels thr2_src thr1_src thr0_src and the monitor xdut.

.include $ROOT/benches/rail.inc
* 10 fA/V from every node to ground, below junction leakage. Stack nodes in the kit's
* flip-flops and in the gate logic float between edges, and ngspice stopped on a clock edge
* of the gate-level logic while nothing else moved (note on floating stack nodes).
.option method=gear reltol=1e-3 rshunt=1e14
vvref vref_src 0 {vref}
rvref vref_src vref 5k

* The drivers and loads stand for the tile's logic. Their own supply follows the rail, so their
* current stays out of the monitor's.
ebench bench_vdd 0 sup 0 1
xbclk clk clk_src bench_vdd 0 sg13g2_buf_2
xbfast fast mode_src bench_vdd 0 sg13g2_buf_1
xbthr2 thr2 thr2_src bench_vdd 0 sg13g2_buf_1
xbthr1 thr1 thr1_src bench_vdd 0 sg13g2_buf_1
xbthr0 thr0 thr0_src bench_vdd 0 sg13g2_buf_1
xlflag flag_load flag bench_vdd 0 sg13g2_inv_1
xlrst rst_load rst_n bench_vdd 0 sg13g2_inv_1

* half rail, for reading outputs as analog nodes
bhalf half 0 v = v(vdd) / 2

