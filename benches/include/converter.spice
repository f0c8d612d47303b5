* ============================================================================
* converter.spice   whole-converter harness: supplies and macro
* ============================================================================
* The deck gives the parameters tramp (supply ramp from zero) and trel
* (RST_N release), drives the nodes clk_src, vinp_src and vinn_src, and
* includes the logic (cosim.spice, or the synthesised netlist).

.param tedge = 1n
.param rsrc  = 1k
.param rref  = 50
.param cdec  = 1n

* supply ramp, references and VCM that follow it
Vdd   vdd       0 pwl(0 0 {tramp} {vdd})
Bcm   vcm_src   0 v = v(vdd)/2
Rcm   vcm_src   vcm {rref}
Ccm   vcm       0 {cdec}
Brefp vrefp_src 0 v = v(vdd)/2 + vref/2*v(vdd)/vdd
Rrefp vrefp_src vrefp {rref}
Crefp vrefp     0 {cdec}
Brefn vrefn_src 0 v = v(vdd)/2 - vref/2*v(vdd)/vdd
Rrefn vrefn_src vrefn {rref}
Crefn vrefn     0 {cdec}

* bias sink with 0.1 V of compliance, as a mirror on the sensor chip
Gibias ibias 0 cur = {ibias}*min(1, max(0, v(ibias)/0.1))

* input through the sensor's output impedance
Rinp  vinp_src  vinp {rsrc}
Rinn  vinn_src  vinn {rsrc}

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
