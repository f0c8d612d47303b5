* ============================================================================
* converter.spice   whole-converter harness: supplies and macro
* ============================================================================
* The deck gives the parameters tramp (supply ramp from zero) and trel
* (RST_N release), drives the nodes clk_src, vinp_src and vinn_src, and
* includes the logic in d_cosim (cosim.spice).

.include $ROOT/benches/include/supplies.spice

* clock and reset
Rclk  clk_src   clk 100
* RST_N falls just after time zero, because the logic needs a real edge
Vrst  rst_n     0 pwl(0 {vdd} 2n {vdd} 3n 0 {trel} 0 {trel + tedge} {vdd})

* analog converter
.include $ROOT/netlist/legato_mdac.spice
.include $ROOT/netlist/legato_adc.spice
Xdut vinp vinn vrefp vrefn vcm ibias clk
+ rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2
+ rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
+ q ph1 ph2 vdd 0 legato_adc
