* ============================================================================
* legato_adc.spice   analog converter: MDAC, comparator, clocks
* ============================================================================
.subckt legato_adc vinp vinn vrefp vrefn vcm ibias clk
+ rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2
+ rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
+ q ph1 ph2 vdd vss

* clock generator and switch drivers
Xclk clk rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2
+ bsmp_p2 bfb_p2 bsum_p2 bref_p2
+ rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1
+ bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1 decision_buf rdy
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp en_afb enb_afb
+ en_asum enb_asum en_arefp enb_arefp en_arefn enb_arefn en_btop enb_btop
+ en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum en_brefp enb_brefp en_brefn enb_brefn
+ p1 p1b p2 p2b compclk ph1 ph2 vdd vss clkgen

* comparator on the held residue
* Its SR latch is small, so a kit buffer keeps the kickback of the latches
* and the register behind it from flipping the held decision.
Xcomp outp outn compclk decision decision_b rdy vdd vss comp
Xqbuf decision_buf decision vdd vss sg13g2_buf_1

* decision register for the logic
* It loads at the end of phi1, so the logic's input moves with the phase edge
* and stays still through phi2, when the logic samples it on PH2.
Xyreg q p1b decision_buf vdd vdd vss sg13g2_dfrbpq_1

* MDAC core
Xmdac vinp vinn vrefp vrefn vcm outp outn
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp
+ en_afb enb_afb en_asum enb_asum en_arefp enb_arefp en_arefn enb_arefn
+ en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum
+ en_brefp enb_brefp en_brefn enb_brefn p1 p1b p2 p2b ibias vdd vss legato_mdac
.ends legato_adc
