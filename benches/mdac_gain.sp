mdac_gain: interstage gain, reference step and offset of both arrays
* ============================================================================
* mdac_gain.sp   stage fit from the residues of one conversion
* ============================================================================
* The eleven residues of the first conversion after reset give five pairs
* for array A and six for array B, fitted by least squares in the post
* script.  The input spreads the residues over both signs of both arrays.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tsample0 = {tdclk + 3.5*tclk}
.param tstop    = {tsample0 + 12.3*tclk}
.csparam tstop  = {tstop}

.param vin = 0.37
Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + vin/2})
Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - vin/2})

Vclk clk_src 0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save xdut.outp xdut.outn q vinp vinn xdut.en_atrk
tran 10n $&tstop 0 100n
linearize xdut.outp xdut.outn q vinp vinn xdut.en_atrk
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
wrdata convert.dat residue v(q) input v(xdut.en_atrk)
.endc
.end
