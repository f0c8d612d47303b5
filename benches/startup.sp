startup: output common mode after the supply ramps from zero
* ============================================================================
* startup.sp   power-up with the clock running
* ============================================================================
* The supply ramps over 10 us with CLK already running and RST_N released
* just after it is up.  Every capacitor starts discharged.

.param tclk  = {1/260k}
.param tdclk = 0.2u
.param tramp = 10u
.param trel  = 11u
.param tstop = 90u
.csparam tstop = {tstop}

Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + 0.1})
Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - 0.1})
* the clock swings with the supply, as it does from the sensor chip
Vclk clk_full 0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
Bclk clk_src 0 v = v(clk_full)*v(vdd)/vdd
.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save vdd vcm xdut.outp xdut.outn
tran 10n $&tstop 0 100n
linearize vdd vcm xdut.outp xdut.outn
let common = (v(xdut.outp) + v(xdut.outn))/2
wrdata startup.dat v(vdd) common v(vcm)
.endc
.end
