* ============================================================================
* legato_mdac.spice   MDAC core, two arrays around one OTA
* ============================================================================
.subckt legato_mdac vinp vinn vrefp vrefn vcm outp outn
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp
+ en_afb enb_afb en_asum enb_asum en_arefp enb_arefp en_arefn enb_arefn
+ en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum
+ en_brefp enb_brefp en_brefn enb_brefn p1 p1b p2 p2b ibias vdd vss
.param cwire_sum=25f cwire_out=50f

* estimated wire loads between the blocks; the drawn leaves carry their own
Cw_sump sump vss {cwire_sum}
Cw_sumn sumn vss {cwire_sum}
Cw_outp outp vss {cwire_out}
Cw_outn outn vss {cwire_out}

* capacitor arrays
Xcap tap bsap bfap tan bsan bfan tbp bsbp bfbp tbn bsbn bfbn vss cap_array

* amplifier and common-mode feedback
* The P array's top plate goes to the inverting input, so OUTP closes the loop.
Xota sumn sump outp outn vcmfb vcmref ibias vdd vss ota
Xcmfb outp outn vcm vcmref vcmfb p1 p1b p2 p2b vdd vss cmfb

* OTA reset
Xrst_out outp outn en_rst enb_rst vdd vss sw_rst
Xrst_sump sump vcm en_rst enb_rst vdd vss sw_rst
Xrst_sumn sumn vcm en_rst enb_rst vdd vss sw_rst

* array A input tracking
Xatrk_sp vinp bsap en_atrk enb_atrk vdd vss sw_track
Xatrk_fp vinp bfap en_atrk enb_atrk vdd vss sw_track
Xatrk_sn vinn bsan en_atrk enb_atrk vdd vss sw_track
Xatrk_fn vinn bfan en_atrk enb_atrk vdd vss sw_track

* array A top plates
Xatop_p tap vcm en_atop enb_atop vdd vss sw_top
Xatop_n tan vcm en_atop enb_atop vdd vss sw_top
Xasum_p tap sump en_asum enb_asum vdd vss sw_fb
Xasum_n tan sumn en_asum enb_asum vdd vss sw_fb

* array A bottom plates to the OTA output
Xasmp_p bsap outp en_asmp enb_asmp vdd vss sw_fb
Xasmp_n bsan outn en_asmp enb_asmp vdd vss sw_fb
Xafb_p bfap outp en_afb enb_afb vdd vss sw_fb
Xafb_n bfan outn en_afb enb_afb vdd vss sw_fb

* array A references
Xarefp_p bsap vrefp en_arefp enb_arefp vdd vss sw_ref
Xarefp_n bsan vrefn en_arefp enb_arefp vdd vss sw_ref
Xarefn_p bsap vrefn en_arefn enb_arefn vdd vss sw_ref
Xarefn_n bsan vrefp en_arefn enb_arefn vdd vss sw_ref

* array B top plates
Xbtop_p tbp vcm en_btop enb_btop vdd vss sw_top
Xbtop_n tbn vcm en_btop enb_btop vdd vss sw_top
Xbsum_p tbp sump en_bsum enb_bsum vdd vss sw_fb
Xbsum_n tbn sumn en_bsum enb_bsum vdd vss sw_fb

* array B bottom plates to the OTA output
Xbsmp_p bsbp outp en_bsmp enb_bsmp vdd vss sw_fb
Xbsmp_n bsbn outn en_bsmp enb_bsmp vdd vss sw_fb
Xbfb_p bfbp outp en_bfb enb_bfb vdd vss sw_fb
Xbfb_n bfbn outn en_bfb enb_bfb vdd vss sw_fb

* array B references
Xbrefp_p bsbp vrefp en_brefp enb_brefp vdd vss sw_ref
Xbrefp_n bsbn vrefn en_brefp enb_brefp vdd vss sw_ref
Xbrefn_p bsbp vrefn en_brefn enb_brefn vdd vss sw_ref
Xbrefn_n bsbn vrefp en_brefn enb_brefn vdd vss sw_ref
.ends legato_mdac
