adc_power_analog: bench currents of the analog converter over its first conversion
* ============================================================================
* adc_power_analog.sp   supply currents, logic in d_cosim
* ============================================================================
* Tracking of the first whole conversion ends at tsample0, and the record
* stops a quarter period after that conversion. The command bench gives the
* DC input vin.

.param tclk     = {1/260k}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tsample0 = {tdclk + 3.5*tclk}
.param tstop    = {tsample0 + 13.25*tclk}
.csparam tstop  = {tstop}

* input, clock and converter
Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + vin/2})
Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - vin/2})
Vclk clk_src  0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save vdd#branch @brefp[i] @brefn[i] @bcm[i] @gibias[i]
+ xdut.en_atrk xdut.outp xdut.outn vcm q
tran 10n $&tstop 0 100n

* currents into the macro at every time point, for the bursts at the edges
* IBIAS is sunk by the bench, so its current leaves the macro.
let isup   = -vdd#branch
let irefp  = -@brefp[i]
let irefn  = -@brefn[i]
let icm    = -@bcm[i]
let iibias = @gibias[i]
let common = (v(xdut.outp) + v(xdut.outn))/2
wrdata power_analog.dat isup irefp irefn icm iibias v(xdut.en_atrk) common v(vcm) v(q)
.endc
.end
