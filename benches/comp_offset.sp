comp_offset: comparator input offset by binary search, decision time
* ============================================================================
* comp_offset.sp    comparator offset, decision time, power and kickback
* ============================================================================

* supplies and common mode
Vdd     vdd     0   {vdd}
Vddc    vddc    0   {vdd}
Vcm     cm      0   {vdd/2}
Vmid    mid     0   {vdd/2}

* 260 kHz clock with 1 ns edges through the driver's resistance
Vclk    clks    0   pulse(0 {vdd} 200n 1n 1n 1.922u 3.8462u)
Rclk    clks    clk 500

* held residue, source impedance of the loaded OTA output
Vinp    inps    cm  dc 0
Vinn    inns    cm  dc 0
Rinp    inps    inp 2k
Rinn    inns    inn 2k
Cinp    inp     0   0.5p
Cinn    inn     0   0.5p

Xdut    inp inn clk q qb rdy vddc 0 comp

* next stage: clock generator inputs
Xloadq  qo   q   vdd 0 sg13g2_inv_1
Xloadqb qbo  qb  vdd 0 sg13g2_inv_1
Xloadr  rdyo rdy vdd 0 sg13g2_inv_1

.control
set num_threads=1
option noinit

* ends of the search
* A swapped or stuck comparator fails to decide low at the low end and high
* at the high end, and then the search gives no figure.
let low  = -60m
let high = 60m
let vin  = low
let half = vin / 2
let halfn = -half
alter Vinp dc = $&half
alter Vinn dc = $&halfn
tran 2n 7.8u 0 10n
let q_low = v(q)[length(v(q)) - 1] gt v(mid)[0]
set q_low_keep = $&q_low
destroy all
let vin  = high
let half = vin / 2
let halfn = -half
alter Vinp dc = $&half
alter Vinn dc = $&halfn
tran 2n 7.8u 0 10n
let q_high = v(q)[length(v(q)) - 1] gt v(mid)[0]
set q_high_keep = $&q_high
destroy all
let ends_ok = $q_high_keep and not($q_low_keep)
if ends_ok = 0
  echo "the comparator does not decide low at -60 mV and high at +60 mV, no figure"
  quit 1
end

* bisection on the differential input
* Each step is a fresh two-cycle run, so no decision history carries over.
let step = 0
while step < 18
  let vin  = (low + high) / 2
  let half = vin / 2
  let halfn = -half
  alter Vinp dc = $&half
  alter Vinn dc = $&halfn
  tran 2n 7.8u 0 10n
  let vhalf = v(mid)[0]
  let qend = v(q)[length(v(q)) - 1]
  if qend > vhalf
    let high = vin
  else
    let low = vin
  end
  destroy all
  let step = step + 1
end
let offset = (low + high) / 2
let offset_mv = offset * 1e3
echo "offset_mv = $&offset_mv"

* decision time at 1 mV beyond the threshold, both signs, and kickback at the input
let half = (offset + 1m) / 2
let halfn = -half
alter Vinp dc = $&half
alter Vinn dc = $&halfn
tran 1n 7.8u 0 5n
let vhalf = v(mid)[0]
meas tran tpos trig v(clk) val=$&vhalf rise=2 targ v(rdy) val=$&vhalf rise=2
meas tran iavg avg i(Vddc) from=3.8462u to=7.6924u
meas tran inmax max v(inp) from=3.8462u to=7.6924u
meas tran inmin min v(inp) from=3.8462u to=7.6924u
let kick = inmax - v(inps)[0]
if v(inps)[0] - inmin > kick
  let kick = v(inps)[0] - inmin
end
let kick_mv = kick * 1e3
set kick_keep = $&kick_mv
let power_uw = -iavg * v(vddc)[0] * 1e6
set tpos_keep = $&tpos
set power_keep = $&power_uw
destroy all

let half = (offset - 1m) / 2
let halfn = -half
alter Vinp dc = $&half
alter Vinn dc = $&halfn
tran 1n 7.8u 0 5n
let vhalf = v(mid)[0]
meas tran tneg trig v(clk) val=$&vhalf rise=2 targ v(rdy) val=$&vhalf rise=2

let tpos = $tpos_keep
let t_decide_ns = tpos * 1e9
if tneg > tpos
  let t_decide_ns = tneg * 1e9
end
echo "t_decide_ns = $&t_decide_ns"
echo "power_uw = $power_keep"
echo "kick_mv = $kick_keep"
.endc
.end
