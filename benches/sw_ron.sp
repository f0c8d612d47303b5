sw_ron: switch time constants over the signal range
* ============================================================================
* sw_ron.sp   Ron·C of the tracking and feedback switches
* ============================================================================

* tracking switch into the Cf bank of array A, top plates held at VCM
Xtrack vin_t bfap en enb vdd 0 sw_track
* feedback switch from the top plates of array B into the summing node
Xfb vin_f tbp en enb vdd 0 sw_fb
Xcap tap bsap bfap tan bsan bfan tbp bsbp bfbp tbn bsbn bfbn 0 cap_array

Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0
Vt   vin_t 0 dc 0.6 ac 1
Vf   vin_f 0 dc 0.6 ac 1
Vtap tap 0 {vdd/2}
Vbs  bsap 0 {vdd/2}
Vbb  bfbp 0 {vdd/2}
Vbsb bsbp 0 {vdd/2}

* the N sides of both arrays at VCM, so that no net floats at DC
Vtan  tan  0 {vdd/2}
Vbsan bsan 0 {vdd/2}
Vbfan bfan 0 {vdd/2}
Vtbn  tbn  0 {vdd/2}
Vbsbn bsbn 0 {vdd/2}
Vbfbn bfbn 0 {vdd/2}

.control
set num_threads=1
op
let supply = v(vdd)
set opplot = $curplot
setplot new
set keep = $curplot
let supply = {$opplot}.supply
let worst_track = 0
let worst_fb = 0
let points = 0
foreach offset -0.30 -0.25 -0.20 -0.15 -0.10 -0.05 0 0.05 0.10 0.15 0.20 0.25 0.30
  setplot $keep
  let level = supply/2 + $offset
  alter vt dc = level
  alter vf dc = level
  alter vbs dc = level
  alter vbb dc = level
  alter vbsb dc = level
  ac dec 40 1e4 1e10
  meas ac f_track when vdb(bfap)=-3.0103 fall=1
  meas ac f_fb when vdb(tbp)=-3.0103 fall=1
  let tau_track = 1e9/(2*pi*f_track)
  let tau_fb = 1e9/(2*pi*f_fb)
  set acplot = $curplot
  setplot $keep
  let tau_track = {$acplot}.tau_track
  let tau_fb = {$acplot}.tau_fb
  if tau_track > worst_track
    let worst_track = tau_track
  end
  if tau_fb > worst_fb
    let worst_fb = tau_fb
  end
  let points = points + 1
end
if points < 13
  echo "sw_ron: only $&points of 13 levels measured"
  quit 1
end
echo "track_rc_ns = $&worst_track"
echo "fb_rc_ns = $&worst_fb"
.endc
.end
