clkgen_timing: non-overlap, early edges, edge rates and current of the clock generator
* ============================================================================
* clkgen_timing.sp    clock generator phases, drivers and supply current
* ============================================================================

* supplies
Vdd     vdd     0   {vdd}
Vhi     hi      0   {vdd}
Vmid    mid     0   {vdd/2}
Vlo     lo      0   0

* 260 kHz clock with 1 ns edges through the driver's resistance
Vclk    clks    0   pulse(0 {vdd} 200n 1n 1n 1.922u 3.8462u)
Rclk    clks    clk 500

* comparator: toggling decision, ready from 60 ns into phi1 until just after it
Vq      qs      0   pulse(0 {vdd} 260n 1n 1n 3.8452u 7.6924u)
Vrdy    rdys    0   pulse(0 {vdd} 260n 1n 1n 1.9u 3.8462u)
Rq      qs      q   1k
Rrdy    rdys    rdy 1k

* mode inputs, held
* Both AREF qualifiers are set while latch A is open, so dA moves inside an active
* reference phase and the REFP/REFN interlock is exercised.
Rrst2   hi rst_p2   1k
Ratrk2  lo atrk_p2  1k
Ratop2  lo atop_p2  1k
Rasmp2  lo asmp_p2  1k
Rafb2   hi afb_p2   1k
Rasum2  hi asum_p2  1k
Raref2  hi aref_p2  1k
Rbsmp2  hi bsmp_p2  1k
Rbfb2   lo bfb_p2   1k
Rbsum2  lo bsum_p2  1k
Rbref2  hi bref_p2  1k
Rrst1   lo rst_p1   1k
Ratrk1  hi atrk_p1  1k
Ratop1  hi atop_p1  1k
Rasmp1  hi asmp_p1  1k
Rafb1   hi afb_p1   1k
Rasum1  lo asum_p1  1k
Raref1  hi aref_p1  1k
Rbfb1   lo bfb_p1   1k
Rbsum1  hi bsum_p1  1k
Rbref1  lo bref_p1  1k
Ralat1  hi alat_p1  1k
Rblat1  hi blat_p1  1k

Xdut clk rst_p2 atrk_p2 atop_p2 asmp_p2 afb_p2 asum_p2 aref_p2 bsmp_p2 bfb_p2 bsum_p2 bref_p2
+ rst_p1 atrk_p1 atop_p1 asmp_p1 afb_p1 asum_p1 aref_p1 bfb_p1 bsum_p1 bref_p1 alat_p1 blat_p1 q rdy
+ en_rst enb_rst en_atrk enb_atrk en_atop enb_atop en_asmp enb_asmp en_afb enb_afb en_asum enb_asum
+ en_arefp enb_arefp en_arefn enb_arefn en_btop enb_btop en_bsmp enb_bsmp en_bfb enb_bfb en_bsum enb_bsum
+ en_brefp enb_brefp en_brefn enb_brefn p1 p1b p2 p2b compclk ph1 ph2 vdd 0 clkgen

* switch gate loads
C1  en_rst    0 50f
C2  enb_rst   0 50f
C3  en_atrk   0 50f
C4  enb_atrk  0 50f
C5  en_atop   0 50f
C6  enb_atop  0 50f
C7  en_asmp   0 50f
C8  enb_asmp  0 50f
C9  en_afb    0 50f
C10 enb_afb   0 50f
C11 en_asum   0 50f
C12 enb_asum  0 50f
C13 en_arefp  0 50f
C14 enb_arefp 0 50f
C15 en_arefn  0 50f
C16 enb_arefn 0 50f
C17 en_btop   0 50f
C18 enb_btop  0 50f
C19 en_bsmp   0 50f
C20 enb_bsmp  0 50f
C21 en_bfb    0 50f
C22 enb_bfb   0 50f
C23 en_bsum   0 50f
C24 enb_bsum  0 50f
C25 en_brefp  0 50f
C26 enb_brefp 0 50f
C27 en_brefn  0 50f
C28 enb_brefn 0 50f

* CMFB, comparator and logic clock loads
C29 p1      0 20f
C30 p1b     0 20f
C31 p2      0 20f
C32 p2b     0 20f
C33 compclk 0 20f
C34 ph1     0 20f
C35 ph2     0 20f

.control
set num_threads=1
option noinit
save v(mid) v(clk) v(p1) v(compclk) v(en_rst) v(enb_rst) v(en_atrk) v(en_atop) v(enb_atop)
+ v(en_asmp) v(en_arefp) v(enb_arefp) v(en_arefn) v(enb_arefn) v(en_btop) v(enb_btop) v(en_bsmp)
+ v(enb_bsmp) v(en_brefp) v(en_brefn) i(Vdd)
* The operating point fails at cold (timestep too small), so the run starts from uic.
tran 0.05n 15.6u 0 0.5n uic
let vh = v(mid)[0]
let v10 = 0.2 * vh
let v90 = 1.8 * vh

* non-overlap at the switch drivers, P1 group against P2 group
* Edges are counted from the second clock period, after the start-up from uic has settled.
meas tran g12 trig v(en_asmp) val=$&vh fall=1 td=3.9u targ v(en_rst) val=$&vh rise=1 td=3.9u
meas tran g21 trig v(en_rst) val=$&vh fall=1 td=3.9u targ v(en_asmp) val=$&vh rise=1 td=3.9u
let gap12_ns = g12 * 1e9
let gap21_ns = g21 * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"

* early top-plate phases against the bottom-plate ones
meas tran e1 trig v(en_atop) val=$&vh fall=1 td=3.9u targ v(en_asmp) val=$&vh fall=1 td=3.9u
meas tran e2 trig v(en_btop) val=$&vh fall=1 td=3.9u targ v(en_bsmp) val=$&vh fall=1 td=3.9u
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
meas tran tcc trig v(p1) val=$&vh rise=1 td=3.9u targ v(compclk) val=$&vh rise=1 td=3.9u
let compclk_ns = tcc * 1e9
echo "compclk_ns = $&compclk_ns"

* edge rates of the switch drivers
let edge = 0
* A failed meas keeps its old value, so each one starts from 1 s and fails loudly.
foreach node en_rst enb_rst en_atop enb_atop en_bsmp enb_bsmp en_arefp enb_arefp en_brefp
  let tr = 1
  let tf = 1
  meas tran tr trig v($node) val=$&v10 rise=1 td=3.9u targ v($node) val=$&v90 rise=1 td=3.9u
  meas tran tf trig v($node) val=$&v90 fall=1 td=3.9u targ v($node) val=$&v10 fall=1 td=3.9u
  if tr > edge
    let edge = tr
  end
  if tf > edge
    let edge = tf
  end
end
let edge_ns = edge * 1e9
echo "edge_ns = $&edge_ns"

* supply current over three whole periods
meas tran iavg avg i(Vdd) from=3.8462u to=15.3848u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"

* reference enables must never be high together
let settled = time > 1u
let ovla = settled * (v(en_arefp) + v(en_arefn) - abs(v(en_arefp) - v(en_arefn))) / 2
let ovlb = settled * (v(en_brefp) + v(en_brefn) - abs(v(en_brefp) - v(en_brefn))) / 2
let ref_overlap_v = vecmax(ovla)
if vecmax(ovlb) > ref_overlap_v
  let ref_overlap_v = vecmax(ovlb)
end
echo "ref_overlap_v = $&ref_overlap_v"
.endc
.end
