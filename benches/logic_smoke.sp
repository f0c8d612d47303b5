logic_smoke: synthesised legato_ctrl on kit cells, one conversion and supply current
* ============================================================================
* logic_smoke.sp    synthesised legato_ctrl on transistors
* ============================================================================

.include $ROOT/build/logic/legato_ctrl.spice

.param tclk   = {1/260k}
.param tgap   = 10n
.param tedge  = 1n
.param thigh  = {tclk/2 - tgap - tedge}
.param rsrc   = 200
.param cload  = 20f
.param cwire  = 10f

* Gear stopped at PH1 edges with 'timestep too small' on ph1 in every try
* here, and trapezoidal integration ran through, so this deck overrides it.
.option method=trap

* Release in phi1 of period 4, so cycle 0 starts on PH1 of period 7. The
* clocks stop low at period 21 for the leakage window.
.param trel   = {4*tclk + 1u}
.param tcyc0  = {7*tclk + 5n}
.param tword  = {tcyc0 + 12*tclk + tclk/2 + 1u}
.param toff   = {21*tclk}
.param tstop  = {toff + 4u}
.csparam tclk   = {tclk}
.csparam tcyc0  = {tcyc0}
.csparam tword  = {tword}
.csparam toff   = {toff}
.csparam tstop  = {tstop}
.csparam half   = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, clocks and inputs
* ----------------------------------------------------------------------------
Vdd   vdd      0 {vdd}
Vload vdd_load 0 {vdd}

Vph1  ph1_src 0 pulse(0 {vdd} 5n {tedge} {tedge} {thigh} {tclk} 21)
Vph2  ph2_src 0 pulse(0 {vdd} {5n + tclk/2} {tedge} {tedge} {thigh} {tclk} 21)
Rph1  ph1_src ph1 {rsrc}
Rph2  ph2_src ph2 {rsrc}

Vrst  rst_src 0 pwl(0 0 {trel} 0 {trel + tedge} {vdd})
Rrst  rst_src rst_n {rsrc}

* y1..y12 = + - + + - - + - + + + -, D = 101100101110 = 2862
Vq    q_src 0 pwl(0 0
+ {1*tclk + 300n} 0 {1*tclk + 301n} {vdd}
+ {2*tclk + 300n} {vdd} {2*tclk + 301n} 0
+ {3*tclk + 300n} 0 {3*tclk + 301n} {vdd}
+ {5*tclk + 300n} {vdd} {5*tclk + 301n} 0
+ {7*tclk + 300n} 0 {7*tclk + 301n} {vdd}
+ {8*tclk + 300n} {vdd} {8*tclk + 301n} 0
+ {9*tclk + 300n} 0 {9*tclk + 301n} {vdd}
+ {12*tclk + 300n} {vdd} {12*tclk + 301n} 0
+ {13*tclk} 0) td={tcyc0}
Rq    q_src q {rsrc}

* input wires
Cw_ph1 ph1   0 {cwire}
Cw_ph2 ph2   0 {cwire}
Cw_rst rst_n 0 {cwire}
Cw_q   q     0 {cwire}

* ----------------------------------------------------------------------------
* Logic, each output loaded by a kit buffer
* ----------------------------------------------------------------------------
Xctrl ph1 ph2 rst_n q
+ rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2
+ bsum_p2 bref_p2 rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1
+ bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1 d11 d10 d9 d8
+ d7 d6 d5 d4 d3 d2 d1 d0 dvalid
+ vdd 0 legato_ctrl

Xb_rst_p2  rst_p2_b   rst_p2   vdd_load 0 sg13g2_buf_1
Xb_atrk_p2 atrk_p2_b  atrk_p2  vdd_load 0 sg13g2_buf_1
Xb_atop_p2 atop_p2_b  atop_p2  vdd_load 0 sg13g2_buf_1
Xb_asmp_p2 asmp_p2_b  asmp_p2  vdd_load 0 sg13g2_buf_1
Xb_afb_p2  afb_p2_b   afb_p2   vdd_load 0 sg13g2_buf_1
Xb_asum_p2 asum_p2_b  asum_p2  vdd_load 0 sg13g2_buf_1
Xb_aref_p2 aref_p2_b  aref_p2  vdd_load 0 sg13g2_buf_1
Xb_bsmp_p2 bsmp_p2_b  bsmp_p2  vdd_load 0 sg13g2_buf_1
Xb_bfb_p2  bfb_p2_b   bfb_p2   vdd_load 0 sg13g2_buf_1
Xb_bsum_p2 bsum_p2_b  bsum_p2  vdd_load 0 sg13g2_buf_1
Xb_bref_p2 bref_p2_b  bref_p2  vdd_load 0 sg13g2_buf_1
Xb_rst_p1  rst_p1_b   rst_p1   vdd_load 0 sg13g2_buf_1
Xb_atrk_p1 atrk_p1_b  atrk_p1  vdd_load 0 sg13g2_buf_1
Xb_atop_p1 atop_p1_b  atop_p1  vdd_load 0 sg13g2_buf_1
Xb_asmp_p1 asmp_p1_b  asmp_p1  vdd_load 0 sg13g2_buf_1
Xb_afb_p1  afb_p1_b   afb_p1   vdd_load 0 sg13g2_buf_1
Xb_asum_p1 asum_p1_b  asum_p1  vdd_load 0 sg13g2_buf_1
Xb_aref_p1 aref_p1_b  aref_p1  vdd_load 0 sg13g2_buf_1
Xb_bfb_p1  bfb_p1_b   bfb_p1   vdd_load 0 sg13g2_buf_1
Xb_bsum_p1 bsum_p1_b  bsum_p1  vdd_load 0 sg13g2_buf_1
Xb_bref_p1 bref_p1_b  bref_p1  vdd_load 0 sg13g2_buf_1
Xb_alat_p1 alat_p1_b  alat_p1  vdd_load 0 sg13g2_buf_1
Xb_blat_p1 blat_p1_b  blat_p1  vdd_load 0 sg13g2_buf_1
Xb_d11     d11_b      d11      vdd_load 0 sg13g2_buf_1
Xb_d10     d10_b      d10      vdd_load 0 sg13g2_buf_1
Xb_d9      d9_b       d9       vdd_load 0 sg13g2_buf_1
Xb_d8      d8_b       d8       vdd_load 0 sg13g2_buf_1
Xb_d7      d7_b       d7       vdd_load 0 sg13g2_buf_1
Xb_d6      d6_b       d6       vdd_load 0 sg13g2_buf_1
Xb_d5      d5_b       d5       vdd_load 0 sg13g2_buf_1
Xb_d4      d4_b       d4       vdd_load 0 sg13g2_buf_1
Xb_d3      d3_b       d3       vdd_load 0 sg13g2_buf_1
Xb_d2      d2_b       d2       vdd_load 0 sg13g2_buf_1
Xb_d1      d1_b       d1       vdd_load 0 sg13g2_buf_1
Xb_d0      d0_b       d0       vdd_load 0 sg13g2_buf_1
Xb_dvalid  dvalid_b   dvalid   vdd_load 0 sg13g2_buf_1

Cl_rst_p2  rst_p2_b   0 {cload}
Cl_atrk_p2 atrk_p2_b  0 {cload}
Cl_atop_p2 atop_p2_b  0 {cload}
Cl_asmp_p2 asmp_p2_b  0 {cload}
Cl_afb_p2  afb_p2_b   0 {cload}
Cl_asum_p2 asum_p2_b  0 {cload}
Cl_aref_p2 aref_p2_b  0 {cload}
Cl_bsmp_p2 bsmp_p2_b  0 {cload}
Cl_bfb_p2  bfb_p2_b   0 {cload}
Cl_bsum_p2 bsum_p2_b  0 {cload}
Cl_bref_p2 bref_p2_b  0 {cload}
Cl_rst_p1  rst_p1_b   0 {cload}
Cl_atrk_p1 atrk_p1_b  0 {cload}
Cl_atop_p1 atop_p1_b  0 {cload}
Cl_asmp_p1 asmp_p1_b  0 {cload}
Cl_afb_p1  afb_p1_b   0 {cload}
Cl_asum_p1 asum_p1_b  0 {cload}
Cl_aref_p1 aref_p1_b  0 {cload}
Cl_bfb_p1  bfb_p1_b   0 {cload}
Cl_bsum_p1 bsum_p1_b  0 {cload}
Cl_bref_p1 bref_p1_b  0 {cload}
Cl_alat_p1 alat_p1_b  0 {cload}
Cl_blat_p1 blat_p1_b  0 {cload}
Cl_d11     d11_b      0 {cload}
Cl_d10     d10_b      0 {cload}
Cl_d9      d9_b       0 {cload}
Cl_d8      d8_b       0 {cload}
Cl_d7      d7_b       0 {cload}
Cl_d6      d6_b       0 {cload}
Cl_d5      d5_b       0 {cload}
Cl_d4      d4_b       0 {cload}
Cl_d3      d3_b       0 {cload}
Cl_d2      d2_b       0 {cload}
Cl_d1      d1_b       0 {cload}
Cl_d0      d0_b       0 {cload}
Cl_dvalid  dvalid_b   0 {cload}

.control
set num_threads=1
save vdd#branch atrk_p2_b blat_p1_b dvalid_b d11_b d10_b d9_b d8_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b ph1
tran 2n $&tstop 0 20n

* supply current: reset with clocks, one conversion, clocks stopped
* Time points crowd at the edges, so currents are integrated over time rather
* than averaged over points.
let isup = -vdd#branch
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let tmid = (time[1,n-1] + time[0,n-2]) / 2
let charge = dt * (isup[1,n-1] + isup[0,n-2]) / 2
let win_reset = (tmid ge tclk) * (tmid le 4*tclk)
let win_conv  = (tmid ge tcyc0) * (tmid le tcyc0 + 13*tclk)
let win_leak  = (tmid ge toff + 2u) * (tmid le toff + 4u)
let idd_reset_ua = 1e6 * mean(charge * win_reset) / mean(dt * win_reset)
let idd_ua       = 1e6 * mean(charge * win_conv) / mean(dt * win_conv)
let idd_leak_ua  = 1e6 * mean(charge * win_leak) / mean(dt * win_leak)

* clock to output at the start of cycle 0
meas tran ctrl_delay_s trig v(ph1) val=$&half rise=8 targ v(atrk_p2_b) val=$&half fall=1

* decision word and flags
let win_word = (time ge tword) * (time le tword + 100n)
let win_c1   = (time ge tcyc0 + tclk + 1u) * (time le tcyc0 + tclk + 1.1u)
let d_word = 0
let weight = 2048
foreach bit d11_b d10_b d9_b d8_b d7_b d6_b d5_b d4_b d3_b d2_b d1_b d0_b
  let level = mean(v($bit) * win_word) / mean(win_word)
  let d_word = d_word + weight * (level gt half)
  let weight = weight / 2
end
let dvalid_level = mean(v(dvalid_b) * win_word) / mean(win_word)
let blat_level   = mean(v(blat_p1_b) * win_c1) / mean(win_c1)
let dvalid_high  = dvalid_level gt half
let blat_cycle1  = blat_level gt half
let ctrl_delay_ns = 1e9 * ctrl_delay_s

echo "logic_idd_ua = $&idd_ua"
echo "logic_idd_reset_ua = $&idd_reset_ua"
echo "logic_leak_ua = $&idd_leak_ua"
echo "ctrl_delay_ns = $&ctrl_delay_ns"
echo "d_word = $&d_word"
echo "dvalid_high = $&dvalid_high"
echo "blat_cycle1 = $&blat_cycle1"
.endc
.end
