adc_convert: whole converter on DC inputs with the logic in d_cosim
* ============================================================================
* adc_convert.sp   DC conversions from a supply ramp
* ============================================================================
* meas/convert_bench.py runs this deck once for each part of the input list.
* It adds the parameters nconv and edges and the sources Vinp and Vinn, whose
* value k is held from 30 us before the k-th end of tracking, at
* tsample0 + k*tconv. Only the part with edges = 1 writes the control edges of
* its second conversion.

.param tclk     = {1/260k}
.param tconv    = {13*tclk}
.param tdclk    = 0.2u
.param tramp    = 4u
.param trel     = {tdclk + tclk + 0.5u}
.param tsample0 = {tdclk + 4.5*tclk}
.param tstop    = {tsample0 + (nconv - 1)*tconv + 12.3*tclk}
.csparam tstop   = {tstop}
.csparam twindow = {tsample0 + tconv - tclk/4}
.csparam half    = {vdd/2}
.csparam edges   = {edges}

* The clock runs through the power-up and swings with the supply, as it
* does from the sensor chip.
Vclk clk_full 0 pulse(0 {vdd} {tdclk} 1n 1n {tclk/2 - 1n} {tclk})
Bclk clk_src  0 v = v(clk_full)*v(vdd)/vdd
.include $ROOT/benches/include/converter.spice
.include $ROOT/benches/include/cosim.spice

.control
set num_threads=1
save xdut.outp xdut.outn q vinp vinn xdut.en_atrk xdut.p1 xdut.p2 vdd vcm
+ rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2
+ rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
tran 10n $&tstop 0 100n

* phase edges and the first edge of every qualifier in the second conversion
* A failed meas keeps its last value, so each one starts from 1 s, which the
* margin script refuses.
shell rm -f edges.txt
if edges > 0
  foreach phase p1 p2
    let count = 1
    while count <= 14
      let edge_s = 1
      meas tran edge_s when v(xdut.$phase)=$&half rise=$&count td=$&twindow
      echo "phase $phase rise $&edge_s" >> edges.txt
      let edge_s = 1
      meas tran edge_s when v(xdut.$phase)=$&half fall=$&count td=$&twindow
      echo "phase $phase fall $&edge_s" >> edges.txt
      let count = count + 1
    end
  end

  * bfb_p2 is set in every phi2, so it has no edge to time.
  foreach mode rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bsum_p2 bref_p2 rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1
    let edge_s = 1
    meas tran edge_s when v($mode)=$&half rise=1 td=$&twindow
    echo "edge $mode rise $&edge_s" >> edges.txt
    let edge_s = 1
    meas tran edge_s when v($mode)=$&half fall=1 td=$&twindow
    echo "edge $mode fall $&edge_s" >> edges.txt
  end
end

* residues, decisions, input and tracking on a 10 ns grid
linearize xdut.outp xdut.outn q vinp vinn xdut.en_atrk vdd vcm
let residue = v(xdut.outp) - v(xdut.outn)
let input = v(vinp) - v(vinn)
let common = (v(xdut.outp) + v(xdut.outn))/2
wrdata convert.dat residue v(q) input v(xdut.en_atrk)
wrdata startup.dat v(vdd) common v(vcm)
.endc
.end
