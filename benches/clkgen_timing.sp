clkgen_timing: non-overlap, early edges, edge rates and current of the clock generator
* ============================================================================
* clkgen_timing.sp    clock generator phases, drivers and supply current
* ============================================================================
* Every node gets 1 Tohm to ground, which helps the latches find their
* operating point at the cold corner.
.options rshunt=1e12

.param period = 3.8462u
.param half   = {period/2}
.param tfall  = 300n

* supplies
* The switch loads take their wells from Vhi, so Vdd carries the clock generator alone.
Vdd     vdd     0   {vdd}
Vhi     hi      0   {vdd}
Vmid    mid     0   {vdd/2}
Vlo     lo      0   0

* 260 kHz clock with 1 ns edges through the driver's resistance
* The clock starts high, so the operating point lies in phi1 with both latches
* open and has one solution.
Vclk    clks    0   pulse({vdd} 0 {tfall} 1n 1n {half - 1n} {period})
Rclk    clks    clk 500

* comparator: ready from 60 ns into phi1 until just after it, decision toggles in phi2
Vq      qs      0   pulse({vdd} 0 {tfall + 0.9u} 1n 1n {period - 1n} {2*period})
Vrdy    rdys    0   pulse({vdd} 0 {tfall + 38n} 1n 1n {half + 21n} {period})
Rq      qs      q   1k
Rrdy    rdys    rdy 1k

* mode inputs through the logic's output resistance
* Every enable is qualified in at least one phase, so each one rises and falls.
* Both AREF qualifiers are set while latch A is open, so dA moves inside an active
* reference phase and the REFP/REFN interlock is exercised. RST_P2 drops and
* returns with 3 ns edges inside the second phi1, as the logic moves a phi2
* qualifier after PH1 rises, and EN_RST must stay low.
Vrst2   rst2s   0   pulse({vdd} 0 {tfall + half + 35n} 3n 3n 1u {4*period})
Rrst2   rst2s rst_p2   2k
Ratrk2  lo atrk_p2  2k
Ratop2  lo atop_p2  2k
Rasmp2  lo asmp_p2  2k
Rafb2   hi afb_p2   2k
Rasum2  hi asum_p2  2k
Raref2  hi aref_p2  2k
Rbsmp2  hi bsmp_p2  2k
Rbfb2   hi bfb_p2   2k
Rbsum2  lo bsum_p2  2k
Rbref2  hi bref_p2  2k
Rrst1   lo rst_p1   2k
Ratrk1  hi atrk_p1  2k
Ratop1  hi atop_p1  2k
Rasmp1  hi asmp_p1  2k
Rafb1   hi afb_p1   2k
Rasum1  lo asum_p1  2k
Raref1  hi aref_p1  2k
Rbfb1   lo bfb_p1   2k
Rbsum1  hi bsum_p1  2k
Rbref1  lo bref_p1  2k
Ralat1  hi alat_p1  2k
Rblat1  hi blat_p1  2k

Xdut clk rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2
+ rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1 q rdy
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp en_afb enb_afb en_asum enb_asum
+ en_arefp enb_arefp en_arefn enb_arefn en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum
+ en_brefp enb_brefp en_brefn enb_brefn p1 p1b p2 p2b compclk ph1 ph2 vdd 0 clkgen

* ----------------------------------------------------------------------------
* Switch loads, as in the MDAC, both ends at mid-supply
* ----------------------------------------------------------------------------
Xrst1   mid mid en_rst   enb_rst   hi 0 sw_rst
Xrst2   mid mid en_rst   enb_rst   hi 0 sw_rst
Xrst3   mid mid en_rst   enb_rst   hi 0 sw_rst
Xatrk1  mid mid en_atrk  enb_atrk  hi 0 sw_track
Xatrk2  mid mid en_atrk  enb_atrk  hi 0 sw_track
Xatrk3  mid mid en_atrk  enb_atrk  hi 0 sw_track
Xatrk4  mid mid en_atrk  enb_atrk  hi 0 sw_track
Xatop1  mid mid en_atop  enb_atop  hi 0 sw_top
Xatop2  mid mid en_atop  enb_atop  hi 0 sw_top
Xasum1  mid mid en_asum  enb_asum  hi 0 sw_fb
Xasum2  mid mid en_asum  enb_asum  hi 0 sw_fb
Xasmp1  mid mid en_asmp  enb_asmp  hi 0 sw_fb
Xasmp2  mid mid en_asmp  enb_asmp  hi 0 sw_fb
Xafb1   mid mid en_afb   enb_afb   hi 0 sw_fb
Xafb2   mid mid en_afb   enb_afb   hi 0 sw_fb
Xarefp1 mid mid en_arefp enb_arefp hi 0 sw_ref
Xarefp2 mid mid en_arefp enb_arefp hi 0 sw_ref
Xarefn1 mid mid en_arefn enb_arefn hi 0 sw_ref
Xarefn2 mid mid en_arefn enb_arefn hi 0 sw_ref
Xbtop1  mid mid en_btop  enb_btop  hi 0 sw_top
Xbtop2  mid mid en_btop  enb_btop  hi 0 sw_top
Xbsum1  mid mid en_bsum  enb_bsum  hi 0 sw_fb
Xbsum2  mid mid en_bsum  enb_bsum  hi 0 sw_fb
Xbsmp1  mid mid en_bsmp  enb_bsmp  hi 0 sw_fb
Xbsmp2  mid mid en_bsmp  enb_bsmp  hi 0 sw_fb
Xbfb1   mid mid en_bfb   enb_bfb   hi 0 sw_fb
Xbfb2   mid mid en_bfb   enb_bfb   hi 0 sw_fb
Xbrefp1 mid mid en_brefp enb_brefp hi 0 sw_ref
Xbrefp2 mid mid en_brefp enb_brefp hi 0 sw_ref
Xbrefn1 mid mid en_brefn enb_brefn hi 0 sw_ref
Xbrefn2 mid mid en_brefn enb_brefn hi 0 sw_ref

* CMFB switches, comparator clock and logic clocks, estimated gate and wire load
Cp1      p1      0 20f
Cp1b     p1b     0 20f
Cp2      p2      0 20f
Cp2b     p2b     0 20f
Ccompclk compclk 0 20f
Cph1     ph1     0 20f
Cph2     ph2     0 20f

.control
set num_threads=1
save v(mid) v(p1) v(compclk) i(Vdd)
+ v(en_rst) v(enb_rst) v(en_atrk) v(enb_atrk) v(en_atop) v(enb_atop) v(en_asmp) v(enb_asmp)
+ v(en_afb) v(enb_afb) v(en_asum) v(enb_asum) v(en_arefp) v(enb_arefp) v(en_arefn) v(enb_arefn)
+ v(en_btop) v(enb_btop) v(en_bsmp) v(enb_bsmp) v(en_bfb) v(enb_bfb) v(en_bsum) v(enb_bsum)
+ v(en_brefp) v(enb_brefp) v(en_brefn) v(enb_brefn)
* The edges set their own steps, so tmax only bounds the quiet phases.
tran 1n 7.95u 0 50n
let vh = v(mid)[0]
let v10 = 0.2 * vh
let v90 = 1.8 * vh

* alive at the operating point: phi1 high, comparator clock running
let p1_start_v = v(p1)[0]
let compclk_start_v = v(compclk)[0]
echo "p1_start_v = $&p1_start_v"
echo "compclk_start_v = $&compclk_start_v"

* The windows below follow tfall = 300 ns and the 3.8462 us period.
* A failed meas keeps the value that its name held, so each one starts from a
* value that no run can give and is checked against it. Any left there void the run.
let failures = 0

* non-overlap at the switch drivers, P1 group against P2 group
let g12 = 1
let g21 = 1
meas tran g12 trig v(en_asmp) val=$&vh fall=1 targ v(en_rst) val=$&vh rise=1
meas tran g21 trig v(en_rst) val=$&vh fall=1 targ v(en_asmp) val=$&vh rise=1
if g12 = 1 | g21 = 1
  let failures = failures + 1
end
let gap12_ns = g12 * 1e9
let gap21_ns = g21 * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"

* early top-plate phases against the bottom-plate ones
let e1 = 1
let e2 = 1
meas tran e1 trig v(en_atop) val=$&vh fall=1 targ v(en_asmp) val=$&vh fall=1
meas tran e2 trig v(en_btop) val=$&vh fall=1 targ v(en_bsmp) val=$&vh fall=1
if e1 = 1 | e2 = 1
  let failures = failures + 1
end
let early1_ns = e1 * 1e9
let early2_ns = e2 * 1e9
let early_ns = early1_ns
if early2_ns < early1_ns
  let early_ns = early2_ns
end
echo "early1_ns = $&early1_ns"
echo "early2_ns = $&early2_ns"
echo "early_ns = $&early_ns"

* comparator clock delay
let tcc = 1
meas tran tcc trig v(p1) val=$&vh rise=1 targ v(compclk) val=$&vh rise=1
if tcc = 1
  let failures = failures + 1
end
let compclk_ns = tcc * 1e9
echo "compclk_ns = $&compclk_ns"

* edge rates of every switch driver, 10 to 90 %
let edge = 0
let edge_fastest = 1
foreach node en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp en_afb enb_afb en_asum enb_asum en_arefp enb_arefp en_arefn enb_arefn en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum en_brefp enb_brefp en_brefn enb_brefn
  let tr = 1
  let tf = 1
  meas tran tr trig v($node) val=$&v10 rise=1 targ v($node) val=$&v90 rise=1
  meas tran tf trig v($node) val=$&v90 fall=1 targ v($node) val=$&v10 fall=1
  if tr = 1 | tf = 1
    let failures = failures + 1
  end
  if tr > edge
    let edge = tr
  end
  if tf > edge
    let edge = tf
  end
  if tr < edge_fastest
    let edge_fastest = tr
  end
  if tf < edge_fastest
    let edge_fastest = tf
  end
end
let edge_ns = edge * 1e9
let edge_min_ns = edge_fastest * 1e9
echo "edge_ns = $&edge_ns"
echo "edge_min_ns = $&edge_min_ns"

* supply current over two whole periods, one of each decision
let iavg = 1
meas tran iavg avg i(Vdd) from=0.2u to=7.8924u
if iavg = 1
  let failures = failures + 1
end
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"

* reference enables must never be high together, NMOS and PMOS sides
let ovla = (v(en_arefp) + v(en_arefn) - abs(v(en_arefp) - v(en_arefn))) / 2
let ovlb = (v(en_brefp) + v(en_brefn) - abs(v(en_brefp) - v(en_brefn))) / 2
let ref_overlap_v = vecmax(ovla)
if vecmax(ovlb) > ref_overlap_v
  let ref_overlap_v = vecmax(ovlb)
end
echo "ref_overlap_v = $&ref_overlap_v"
let ovlpa = (4 * vh - v(enb_arefp) - v(enb_arefn) - abs(v(enb_arefp) - v(enb_arefn))) / 2
let ovlpb = (4 * vh - v(enb_brefp) - v(enb_brefn) - abs(v(enb_brefp) - v(enb_brefn))) / 2
let ref_overlap_pmos_v = vecmax(ovlpa)
if vecmax(ovlpb) > ref_overlap_pmos_v
  let ref_overlap_pmos_v = vecmax(ovlpb)
end
echo "ref_overlap_pmos_v = $&ref_overlap_pmos_v"

* no glitch on EN_RST or ENB_RST while its phi2 qualifier moves in phi1
let glitch_from = 2.26u
let glitch_to = 4.1u
let en_high = -1
let enb_low = -1
meas tran en_high max v(en_rst) from=$&glitch_from to=$&glitch_to
meas tran enb_low min v(enb_rst) from=$&glitch_from to=$&glitch_to
if en_high = -1 | enb_low = -1
  let failures = failures + 1
end
let mode_glitch_v = en_high
if 2 * vh - enb_low > mode_glitch_v
  let mode_glitch_v = 2 * vh - enb_low
end
echo "mode_glitch_v = $&mode_glitch_v"

* decision latches: held through phi2 while Q moves, written in the next phi1
let hold_a = -1
let hold_b = -1
let write_a = -1
meas tran hold_a find v(en_arefp) at=2.1u
meas tran hold_b find v(en_brefp) at=2.1u
meas tran write_a find v(en_arefn) at=3.5u
if hold_a = -1 | hold_b = -1 | write_a = -1
  let failures = failures + 1
end
let latch_hold_v = hold_a
if hold_b < latch_hold_v
  let latch_hold_v = hold_b
end
let latch_write_v = write_a
echo "latch_hold_v = $&latch_hold_v"
echo "latch_write_v = $&latch_write_v"

if failures > 0
  echo "Error: $&failures groups of measures found nothing"
end
.endc
.end
