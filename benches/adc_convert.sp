adc_convert: whole converter on DC inputs with the logic in d_cosim
* ============================================================================
* adc_convert.sp   nine DC inputs, full scale and the over-range pair
* ============================================================================
* Conversion 0 settles.  Conversions 1 to 12 take the inputs that the post
* script lists, in the same order.  Tracking ends tsample0 after time zero
* and then every 13 clock periods.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tsample0 = {tdclk + 3.5*tclk}
.param tmove    = {tsample0 - 30u}
.param tstop    = {tsample0 + 12*tconv + 12.3*tclk}
.csparam tstop   = {tstop}
.csparam twindow = {tsample0 + tconv - tclk/4}
.csparam half    = {vdd/2}

* differential input, each value held from 30 us before its sampling
.param v0 = -0.48
.param v1 = -0.48
.param v2 = -0.36
.param v3 = -0.24
.param v4 = -0.12
.param v5 = 0
.param v6 = 0.12
.param v7 = 0.24
.param v8 = 0.36
.param v9 = 0.48
.param v10 = 0.5
.param v11 = 0.6
.param v12 = -0.5
Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + v0/2}
+ {tmove + 1*tconv} {vdd/2 + v0/2}  {tmove + 1*tconv + 1u} {vdd/2 + v1/2}
+ {tmove + 2*tconv} {vdd/2 + v1/2}  {tmove + 2*tconv + 1u} {vdd/2 + v2/2}
+ {tmove + 3*tconv} {vdd/2 + v2/2}  {tmove + 3*tconv + 1u} {vdd/2 + v3/2}
+ {tmove + 4*tconv} {vdd/2 + v3/2}  {tmove + 4*tconv + 1u} {vdd/2 + v4/2}
+ {tmove + 5*tconv} {vdd/2 + v4/2}  {tmove + 5*tconv + 1u} {vdd/2 + v5/2}
+ {tmove + 6*tconv} {vdd/2 + v5/2}  {tmove + 6*tconv + 1u} {vdd/2 + v6/2}
+ {tmove + 7*tconv} {vdd/2 + v6/2}  {tmove + 7*tconv + 1u} {vdd/2 + v7/2}
+ {tmove + 8*tconv} {vdd/2 + v7/2}  {tmove + 8*tconv + 1u} {vdd/2 + v8/2}
+ {tmove + 9*tconv} {vdd/2 + v8/2}  {tmove + 9*tconv + 1u} {vdd/2 + v9/2}
+ {tmove + 10*tconv} {vdd/2 + v9/2}  {tmove + 10*tconv + 1u} {vdd/2 + v10/2}
+ {tmove + 11*tconv} {vdd/2 + v10/2} {tmove + 11*tconv + 1u} {vdd/2 + v11/2}
+ {tmove + 12*tconv} {vdd/2 + v11/2} {tmove + 12*tconv + 1u} {vdd/2 + v12/2})
Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - v0/2}
+ {tmove + 1*tconv} {vdd/2 - v0/2}  {tmove + 1*tconv + 1u} {vdd/2 - v1/2}
+ {tmove + 2*tconv} {vdd/2 - v1/2}  {tmove + 2*tconv + 1u} {vdd/2 - v2/2}
+ {tmove + 3*tconv} {vdd/2 - v2/2}  {tmove + 3*tconv + 1u} {vdd/2 - v3/2}
+ {tmove + 4*tconv} {vdd/2 - v3/2}  {tmove + 4*tconv + 1u} {vdd/2 - v4/2}
+ {tmove + 5*tconv} {vdd/2 - v4/2}  {tmove + 5*tconv + 1u} {vdd/2 - v5/2}
+ {tmove + 6*tconv} {vdd/2 - v5/2}  {tmove + 6*tconv + 1u} {vdd/2 - v6/2}
+ {tmove + 7*tconv} {vdd/2 - v6/2}  {tmove + 7*tconv + 1u} {vdd/2 - v7/2}
+ {tmove + 8*tconv} {vdd/2 - v7/2}  {tmove + 8*tconv + 1u} {vdd/2 - v8/2}
+ {tmove + 9*tconv} {vdd/2 - v8/2}  {tmove + 9*tconv + 1u} {vdd/2 - v9/2}
+ {tmove + 10*tconv} {vdd/2 - v9/2}  {tmove + 10*tconv + 1u} {vdd/2 - v10/2}
+ {tmove + 11*tconv} {vdd/2 - v10/2} {tmove + 11*tconv + 1u} {vdd/2 - v11/2}
+ {tmove + 12*tconv} {vdd/2 - v11/2} {tmove + 12*tconv + 1u} {vdd/2 - v12/2})

Vclk clk_src 0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save xdut.outp xdut.outn q vinp vinn xdut.en_atrk xdut.p1 xdut.p2
+ xdut.m_rst_p2 xdut.m_atrk_p2 xdut.m_atop_p2 xdut.m_asmp_p2 xdut.m_afb_p2 xdut.m_asum_p2
+ xdut.m_aref_p2 xdut.m_bsmp_p2 xdut.m_bfb_p2 xdut.m_bsum_p2 xdut.m_bref_p2
+ xdut.m_rst_p1 xdut.m_atrk_p1 xdut.m_atop_p1 xdut.m_asmp_p1 xdut.m_afb_p1 xdut.m_asum_p1
+ xdut.m_aref_p1 xdut.m_bfb_p1 xdut.m_bsum_p1 xdut.m_bref_p1 xdut.m_alat_p1 xdut.m_blat_p1
tran 10n $&tstop 0 100n

* phase edges over one whole conversion
shell rm -f edges.txt
foreach phase p1 p2
  let count = 1
  while count <= 14
    meas tran edge_s when v(xdut.$phase)=$&half rise=$&count td=$&twindow
    echo "phase $phase rise $&edge_s" >> edges.txt
    meas tran edge_s when v(xdut.$phase)=$&half fall=$&count td=$&twindow
    echo "phase $phase fall $&edge_s" >> edges.txt
    let count = count + 1
  end
end

* first edges of every qualifier in that conversion
foreach mode rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2 rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
  meas tran edge_s when v(xdut.m_$mode)=$&half rise=1 td=$&twindow
  echo "edge $mode rise $&edge_s" >> edges.txt
  meas tran edge_s when v(xdut.m_$mode)=$&half fall=1 td=$&twindow
  echo "edge $mode fall $&edge_s" >> edges.txt
end

* residues, decisions, input and tracking on a 10 ns grid
linearize xdut.outp xdut.outn q vinp vinn xdut.en_atrk
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
wrdata convert.dat residue v(q) input v(xdut.en_atrk)
.endc
.end
