* ============================================================================
* mdac_phases.spice   bench phases and switch drivers for the MDAC
* ============================================================================
* The deck gives tclk, tdclk (first phase), tstart (first conversion, whole
* cycles after tdclk), ncycles (amplify cycles in each conversion) and the
* nodes vdrv, decision and rdy.

.param tgap    = 13n
.param tearly  = 5n
.param tcomp   = 27n
.param tsrc    = 1n
.param length  = {ncycles + 2}

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* Gap, early edge and comparator delay are those of clkgen_timing at typical.
* Each phase crosses half supply tgap after its half-cycle boundary and falls
* at the next one.
.param width = {tclk/2 - tgap - tsrc}
Vphase1  phase1  0 pulse(0 1 {tdclk + tgap - tsrc/2}          {tsrc} {tsrc} {width}          {tclk})
Vphase2  phase2  0 pulse(0 1 {tdclk + tclk/2 + tgap - tsrc/2} {tsrc} {tsrc} {width}          {tclk})
Vphase1e phase1e 0 pulse(0 1 {tdclk + tgap - tsrc/2}          {tsrc} {tsrc} {width - tearly} {tclk})
Vphase2e phase2e 0 pulse(0 1 {tdclk + tclk/2 + tgap - tsrc/2} {tsrc} {tsrc} {width - tearly} {tclk})
Vphasec  phasec  0 pulse(0 1 {tdclk + tgap + tcomp - tsrc/2}  {tsrc} {tsrc} {width - tcomp}  {tclk})

* Before tstart the OTA is held in reset with A tracking and only the CMFB
* is clocked, until its sense capacitors reach their working charge.
Vinit    init    0 pwl(0 1 {tstart - tsrc/2} 1 {tstart + tsrc/2} 0)

* ----------------------------------------------------------------------------
* Mode schedule
* ----------------------------------------------------------------------------
* A conversion runs the cycles 0 to ncycles of the converter and then its
* cycle 12 (a phi1 that holds the last residue, a phi2 that resets and
* tracks). A phi2 qualifier changes in the middle of phi1 and a phi1
* qualifier in the middle of phi2, as the logic clocks them on PH1 and PH2,
* so no product below steps. Before tstart the schedule reads as cycle 12.
.func cycle(shift) {floor((time - tstart + shift)/tclk)}
.func wrap(c)      {c - length*floor(c/length)}
.func last(k)      {k + (k > length - 1.5)*(12 - k)}
.func is(k, n)     {abs(k - n) < 0.5}
.func odd(k)       {(k - 2*floor(k/2)) > 0.5}
.func inner(k)     {(k > 0.5)*(k < 11.5)}
Bk1 k1 0 v = wrap(max(cycle(tclk/4), 0))
Bk2 k2 0 v = last(wrap(max(cycle(-tclk/4), -1)))

* switch on (1) or off (0)
Bon_rst  on_rst  0 v = min(1, v(init) + v(phase2)*is(v(k2), 12) + v(phase1)*is(v(k1), 0))
Bon_atop on_atop 0 v = min(1, v(init) + v(phase2e)*(odd(v(k2))*inner(v(k2)) + is(v(k2), 12)) + v(phase1e)*is(v(k1), 0))
Bon_asmp on_asmp 0 v = v(phase2)*(is(v(k2), 0) + odd(v(k2))*inner(v(k2))) + v(phase1)*is(v(k1), 1)
Bon_afb  on_afb  0 v = v(phase2)*(v(k2) < 11.5) + v(phase1)*odd(v(k1))*inner(v(k1))
Bon_asum on_asum 0 v = v(phase2)*(is(v(k2), 0) + (1 - odd(v(k2)))*inner(v(k2))) + v(phase1)*odd(v(k1))*inner(v(k1))
Bon_aref on_aref 0 v = v(phase2)*(1 - odd(v(k2)))*inner(v(k2)) + v(phase1)*odd(v(k1))*inner(v(k1))*(v(k1) > 2.5)
Bon_alat on_alat 0 v = v(phase1)*(1 - odd(v(k1)))*inner(v(k1))
Bon_btop on_btop 0 v = v(phase2e)*(is(v(k2), 0) + (1 - odd(v(k2)))*inner(v(k2)))
Bon_bsmp on_bsmp 0 v = v(phase2)*(is(v(k2), 0) + (1 - odd(v(k2)))*inner(v(k2)))
Bon_bfb  on_bfb  0 v = v(phase2)*(v(k2) < 11.5) + v(phase1)*(1 - odd(v(k1)))*(v(k1) > 1.5)
Bon_bsum on_bsum 0 v = v(phase2)*odd(v(k2))*inner(v(k2)) + v(phase1)*(1 - odd(v(k1)))*(v(k1) > 1.5)
Bon_bref on_bref 0 v = v(phase2)*odd(v(k2))*inner(v(k2)) + v(phase1)*(1 - odd(v(k1)))*(v(k1) > 1.5)
Bon_blat on_blat 0 v = v(phase1)*odd(v(k1))*inner(v(k1))

* The comparator is clocked only in the cycles whose decision is used. On the
* reset output its input is zero and its decision serves nothing.
Bon_comp on_comp 0 v = v(phasec)*(v(k1) > 0.5)*(v(k1) < ncycles + 0.5)

* ----------------------------------------------------------------------------
* Switch drivers
* ----------------------------------------------------------------------------
* Bench levels reach every kit gate through 1 kohm and 20 fF of wire. EN and
* ENB come from two inverters on complementary levels and switch together.
* The clock generator's buffer puts one gate delay on ENB, which cost 7% more
* iterations here. A bare gate behind 1 kohm is a node of a few ps, and
* without the wire every integration setting tried stopped on one mismatch
* sample or another, at a clock edge or in the supply ramp.
.param cwire_gate = 20f

.subckt bench_level on out vdd
Bsrc src 0 v = v(vdd)*v(on)
Rsrc src out 1k
Cw   out 0   {cwire_gate}
.ends bench_level

.subckt bench_level_low on out vdd
Bsrc src 0 v = v(vdd)*(1 - v(on))
Rsrc src out 1k
Cw   out 0   {cwire_gate}
.ends bench_level_low

.subckt switch_driver on en enb vdd vss
Xon  on  onl  vdd bench_level
Boff off_src 0 v = v(vdd)*(1 - v(on))
Roff off_src off 1k
Cw   off 0       {cwire_gate}
Xen  en  off vdd vss sg13g2_inv_2
Xenb enb onl vdd vss sg13g2_inv_2
.ends switch_driver

Xd_rst  on_rst  en_rst  enb_rst  vdrv 0 switch_driver
Xd_atrk on_rst  en_atrk enb_atrk vdrv 0 switch_driver
Xd_atop on_atop en_atop enb_atop vdrv 0 switch_driver
Xd_asmp on_asmp en_asmp enb_asmp vdrv 0 switch_driver
Xd_afb  on_afb  en_afb  enb_afb  vdrv 0 switch_driver
Xd_asum on_asum en_asum enb_asum vdrv 0 switch_driver
Xd_btop on_btop en_btop enb_btop vdrv 0 switch_driver
Xd_bsmp on_bsmp en_bsmp enb_bsmp vdrv 0 switch_driver
Xd_bfb  on_bfb  en_bfb  enb_bfb  vdrv 0 switch_driver
Xd_bsum on_bsum en_bsum enb_bsum vdrv 0 switch_driver
Xd_p1   phase1  p1      p1b      vdrv 0 switch_driver
Xd_p2   phase2  p2      p2b      vdrv 0 switch_driver

* comparator clock
Xl_comp on_comp compclkb vdrv bench_level_low
Xcc     compclk compclkb vdrv 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Decision latches and reference select
* ----------------------------------------------------------------------------
* Each array's latch is open in the phi1 before it amplifies, once the
* comparator is ready, and closes with that phi1. Its reference window is
* shut while the latch is open.
Xl_lata on_alat  lata vdrv bench_level
Xl_wina on_aref  wina vdrv bench_level
Xgatea  gatea    lata rdy  vdrv 0 sg13g2_and2_1
Xlata   da       decision gatea vdrv 0 sg13g2_dlhq_1
Xdab    dab      da        vdrv 0 sg13g2_inv_1
Xselpa  enb_arefp wina da  vdrv 0 sg13g2_nand2_1
Xselna  enb_arefn wina dab vdrv 0 sg13g2_nand2_1
Xenpa   en_arefp enb_arefp vdrv 0 sg13g2_inv_1
Xenna   en_arefn enb_arefn vdrv 0 sg13g2_inv_1

Xl_latb on_blat  latb vdrv bench_level
Xl_winb on_bref  winb vdrv bench_level
Xgateb  gateb    latb rdy  vdrv 0 sg13g2_and2_1
Xlatb   db       decision gateb vdrv 0 sg13g2_dlhq_1
Xdbb    dbb      db        vdrv 0 sg13g2_inv_1
Xselpb  enb_brefp winb db  vdrv 0 sg13g2_nand2_1
Xselnb  enb_brefn winb dbb vdrv 0 sg13g2_nand2_1
Xenpb   en_brefp enb_brefp vdrv 0 sg13g2_inv_1
Xennb   en_brefn enb_brefn vdrv 0 sg13g2_inv_1
