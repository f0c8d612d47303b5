adc_convert: whole converter on DC inputs with the logic in d_cosim
* ============================================================================
* adc_convert.sp   six DC conversions after one to settle
* ============================================================================
* One part of the input list: conversion 0 settles and conversions 1 to 6
* take v1 to v6.  Tracking ends tsample0 after time zero and then every 13
* clock periods.  meas/convert_bench.py runs the parts side by side.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 1u
.param tramp    = 0.5u
.param trel     = 2u
.param tsample0 = {tdclk + 3.5*tclk}
.param tmove    = {tsample0 - 30u}
.param tstop    = {tsample0 + 6*tconv + 12.3*tclk}
.csparam tstop   = {tstop}
.csparam twindow = {tsample0 + tconv - tclk/4}
.csparam half    = {vdd/2}

* differential input, each value held from 30 us before its sampling;
* the command bench gives v0 (settling) to v6
Vinp vinp_src 0 pwl(0 0 {tramp} {vdd/2 + v0/2}
+ {tmove + 1*tconv} {vdd/2 + v0/2} {tmove + 1*tconv + 1u} {vdd/2 + v1/2}
+ {tmove + 2*tconv} {vdd/2 + v1/2} {tmove + 2*tconv + 1u} {vdd/2 + v2/2}
+ {tmove + 3*tconv} {vdd/2 + v2/2} {tmove + 3*tconv + 1u} {vdd/2 + v3/2}
+ {tmove + 4*tconv} {vdd/2 + v3/2} {tmove + 4*tconv + 1u} {vdd/2 + v4/2}
+ {tmove + 5*tconv} {vdd/2 + v4/2} {tmove + 5*tconv + 1u} {vdd/2 + v5/2}
+ {tmove + 6*tconv} {vdd/2 + v5/2} {tmove + 6*tconv + 1u} {vdd/2 + v6/2})
Vinn vinn_src 0 pwl(0 0 {tramp} {vdd/2 - v0/2}
+ {tmove + 1*tconv} {vdd/2 - v0/2} {tmove + 1*tconv + 1u} {vdd/2 - v1/2}
+ {tmove + 2*tconv} {vdd/2 - v1/2} {tmove + 2*tconv + 1u} {vdd/2 - v2/2}
+ {tmove + 3*tconv} {vdd/2 - v2/2} {tmove + 3*tconv + 1u} {vdd/2 - v3/2}
+ {tmove + 4*tconv} {vdd/2 - v3/2} {tmove + 4*tconv + 1u} {vdd/2 - v4/2}
+ {tmove + 5*tconv} {vdd/2 - v4/2} {tmove + 5*tconv + 1u} {vdd/2 - v5/2}
+ {tmove + 6*tconv} {vdd/2 - v5/2} {tmove + 6*tconv + 1u} {vdd/2 - v6/2})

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
