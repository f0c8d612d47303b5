* ============================================================================
* cosim.spice   control logic in Icarus through d_cosim
* ============================================================================
.model ctrl_vvp  d_cosim simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/logic/legato_ctrl.vvp"]
* One threshold, because a clock that passes through X on its edge makes
* two rising edges in Icarus.
.model to_logic  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

Ain   [ph1 ph2 rst_n q] [ph1_d ph2_d rst_n_d q_d] to_logic
Actrl [ph1_d ph2_d rst_n_d q_d]
+ [rst_p2_d atrk_p2_d atop_p2_d asmp_p2_d afb_p2_d asum_p2_d aref_p2_d bsmp_p2_d
+  bfb_p2_d bsum_p2_d bref_p2_d rst_p1_d atrk_p1_d atop_p1_d asmp_p1_d afb_p1_d
+  asum_p1_d aref_p1_d bfb_p1_d bsum_p1_d bref_p1_d alat_p1_d blat_p1_d
+  d11_d d10_d d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dvalid_d] ctrl_vvp
.param rdrv = 2k
Aout
+ [rst_p2_d atrk_p2_d atop_p2_d asmp_p2_d afb_p2_d asum_p2_d aref_p2_d bsmp_p2_d
+  bfb_p2_d bsum_p2_d bref_p2_d rst_p1_d atrk_p1_d atop_p1_d asmp_p1_d afb_p1_d
+  asum_p1_d aref_p1_d bfb_p1_d bsum_p1_d bref_p1_d alat_p1_d blat_p1_d]
+ [rst_p2_o atrk_p2_o atop_p2_o asmp_p2_o afb_p2_o asum_p2_o aref_p2_o bsmp_p2_o
+  bfb_p2_o bsum_p2_o bref_p2_o rst_p1_o atrk_p1_o atop_p1_o asmp_p1_o afb_p1_o
+  asum_p1_o aref_p1_o bfb_p1_o bsum_p1_o bref_p1_o alat_p1_o blat_p1_o] to_analog

* output resistance of the logic's kit cells
* The logic drives the clock generator's gates straight, as it does in the
* macro. A bridge joined to a gate through a few ohms stops the simulator
* with a timestep too small, so the cells' own resistance stays in.
Rdrv_rst_p2  rst_p2_o  rst_p2  {rdrv}
Rdrv_atrk_p2 atrk_p2_o atrk_p2 {rdrv}
Rdrv_atop_p2 atop_p2_o atop_p2 {rdrv}
Rdrv_asmp_p2 asmp_p2_o asmp_p2 {rdrv}
Rdrv_afb_p2  afb_p2_o  afb_p2  {rdrv}
Rdrv_asum_p2 asum_p2_o asum_p2 {rdrv}
Rdrv_aref_p2 aref_p2_o aref_p2 {rdrv}
Rdrv_bsmp_p2 bsmp_p2_o bsmp_p2 {rdrv}
Rdrv_bfb_p2  bfb_p2_o  bfb_p2  {rdrv}
Rdrv_bsum_p2 bsum_p2_o bsum_p2 {rdrv}
Rdrv_bref_p2 bref_p2_o bref_p2 {rdrv}
Rdrv_rst_p1  rst_p1_o  rst_p1  {rdrv}
Rdrv_atrk_p1 atrk_p1_o atrk_p1 {rdrv}
Rdrv_atop_p1 atop_p1_o atop_p1 {rdrv}
Rdrv_asmp_p1 asmp_p1_o asmp_p1 {rdrv}
Rdrv_afb_p1  afb_p1_o  afb_p1  {rdrv}
Rdrv_asum_p1 asum_p1_o asum_p1 {rdrv}
Rdrv_aref_p1 aref_p1_o aref_p1 {rdrv}
Rdrv_bfb_p1  bfb_p1_o  bfb_p1  {rdrv}
Rdrv_bsum_p1 bsum_p1_o bsum_p1 {rdrv}
Rdrv_bref_p1 bref_p1_o bref_p1 {rdrv}
Rdrv_alat_p1 alat_p1_o alat_p1 {rdrv}
Rdrv_blat_p1 blat_p1_o blat_p1 {rdrv}
