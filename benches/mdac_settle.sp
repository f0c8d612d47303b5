mdac_settle: residue stored on the partner array after a full-scale step
* ============================================================================
* mdac_settle.sp   settling in transfer and amplify against long phases
* ============================================================================
* Conversions 1 and 2 run at 260 kHz.  Conversions 3 and 4 repeat them with
* one phi2 stretched by tlong, which gives the final value in the same run.
* Transfer: +0.5 V is transferred from reset and stored on array B.
* Amplify: +2 mV gives x1 = -0.87 FS, amplified by B and stored on array A.
* Each stored residue is read in the middle of the phi1 that follows, with
* both plates of the partner array open.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tlong    = 20u
.param tsample0 = {tdclk + 3.5*tclk}
.param ts1      = {tsample0 + 1*tconv}
.param ts2      = {tsample0 + 2*tconv}
.param ts3      = {tsample0 + 3*tconv}
.param ts4      = {tsample0 + 4*tconv + tlong}
.param tfreeze1 = {ts3 + 0.25*tclk}
.param tfreeze2 = {ts4 + 1.25*tclk}
.param tstop    = {ts4 + 1.75*tclk + tlong + 1u}
.csparam tstop         = {tstop}
.csparam tread_trans   = {ts1 + 0.75*tclk}
.csparam tread_amp     = {ts2 + 1.75*tclk}
.csparam tread_trans_l = {ts3 + 0.75*tclk + tlong}
.csparam tread_amp_l   = {ts4 + 1.75*tclk + tlong}

* clock with two stretched phi2 phases, each frozen in the middle of phi2
Vclk0 clk0 0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
Vclk1 clk1 0 pulse(0 {vdd} {tdclk + tlong} 1n 1n {tclk/2 - 1n} {tclk})
Vclk2 clk2 0 pulse(0 {vdd} {tdclk + 2*tlong} 1n 1n {tclk/2 - 1n} {tclk})
Bclk clk_src 0 v = v(clk0)*(time < tfreeze1)
+ + v(clk1)*(time >= tfreeze1 + tlong)*(time < tfreeze2)
+ + v(clk2)*(time >= tfreeze2 + tlong)

* input: +0.5 V, +2 mV, +0.5 V, +2 mV
.param vfull  = 0.5
.param vsmall = 2m
Vinp vinp_src 0 pwl(0 {vdd/2 + vfull/2}
+ {ts2 - 30u} {vdd/2 + vfull/2}  {ts2 - 29u} {vdd/2 + vsmall/2}
+ {ts3 - 30u} {vdd/2 + vsmall/2} {ts3 - 29u} {vdd/2 + vfull/2}
+ {ts4 - 30u} {vdd/2 + vfull/2}  {ts4 - 29u} {vdd/2 + vsmall/2})
Vinn vinn_src 0 pwl(0 {vdd/2 - vfull/2}
+ {ts2 - 30u} {vdd/2 - vfull/2}  {ts2 - 29u} {vdd/2 - vsmall/2}
+ {ts3 - 30u} {vdd/2 - vsmall/2} {ts3 - 29u} {vdd/2 - vfull/2}
+ {ts4 - 30u} {vdd/2 - vfull/2}  {ts4 - 29u} {vdd/2 - vsmall/2})

.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save xdut.xmdac.bsap xdut.xmdac.tap xdut.xmdac.bsan xdut.xmdac.tan
+ xdut.xmdac.bsbp xdut.xmdac.tbp xdut.xmdac.bsbn xdut.xmdac.tbn
tran 10n $&tstop 0 20n
let stored_a = v(xdut.xmdac.bsap) - v(xdut.xmdac.tap) - v(xdut.xmdac.bsan) + v(xdut.xmdac.tan)
let stored_b = v(xdut.xmdac.bsbp) - v(xdut.xmdac.tbp) - v(xdut.xmdac.bsbn) + v(xdut.xmdac.tbn)
meas tran stored_s find stored_b at=$&tread_trans
echo "transfer normal $&stored_s" > stored.txt
meas tran stored_s find stored_b at=$&tread_trans_l
echo "transfer long $&stored_s" >> stored.txt
meas tran stored_s find stored_a at=$&tread_amp
echo "amplify normal $&stored_s" >> stored.txt
meas tran stored_s find stored_a at=$&tread_amp_l
echo "amplify long $&stored_s" >> stored.txt
.endc
.end
