mdac_gain: interstage gain, reference step and offset of both arrays
* ============================================================================
* mdac_gain.sp   stage fit from the residues of three conversions
* ============================================================================
* Conversion 0 settles.  The residues of conversions 1 to 3 give 15 pairs
* for array A and 18 for array B, fitted by least squares in the post script.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tsample0 = {tdclk + 3.5*tclk}
.param tmove    = {tsample0 - 30u}
.param tstop    = {tsample0 + 3*tconv + 12.3*tclk}
.csparam tstop  = {tstop}

.param v0 = -0.31
.param v1 = 0.07
.param v2 = 0.43
Vinp vinp_src 0 pwl(0 {vdd/2 + v0/2}
+ {tmove + 2*tconv} {vdd/2 + v0/2} {tmove + 2*tconv + 1u} {vdd/2 + v1/2}
+ {tmove + 3*tconv} {vdd/2 + v1/2} {tmove + 3*tconv + 1u} {vdd/2 + v2/2})
Vinn vinn_src 0 pwl(0 {vdd/2 - v0/2}
+ {tmove + 2*tconv} {vdd/2 - v0/2} {tmove + 2*tconv + 1u} {vdd/2 - v1/2}
+ {tmove + 3*tconv} {vdd/2 - v1/2} {tmove + 3*tconv + 1u} {vdd/2 - v2/2})

Vclk clk_src 0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save xdut.outp xdut.outn q vinp vinn xdut.en_atrk
tran 10n $&tstop 0 20n
linearize xdut.outp xdut.outn q vinp vinn xdut.en_atrk
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
wrdata convert.dat residue v(q) input v(xdut.en_atrk)
.endc
.end
