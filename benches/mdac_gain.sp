mdac_gain: interstage gain, reference step and offset of both arrays
* ============================================================================
* mdac_gain.sp   MDAC stage fit from two conversions
* ============================================================================

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Two conversions of six amplify cycles each, with inputs of opposite sign,
* so that y1 and y2 differ between them and each array amplifies after
* decisions of both signs. The run ends just after x6 of the second one.
* The CMFB alone is clocked for nwarm cycles after power-up, which leaves the
* output common mode within 17 mV of VCM at the first read.
.param tclk    = {1/260k}
.param tramp   = 0.5u
.param tdclk   = 1u
.param nwarm   = 10
.param ncycles = 6
.param tstart  = {tdclk + nwarm*tclk}
.param tswap   = {tstart + 4.5*tclk}
.param tstop   = {tstart + (2*ncycles + 3)*tclk + 100n}
.csparam tstop = {tstop}
.csparam tmark = {tstart + tclk/2}

.param vin1 = 0.37
.param vin2 = -0.29

* Gear integration stopped with a timestep too small in one or two of the 30
* mismatch samples on the extracted core, at a different node for each set
* of tolerances tried (chgtol = 1e-13, with rshunt = 1e12, and the
* configuration's own). Trapezoidal integration runs through all three
* samples that stopped, with gains within 7e-5 and offsets within 2 uV of the
* runs that gear finished, so this deck overrides the method. Later stops
* at a clock edge came from the bare kit gates behind 1 kohm, which now
* carry their wire.
.option method=trap

* ----------------------------------------------------------------------------
* Supply, references and input
* ----------------------------------------------------------------------------
.include $ROOT/benches/include/supplies.spice

* The bench's kit gates have a supply of their own, so i(Vdd) is the current
* of the MDAC and the comparator alone.
Vdrv  vdrv      0 pwl(0 0 {tramp} {vdd})

* input through the sensor's output impedance, changed while A holds
Vdiff vdiff     0 pwl(0 0 {tramp} {vin1} {tswap} {vin1} {tswap + tedge} {vin2})
Binp  vinp_src  0 v = v(vdd)/2 + v(vdiff)/2
Binn  vinn_src  0 v = v(vdd)/2 - v(vdiff)/2

* ----------------------------------------------------------------------------
* Phases, drivers and decision latches
* ----------------------------------------------------------------------------
.include $ROOT/benches/include/mdac_phases.spice

* ----------------------------------------------------------------------------
* MDAC core and comparator
* ----------------------------------------------------------------------------
.include $ROOT/netlist/legato_mdac.spice
Xmdac vinp vinn vrefp vrefn vcm outp outn
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp
+ en_afb enb_afb en_asum enb_asum en_arefp enb_arefp en_arefn enb_arefn
+ en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum
+ en_brefp enb_brefp en_brefn enb_brefn p1 p1b p2 p2b ibias vdd 0 legato_mdac

* The comparator's SR latch is small, so a kit buffer drives the latches.
Xcomp outp outn compclk q qb rdy vdd 0 comp
Xqbuf decision q vdrv 0 sg13g2_buf_1

.control
set num_threads=1
save outp outn vinp vinn vcm decision en_atrk en_arefp en_arefn en_brefp en_brefn
+ xmdac.sump xmdac.sumn i(Vdd)
tran 10n $&tstop 0 100n

* supply current of the MDAC and comparator over both conversions
let idd = 0
meas tran idd avg i(Vdd) from=$&tmark to=$&tstop
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
echo "$&idd_ua" > supply.txt

linearize outp outn vinp vinn vcm decision en_atrk en_arefp en_arefn en_brefp en_brefn xmdac.sump xmdac.sumn
let residue   = v(outp) - v(outn)
let input     = v(vinp) - v(vinn)
let reference = v(en_arefp) - v(en_arefn) + v(en_brefp) - v(en_brefn)
let out_cm    = (v(outp) + v(outn))/2 - v(vcm)
let sum_cm    = (v(xmdac.sump) + v(xmdac.sumn))/2 - v(vcm)
let sum_diff  = v(xmdac.sump) - v(xmdac.sumn)
wrdata gain.dat residue v(decision) input v(en_atrk) reference out_cm sum_cm sum_diff
.endc
.end
