cosim_smoke: legato_ctrl in d_cosim through kit buffers, edge count and decision word
* ============================================================================
* cosim_smoke.sp    legato_ctrl in d_cosim, 3 conversions
* ============================================================================

.param tclk   = {1/260k}
.param tgap   = 10n
.param tedge  = 1n
.param thigh  = {tclk/2 - tgap - tedge}
.param trel   = 5u
.param cload  = 20f

* Release at trel is synchronised on two PH2 edges, then one PH1 edge, so
* cycle 0 starts on the fourth PH1 rising edge after trel.
.param tcyc0  = {5n + 4*tclk}
.param tconv  = {13*tclk}
.param tword1 = {tcyc0 + 12*tclk + tclk/2 + 1u}
.param tword3 = {tword1 + 2*tconv}
.param tstop  = {tword3 + 1u}
.csparam tstop  = {tstop}
.csparam tword1 = {tword1}
.csparam tword3 = {tword3}
.csparam half   = {vdd/2}
.csparam vsup   = {vdd}
.csparam trel   = {trel}

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vph1  ph1   0 pulse(0 {vdd} 5n {tedge} {tedge} {thigh} {tclk})
Vph2  ph2   0 pulse(0 {vdd} {5n + tclk/2} {tedge} {tedge} {thigh} {tclk})
* ivlng sets the inputs to 0 before Icarus starts, which gives no negedge, so
* RST_N starts high and falls at 2 ns to reset the logic at once.
Vrst  rst_n 0 pwl(0 {vdd} 2n {vdd} {2n + tedge} 0 {trel} 0 {trel + tedge} {vdd})

* Comparator decision y1..y12 = + - + + - - + - + + + -, changed 300 ns into
* each phi1 and repeated every conversion (D = 101100101110 = 2862).
Vq    q     0 pwl(0 0
+ {1*tclk + 300n} 0 {1*tclk + 301n} {vdd}
+ {2*tclk + 300n} {vdd} {2*tclk + 301n} 0
+ {3*tclk + 300n} 0 {3*tclk + 301n} {vdd}
+ {5*tclk + 300n} {vdd} {5*tclk + 301n} 0
+ {7*tclk + 300n} 0 {7*tclk + 301n} {vdd}
+ {8*tclk + 300n} {vdd} {8*tclk + 301n} 0
+ {9*tclk + 300n} 0 {9*tclk + 301n} {vdd}
+ {12*tclk + 300n} {vdd} {12*tclk + 301n} 0
+ {13*tclk} 0) td={tcyc0} r=0

* ----------------------------------------------------------------------------
* Logic in Icarus
* ----------------------------------------------------------------------------
.model ctrl_vvp d_cosim simulation="ivlng" delay=10p
+ sim_args=["$ROOT/build/logic/legato_ctrl.vvp"]
* One threshold for both levels. A voltage between in_low and in_high reaches
* Icarus as X, and a clock passing 0, X, 1 gives two posedges.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

Ain   [ph1 ph2 rst_n q] [ph1_d ph2_d rst_n_d q_d] to_logic
Actrl [ph1_d ph2_d rst_n_d q_d]
+ [rst_p2_d atrk_p2_d atop_p2_d asmp_p2_d afb_p2_d asum_p2_d aref_p2_d bsmp_p2_d
+  bfb_p2_d bsum_p2_d bref_p2_d rst_p1_d atrk_p1_d atop_p1_d asmp_p1_d afb_p1_d
+  asum_p1_d aref_p1_d bfb_p1_d bsum_p1_d bref_p1_d alat_p1_d blat_p1_d d11_d
+  d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d
+  d2_d d1_d d0_d dvalid_d] ctrl_vvp
Aout
+ [rst_p2_d atrk_p2_d atop_p2_d asmp_p2_d afb_p2_d asum_p2_d aref_p2_d bsmp_p2_d
+  bfb_p2_d bsum_p2_d bref_p2_d rst_p1_d atrk_p1_d atop_p1_d asmp_p1_d afb_p1_d
+  asum_p1_d aref_p1_d bfb_p1_d bsum_p1_d bref_p1_d alat_p1_d blat_p1_d d11_d
+  d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d
+  d2_d d1_d d0_d dvalid_d]
+ [rst_p2_a atrk_p2_a atop_p2_a asmp_p2_a afb_p2_a asum_p2_a aref_p2_a bsmp_p2_a
+  bfb_p2_a bsum_p2_a bref_p2_a rst_p1_a atrk_p1_a atop_p1_a asmp_p1_a afb_p1_a
+  asum_p1_a aref_p1_a bfb_p1_a bsum_p1_a bref_p1_a alat_p1_a blat_p1_a d11_a
+  d10_a d9_a d8_a d7_a d6_a d5_a d4_a d3_a
+  d2_a d1_a d0_a dvalid_a] to_analog

* ----------------------------------------------------------------------------
* Kit buffers and loads
* ----------------------------------------------------------------------------
Xb_rst_p2  rst_p2     rst_p2_a   vdd 0 sg13g2_buf_1
Xb_atrk_p2 atrk_p2    atrk_p2_a  vdd 0 sg13g2_buf_1
Xb_atop_p2 atop_p2    atop_p2_a  vdd 0 sg13g2_buf_1
Xb_asmp_p2 asmp_p2    asmp_p2_a  vdd 0 sg13g2_buf_1
Xb_afb_p2  afb_p2     afb_p2_a   vdd 0 sg13g2_buf_1
Xb_asum_p2 asum_p2    asum_p2_a  vdd 0 sg13g2_buf_1
Xb_aref_p2 aref_p2    aref_p2_a  vdd 0 sg13g2_buf_1
Xb_bsmp_p2 bsmp_p2    bsmp_p2_a  vdd 0 sg13g2_buf_1
Xb_bfb_p2  bfb_p2     bfb_p2_a   vdd 0 sg13g2_buf_1
Xb_bsum_p2 bsum_p2    bsum_p2_a  vdd 0 sg13g2_buf_1
Xb_bref_p2 bref_p2    bref_p2_a  vdd 0 sg13g2_buf_1
Xb_rst_p1  rst_p1     rst_p1_a   vdd 0 sg13g2_buf_1
Xb_atrk_p1 atrk_p1    atrk_p1_a  vdd 0 sg13g2_buf_1
Xb_atop_p1 atop_p1    atop_p1_a  vdd 0 sg13g2_buf_1
Xb_asmp_p1 asmp_p1    asmp_p1_a  vdd 0 sg13g2_buf_1
Xb_afb_p1  afb_p1     afb_p1_a   vdd 0 sg13g2_buf_1
Xb_asum_p1 asum_p1    asum_p1_a  vdd 0 sg13g2_buf_1
Xb_aref_p1 aref_p1    aref_p1_a  vdd 0 sg13g2_buf_1
Xb_bfb_p1  bfb_p1     bfb_p1_a   vdd 0 sg13g2_buf_1
Xb_bsum_p1 bsum_p1    bsum_p1_a  vdd 0 sg13g2_buf_1
Xb_bref_p1 bref_p1    bref_p1_a  vdd 0 sg13g2_buf_1
Xb_alat_p1 alat_p1    alat_p1_a  vdd 0 sg13g2_buf_1
Xb_blat_p1 blat_p1    blat_p1_a  vdd 0 sg13g2_buf_1
Xb_d11     d11        d11_a      vdd 0 sg13g2_buf_1
Xb_d10     d10        d10_a      vdd 0 sg13g2_buf_1
Xb_d9      d9         d9_a       vdd 0 sg13g2_buf_1
Xb_d8      d8         d8_a       vdd 0 sg13g2_buf_1
Xb_d7      d7         d7_a       vdd 0 sg13g2_buf_1
Xb_d6      d6         d6_a       vdd 0 sg13g2_buf_1
Xb_d5      d5         d5_a       vdd 0 sg13g2_buf_1
Xb_d4      d4         d4_a       vdd 0 sg13g2_buf_1
Xb_d3      d3         d3_a       vdd 0 sg13g2_buf_1
Xb_d2      d2         d2_a       vdd 0 sg13g2_buf_1
Xb_d1      d1         d1_a       vdd 0 sg13g2_buf_1
Xb_d0      d0         d0_a       vdd 0 sg13g2_buf_1
Xb_dvalid  dvalid     dvalid_a   vdd 0 sg13g2_buf_1

Cl_rst_p2  rst_p2   0 {cload}
Cl_atrk_p2 atrk_p2  0 {cload}
Cl_atop_p2 atop_p2  0 {cload}
Cl_asmp_p2 asmp_p2  0 {cload}
Cl_afb_p2  afb_p2   0 {cload}
Cl_asum_p2 asum_p2  0 {cload}
Cl_aref_p2 aref_p2  0 {cload}
Cl_bsmp_p2 bsmp_p2  0 {cload}
Cl_bfb_p2  bfb_p2   0 {cload}
Cl_bsum_p2 bsum_p2  0 {cload}
Cl_bref_p2 bref_p2  0 {cload}
Cl_rst_p1  rst_p1   0 {cload}
Cl_atrk_p1 atrk_p1  0 {cload}
Cl_atop_p1 atop_p1  0 {cload}
Cl_asmp_p1 asmp_p1  0 {cload}
Cl_afb_p1  afb_p1   0 {cload}
Cl_asum_p1 asum_p1  0 {cload}
Cl_aref_p1 aref_p1  0 {cload}
Cl_bfb_p1  bfb_p1   0 {cload}
Cl_bsum_p1 bsum_p1  0 {cload}
Cl_bref_p1 bref_p1  0 {cload}
Cl_alat_p1 alat_p1  0 {cload}
Cl_blat_p1 blat_p1  0 {cload}
Cl_d11     d11      0 {cload}
Cl_d10     d10      0 {cload}
Cl_d9      d9       0 {cload}
Cl_d8      d8       0 {cload}
Cl_d7      d7       0 {cload}
Cl_d6      d6       0 {cload}
Cl_d5      d5       0 {cload}
Cl_d4      d4       0 {cload}
Cl_d3      d3       0 {cload}
Cl_d2      d2       0 {cload}
Cl_d1      d1       0 {cload}
Cl_d0      d0       0 {cload}
Cl_dvalid  dvalid   0 {cload}

.control
set num_threads=1
set outputs = ( rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2 rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid )
save $outputs
tran 2n $&tstop 0 20n

* Levels are averaged over 100 ns windows, so no meas line becomes a figure.
let win_reset = (time ge 1u) * (time le 1.1u)
let win_word1 = (time ge tword1) * (time le tword1 + 100n)
let win_word3 = (time ge tword3) * (time le tword3 + 100n)

* outputs left undefined once reset has acted
let undefined = 0
foreach node $outputs
  let level = mean(v($node) * win_reset) / mean(win_reset)
  let undefined = undefined + ((level gt 0.1) * (level lt vsup - 0.1))
end

* rising edges of the buffered atrk_p2 and DVALID after release
let n = length(time)
let window = time[1,n-1] gt trel
let atrk_hi = v(atrk_p2) gt half
let dval_hi = v(dvalid) gt half
let atrk_step = (atrk_hi[1,n-1] - atrk_hi[0,n-2]) gt 0.5
let dval_step = (dval_hi[1,n-1] - dval_hi[0,n-2]) gt 0.5
let atrk_rises = mean(atrk_step * window) * (n - 1)
let dvalid_rises = mean(dval_step * window) * (n - 1)

* decision words at the first and third DVALID
let d_word = 0
let d_word_last = 0
let weight = 2048
foreach bit d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
  let level1 = mean(v($bit) * win_word1) / mean(win_word1)
  let level3 = mean(v($bit) * win_word3) / mean(win_word3)
  let d_word = d_word + weight * (level1 gt half)
  let d_word_last = d_word_last + weight * (level3 gt half)
  let weight = weight / 2
end

echo "undefined_outputs = $&undefined"
echo "atrk_edges = $&atrk_rises"
echo "dvalid_pulses = $&dvalid_rises"
echo "d_word = $&d_word"
echo "d_word_last = $&d_word_last"
.endc
.end
