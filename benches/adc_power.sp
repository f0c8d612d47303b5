adc_power: supply power of the converter with the logic on kit cells
* ============================================================================
* adc_power.sp   supply power over two conversions, logic on transistors
* ============================================================================
* Conversion 0 settles.  Currents are integrated over conversions 1 and 2,
* from the end of tracking for exactly 26 clock periods.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tsample0 = {tdclk + 3.5*tclk}
.param tstart   = {tsample0 + tconv}
.param tend     = {tstart + 2*tconv}
.param tstop    = {tend + 1u}
.param vin      = 0.17
.param cout     = 5f
.csparam tstop  = {tstop}
.csparam tstart = {tstart}
.csparam tend   = {tend}
.csparam tlook  = {tstart - 1u}
.csparam vsup   = {vdd}
.csparam rsense = {rref}
.csparam half   = {vdd/2}

* ----------------------------------------------------------------------------
* Input, clock and converter
* ----------------------------------------------------------------------------
Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + vin/2})
Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - vin/2})
Vclk clk_src  0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
.include $ROOT/benches/include/converter.spice

* ----------------------------------------------------------------------------
* Synthesised logic
* ----------------------------------------------------------------------------
.include $ROOT/build/logic/legato_ctrl.spice
Xctrl ph1 ph2 rst_n q
+ rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2
+ bsum_p2 bref_p2 rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1
+ bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
+ d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dvalid
+ vdd 0 legato_ctrl

* word outputs
Cd11    d11    0 {cout}
Cd10    d10    0 {cout}
Cd9     d9     0 {cout}
Cd8     d8     0 {cout}
Cd7     d7     0 {cout}
Cd6     d6     0 {cout}
Cd5     d5     0 {cout}
Cd4     d4     0 {cout}
Cd3     d3     0 {cout}
Cd2     d2     0 {cout}
Cd1     d1     0 {cout}
Cd0     d0     0 {cout}
Cdvalid dvalid 0 {cout}

.control
set num_threads=1
save vdd#branch vrefp_src vrefp vrefn_src vrefn vcm_src vcm xdut.en_atrk
tran 10n $&tstop 0 20n

* tracking edge at the window start
* A failed meas keeps its old value, so each result starts far off (1 s, 1 C).
let track_end = 1
meas tran track_end when v(xdut.en_atrk)=$&half fall=1 td=$&tlook
let track_err_ns = 1e9 * abs(track_end - tstart)

* charge from each supply over the window
* The decoupling capacitors return to the same charge after whole
* conversions, so the bench resistors carry the macro's own currents.
let irefp = (v(vrefp_src) - v(vrefp)) / rsense
let irefn = (v(vrefn_src) - v(vrefn)) / rsense
let icm   = (v(vcm_src) - v(vcm)) / rsense
let isup  = -vdd#branch
let qvdd  = 1
let qrefp = 1
let qrefn = 1
let qcm   = 1
meas tran qvdd  integ isup  from=$&tstart to=$&tend
meas tran qrefp integ irefp from=$&tstart to=$&tend
meas tran qrefn integ irefn from=$&tstart to=$&tend
meas tran qcm   integ icm   from=$&tstart to=$&tend

let tlast    = time[length(time) - 1]
let twin     = tend - tstart
let idd_ua   = 1e6 * qvdd / twin
let iref_ua  = 1e6 * (abs(qrefp) + abs(qrefn)) / twin
let icm_ua   = 1e6 * abs(qcm) / twin
let power_uw = vsup * (idd_ua + iref_ua + icm_ua)

* Integ reads zero past the last point, so a short run prints nothing, as
* does a charge left at 1 C or a window off the tracking edge.
if (tlast >= tend) & (abs(qvdd) < 0.5) & (abs(qrefp) < 0.5) & (abs(qrefn) < 0.5) & (abs(qcm) < 0.5) & (track_err_ns < 100)
  echo "idd_ua = $&idd_ua"
  echo "iref_ua = $&iref_ua"
  echo "icm_ua = $&icm_ua"
  echo "power_uw = $&power_uw"
else
  echo "adc_power: a measurement failed or the window is off the tracking edge"
end
.endc
.end
