adc_power_logic: supply current of the synthesised control logic over one conversion
* ============================================================================
* adc_power_logic.sp   legato_ctrl on kit cells, bench phases
* ============================================================================
* RST_N is released in phi1 of period 2, so cycle 0 starts on PH1 of period
* 5 and the first conversion runs to the end of phi1 in period 18.

.param tclk   = {1/260k}
.param tdclk  = 1u
.param tgap   = 10n
.param tedge  = 1n
.param tq     = 2n
.param thigh  = {tclk/2 - tgap - tedge}
.param trel   = {tdclk + 2.25*tclk}
.param tcyc0  = {tdclk + 5*tclk}
.param tstop  = {tcyc0 + 14*tclk}
.param rsrc   = 1k
.param cpin   = 3f
.param cwire  = 5f
.param cout   = 5f
.param cin    = 20f
.csparam tstop = {tstop}

* Gear stopped with a timestep too small at a PH1 edge on the buffer input
* (ph1_in, 24.1 us). Trapezoidal integration runs through, so this deck
* overrides the configuration's method. Each buffer input also carries its
* wire from the source: with the bare gate behind 1 kohm, a node of a few
* ps, both methods stopped at clock edges.
.option method=trap

* ----------------------------------------------------------------------------
* Supply, phases, reset and decisions
* ----------------------------------------------------------------------------
Vdd   vdd     0 {vdd}

* phases through kit buffers on the logic supply
* The analog run leaves the loads on PH1, PH2 and Q out, so the buffers that
* drive them here are counted with the logic.
Vph1  ph1_src 0 pulse(0 {vdd} {tdclk + tgap} {tedge} {tedge} {thigh} {tclk})
Vph2  ph2_src 0 pulse(0 {vdd} {tdclk + tclk/2 + tgap} {tedge} {tedge} {thigh} {tclk})
Rph1  ph1_src ph1_in {rsrc}
Rph2  ph2_src ph2_in {rsrc}
Cph1  ph1_in  0 {cin}
Cph2  ph2_in  0 {cin}
Xph1  ph1 ph1_in vdd 0 sg13g2_buf_1
Xph2  ph2 ph2_in vdd 0 sg13g2_buf_1

Vrst  rst_src 0 pwl(0 0 {trel} 0 {trel + tedge} {vdd})
Rrst  rst_src rst_n {rsrc}

* decisions y1 to y12 from the command bench
* Each is set just after phi1 of its cycle ends, as the converter's decision
* register does. The level before y1 is y12 of the conversion before.
Vq    q_src 0 pwl(0 {y12*vdd}
+ {tcyc0 + 1.5*tclk + tq} {y12*vdd} {tcyc0 + 1.5*tclk + tq + tedge} {y1*vdd}
+ {tcyc0 + 2.5*tclk + tq} {y1*vdd} {tcyc0 + 2.5*tclk + tq + tedge} {y2*vdd}
+ {tcyc0 + 3.5*tclk + tq} {y2*vdd} {tcyc0 + 3.5*tclk + tq + tedge} {y3*vdd}
+ {tcyc0 + 4.5*tclk + tq} {y3*vdd} {tcyc0 + 4.5*tclk + tq + tedge} {y4*vdd}
+ {tcyc0 + 5.5*tclk + tq} {y4*vdd} {tcyc0 + 5.5*tclk + tq + tedge} {y5*vdd}
+ {tcyc0 + 6.5*tclk + tq} {y5*vdd} {tcyc0 + 6.5*tclk + tq + tedge} {y6*vdd}
+ {tcyc0 + 7.5*tclk + tq} {y6*vdd} {tcyc0 + 7.5*tclk + tq + tedge} {y7*vdd}
+ {tcyc0 + 8.5*tclk + tq} {y7*vdd} {tcyc0 + 8.5*tclk + tq + tedge} {y8*vdd}
+ {tcyc0 + 9.5*tclk + tq} {y8*vdd} {tcyc0 + 9.5*tclk + tq + tedge} {y9*vdd}
+ {tcyc0 + 10.5*tclk + tq} {y9*vdd} {tcyc0 + 10.5*tclk + tq + tedge} {y10*vdd}
+ {tcyc0 + 11.5*tclk + tq} {y10*vdd} {tcyc0 + 11.5*tclk + tq + tedge} {y11*vdd}
+ {tcyc0 + 12.5*tclk + tq} {y11*vdd} {tcyc0 + 12.5*tclk + tq + tedge} {y12*vdd})
Rq    q_src q_in {rsrc}
Cq    q_in  0 {cin}
Xq    q q_in vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Control logic
* ----------------------------------------------------------------------------
.include $ROOT/build/logic/legato_ctrl.spice
Xctrl ph1 ph2 rst_n q
+ rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2
+ bsum_p2 bref_p2 rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1
+ bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid
+ vdd 0 legato_ctrl

* mode inputs of the clock generator
* Each mode drives one gate pair there, at most 0.9 um of gate at 0.13 um and
* about 1.5 fF, and bsmp_p2 drives two. 3 fF a pair and 5 fF of wire keep
* a margin on that.
Cl_rst_p2  rst_p2  0 {cpin + cwire}
Cl_atrk_p2 atrk_p2 0 {cpin + cwire}
Cl_atop_p2 atop_p2 0 {cpin + cwire}
Cl_asmp_p2 asmp_p2 0 {cpin + cwire}
Cl_afb_p2  afb_p2  0 {cpin + cwire}
Cl_asum_p2 asum_p2 0 {cpin + cwire}
Cl_aref_p2 aref_p2 0 {cpin + cwire}
Cl_bsmp_p2 bsmp_p2 0 {2*cpin + cwire}
Cl_bfb_p2  bfb_p2  0 {cpin + cwire}
Cl_bsum_p2 bsum_p2 0 {cpin + cwire}
Cl_bref_p2 bref_p2 0 {cpin + cwire}
Cl_rst_p1  rst_p1  0 {cpin + cwire}
Cl_atrk_p1 atrk_p1 0 {cpin + cwire}
Cl_atop_p1 atop_p1 0 {cpin + cwire}
Cl_asmp_p1 asmp_p1 0 {cpin + cwire}
Cl_afb_p1  afb_p1  0 {cpin + cwire}
Cl_asum_p1 asum_p1 0 {cpin + cwire}
Cl_aref_p1 aref_p1 0 {cpin + cwire}
Cl_bfb_p1  bfb_p1  0 {cpin + cwire}
Cl_bsum_p1 bsum_p1 0 {cpin + cwire}
Cl_bref_p1 bref_p1 0 {cpin + cwire}
Cl_alat_p1 alat_p1 0 {cpin + cwire}
Cl_blat_p1 blat_p1 0 {cpin + cwire}

* word outputs
Cl_d11     d11     0 {cout}
Cl_d10     d10     0 {cout}
Cl_d9      d9      0 {cout}
Cl_d8      d8      0 {cout}
Cl_d7      d7      0 {cout}
Cl_d6      d6      0 {cout}
Cl_d5      d5      0 {cout}
Cl_d4      d4      0 {cout}
Cl_d3      d3      0 {cout}
Cl_d2      d2      0 {cout}
Cl_d1      d1      0 {cout}
Cl_d0      d0      0 {cout}
Cl_dvalid  dvalid  0 {cout}

.control
set num_threads=1
save vdd#branch ph1 atrk_p1 dvalid d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
tran 10n $&tstop 0 100n

* every time point, for the current bursts at the clock edges
let isup = -vdd#branch
wrdata power_logic.dat isup v(ph1) v(atrk_p1) v(dvalid)
+ v(d11) v(d10) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc
.end
