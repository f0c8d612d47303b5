mdac_settle: residue stored on the partner array after a full-scale step
* ============================================================================
* mdac_settle.sp   MDAC settling in transfer and amplify
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
.param tclk    = {1/260k}
.param quarter = {tclk/4}
.param tramp   = 0.5u
.param tdclk   = 1u
.param tgap    = 10n
.param tedge   = 1n
.param tearly  = 5n
.param stretch = {5*tclk}
.param nwarm   = 20

* operation starts, at the phi1 of cycle 0
* The reset does not clear the OTA's first stage, so each measured operation
* and its long copy follow the same kind of operation.  The first amplify only
* sets up that history for the normal transfer.
.param t_a0 = {tdclk + nwarm*tclk}
.param t_tn = {t_a0 + 3*tclk}
.param t_an = {t_tn + 2*tclk}
.param t_tl = {t_an + 3*tclk}
.param t_al = {t_tl + 2*tclk + stretch}

* reads in the middle of the next phi1
.csparam tread_tn = {t_tn + tclk + quarter}
.csparam tread_an = {t_an + 2*tclk + quarter}
.csparam tread_tl = {t_tl + tclk + quarter + stretch}
.csparam tread_al = {t_al + 2*tclk + quarter + stretch}
.csparam tstop    = {t_al + 2*tclk + 2*quarter + stretch}

* ----------------------------------------------------------------------------
* Supplies, references and input
* ----------------------------------------------------------------------------
.param rref   = 50
.param cdec   = 1n
.param rsrc   = 1k
.param vfull  = 0.5
.param vsmall = 2m

* supply ramp, references and VCM that follow it
Vdd   vdd       0         pwl(0 0 {tramp} {vdd})
Bcm   vcm_src   0         v = v(vdd)/2
Rcm   vcm_src   vcm       {rref}
Ccm   vcm       0         {cdec}
Brefp vrefp_src 0         v = v(vdd)/2 + vref/2*v(vdd)/vdd
Rrefp vrefp_src vrefp     {rref}
Crefp vrefp     0         {cdec}
Brefn vrefn_src 0         v = v(vdd)/2 - vref/2*v(vdd)/vdd
Rrefn vrefn_src vrefn     {rref}
Crefn vrefn     0         {cdec}

* bias sink with 0.1 V of compliance, turning on smoothly as in the
* shared supplies
Gibias ibias    0         cur = {ibias}*0.5*(1 + tanh((v(ibias) - 0.05)/0.02))

* input, stepped just after each read while A is not tracking
.param tstep = {0.6*tclk}
Vdiff vdiff     0         pwl(0 0 {tramp} {vsmall}
+ {t_tn - tstep} {vsmall} {t_tn - tstep + tedge} {vfull}
+ {t_an - tstep} {vfull}  {t_an - tstep + tedge} {vsmall}
+ {t_tl - tstep} {vsmall} {t_tl - tstep + tedge} {vfull}
+ {t_al - tstep} {vfull}  {t_al - tstep + tedge} {vsmall})
Binp  vinp_src  0         v = v(vdd)/2 + v(vdiff)/2
Binn  vinn_src  0         v = v(vdd)/2 - v(vdiff)/2
Rinp  vinp_src  vinp      {rsrc}
Rinn  vinn_src  vinn      {rsrc}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* A stretched phi2 holds phase2 high and phase1 low from the middle of that
* phi2 to the middle of the phi2 five cycles later.  The long phase then lasts
* 21 us and the clock stays on its 260 kHz grid.
.param width = {tclk/2 - tgap - 2*tedge}
Vphase1  phase1_free  0 pulse(0 1 {tdclk + tgap/2}          {tedge} {tedge} {width}          {tclk})
Vphase2  phase2_free  0 pulse(0 1 {tdclk + tclk/2 + tgap/2} {tedge} {tedge} {width}          {tclk})
Vphase1e phase1e_free 0 pulse(0 1 {tdclk + tgap/2}          {tedge} {tedge} {width - tearly} {tclk})
Vphase2e phase2e_free 0 pulse(0 1 {tdclk + tclk/2 + tgap/2} {tedge} {tedge} {width - tearly} {tclk})

.func window(a, b) {(time >= a) * (time < b)}
Blong    long    0 v = window(t_tl + 3*quarter, t_tl + 3*quarter + stretch)
+ + window(t_al + 7*quarter, t_al + 7*quarter + stretch)
Bphase1  phase1  0 v = v(phase1_free)*(1 - v(long))
Bphase2  phase2  0 v = v(phase2_free) + (1 - v(phase2_free))*v(long)
Bphase1e phase1e 0 v = v(phase1e_free)*(1 - v(long))
Bphase2e phase2e 0 v = v(phase2e_free) + (1 - v(phase2e_free))*v(long)

* ----------------------------------------------------------------------------
* Operation windows
* ----------------------------------------------------------------------------
* Each window opens and closes in the middle of a phase that it does not gate.

* transfer: A with Cs and Cf in feedback, B samples the output
Bw_xfer  w_xfer  0 v = window(t_a0 + quarter, t_a0 + 5*quarter)
+ + window(t_tn + quarter, t_tn + 5*quarter)
+ + window(t_an + quarter, t_an + 5*quarter)
+ + window(t_tl + quarter, t_tl + 5*quarter + stretch)
+ + window(t_al + quarter, t_al + 5*quarter)

* A holds the transferred value
Bw_holda w_holda 0 v = window(t_a0 + 3*quarter, t_a0 + 7*quarter)
+ + window(t_tn + 3*quarter, t_tn + 7*quarter)
+ + window(t_an + 3*quarter, t_an + 7*quarter)
+ + window(t_tl + 3*quarter + stretch, t_tl + 7*quarter + stretch)
+ + window(t_al + 3*quarter, t_al + 7*quarter)

* amplify: B on the references for y = +1, A samples the output
Bw_amp   w_amp   0 v = window(t_a0 + 5*quarter, t_a0 + 9*quarter)
+ + window(t_an + 5*quarter, t_an + 9*quarter)
+ + window(t_al + 5*quarter, t_al + 9*quarter + stretch)

* B holds the amplified value
Bw_holdb w_holdb 0 v = window(t_a0 + 7*quarter, t_a0 + 11*quarter)
+ + window(t_an + 7*quarter, t_an + 11*quarter)
+ + window(t_al + 7*quarter + stretch, t_al + 11*quarter + stretch)

* ----------------------------------------------------------------------------
* Switch enables
* ----------------------------------------------------------------------------
* Outside the windows every phase is a reset: OTA shorted, A tracking the
* input with its top plates at VCM, B open.
Bc_rst  c_rst  0 v = (1 - v(w_xfer) - v(w_amp))*v(phase2) + (1 - v(w_holda) - v(w_holdb))*v(phase1)
Bc_atop c_atop 0 v = (1 - v(w_xfer))*v(phase2e) + (1 - v(w_holda) - v(w_holdb))*v(phase1e)
Bc_asmp c_asmp 0 v = (v(w_xfer) + v(w_amp))*v(phase2) + v(w_holda)*v(phase1)
Bc_asum c_asum 0 v = v(w_xfer)*v(phase2) + v(w_holda)*v(phase1)
Bc_bsmp c_bsmp 0 v = v(w_xfer)*v(phase2)
Bc_btop c_btop 0 v = v(w_xfer)*v(phase2e)
Bc_bfb  c_bfb  0 v = (v(w_xfer) + v(w_amp))*v(phase2) + v(w_holdb)*v(phase1)
Bc_bsum c_bsum 0 v = v(w_amp)*v(phase2) + v(w_holdb)*v(phase1)

.subckt enable_driver ctl en enb vdd
.param rdrv = 200
Ben  en_src  0   v = v(vdd)*v(ctl)
Benb enb_src 0   v = v(vdd)*(1 - v(ctl))
Ren  en_src  en  {rdrv}
Renb enb_src enb {rdrv}
.ends enable_driver

Xd_rst   c_rst   en_rst   enb_rst   vdd enable_driver
Xd_atrk  c_rst   en_atrk  enb_atrk  vdd enable_driver
Xd_atop  c_atop  en_atop  enb_atop  vdd enable_driver
Xd_asmp  c_asmp  en_asmp  enb_asmp  vdd enable_driver
Xd_afb   c_asmp  en_afb   enb_afb   vdd enable_driver
Xd_asum  c_asum  en_asum  enb_asum  vdd enable_driver
Xd_arefp 0       en_arefp enb_arefp vdd enable_driver
Xd_arefn 0       en_arefn enb_arefn vdd enable_driver
Xd_btop  c_btop  en_btop  enb_btop  vdd enable_driver
Xd_bsmp  c_bsmp  en_bsmp  enb_bsmp  vdd enable_driver
Xd_bfb   c_bfb   en_bfb   enb_bfb   vdd enable_driver
Xd_bsum  c_bsum  en_bsum  enb_bsum  vdd enable_driver
Xd_brefp c_bsum  en_brefp enb_brefp vdd enable_driver
Xd_brefn 0       en_brefn enb_brefn vdd enable_driver

* CMFB phases
Xd_p1    phase1  p1       p1b       vdd enable_driver
Xd_p2    phase2  p2       p2b       vdd enable_driver

* ----------------------------------------------------------------------------
* MDAC core
* ----------------------------------------------------------------------------
.include $ROOT/netlist/legato_mdac.spice
Xmdac vinp vinn vrefp vrefn vcm outp outn
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp
+ en_afb enb_afb en_asum enb_asum en_arefp enb_arefp en_arefn enb_arefn
+ en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum
+ en_brefp enb_brefp en_brefn enb_brefn p1 p1b p2 p2b ibias vdd 0 legato_mdac

* comparator input
* comparator as the OTA's load, deciding in every phi1 as in the converter
* Its clock follows phi1 by the clock generator's delay, so it decides once the
* sampling array has opened.
.param tcmp = 20n
Vcmpclk cmpclk_free 0 pulse(0 1 {tdclk + tgap/2 + tcmp} {tedge} {tedge} {width - tcmp} {tclk})
Bcmpclk cmpclk 0 v = v(cmpclk_free)*(1 - v(long))
Xd_cmp cmpclk cclk cclkb vdd enable_driver
Xcmp  outp outn cclk cq cqb crdy vdd 0 comp
Xcq   cqo   cq   vdd 0 sg13g2_inv_1
Xcqb  cqbo  cqb  vdd 0 sg13g2_inv_1
Xcrdy crdyo crdy vdd 0 sg13g2_inv_1

.control
set num_threads=1
save xmdac.bsap xmdac.bfap xmdac.tap xmdac.bsan xmdac.bfan xmdac.tan
+ xmdac.bsbp xmdac.bfbp xmdac.tbp xmdac.bsbn xmdac.bfbn xmdac.tbn
tran 10n $&tstop 0 100n

* top-plate charge over the whole array, in volts
let stored_a = (17*(v(xmdac.bsap) - v(xmdac.tap)) + 20*(v(xmdac.bfap) - v(xmdac.tap)))/37
+ - (17*(v(xmdac.bsan) - v(xmdac.tan)) + 20*(v(xmdac.bfan) - v(xmdac.tan)))/37
let stored_b = (17*(v(xmdac.bsbp) - v(xmdac.tbp)) + 20*(v(xmdac.bfbp) - v(xmdac.tbp)))/37
+ - (17*(v(xmdac.bsbn) - v(xmdac.tbn)) + 20*(v(xmdac.bfbn) - v(xmdac.tbn)))/37

meas tran transfer_normal find stored_b at=$&tread_tn
meas tran transfer_long   find stored_b at=$&tread_tl
meas tran amplify_normal  find stored_a at=$&tread_an
meas tran amplify_long    find stored_a at=$&tread_al
echo "transfer normal $&transfer_normal" > stored.txt
echo "transfer long $&transfer_long" >> stored.txt
echo "amplify normal $&amplify_normal" >> stored.txt
echo "amplify long $&amplify_long" >> stored.txt
.endc
.end
