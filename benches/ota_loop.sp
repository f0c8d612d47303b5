ota_loop: OTA loop gain in transfer, amplify and hold with the MDAC load
* ============================================================================
* ota_loop.sp   OTA and CMFB stability in three MDAC configurations
* ============================================================================

.param vcm={vdd/2}
.param rdc=1e8

* ----------------------------------------------------------------------------
* Supplies and references, one set per copy
* ----------------------------------------------------------------------------
* Each copy is solved with the others switched off, because the operating
* points together defeat gmin stepping at the cold corner.
Vdd_t vdd_t 0 {vdd}
Vcm_t vcm_t_s 0 {vcm}
Rcm_t vcm_t_s vcm_t 50
Vrp_t vrp_t_s 0 {vcm+vref/2}
Rrp_t vrp_t_s vrp_t 50
Vrn_t vrn_t_s 0 {vcm-vref/2}
Rrn_t vrn_t_s vrn_t 50

Vdd_a vdd_a 0 {vdd}
Vcm_a vcm_a_s 0 {vcm}
Rcm_a vcm_a_s vcm_a 50
Vrp_a vrp_a_s 0 {vcm+vref/2}
Rrp_a vrp_a_s vrp_a 50
Vrn_a vrn_a_s 0 {vcm-vref/2}
Rrn_a vrn_a_s vrn_a 50

Vdd_h vdd_h 0 {vdd}
Vcm_h vcm_h_s 0 {vcm}
Rcm_h vcm_h_s vcm_h 50
Vrp_h vrp_h_s 0 {vcm+vref/2}
Rrp_h vrp_h_s vrp_h 50
Vrn_h vrn_h_s 0 {vcm-vref/2}
Rrn_h vrn_h_s vrn_h 50

Vdd_d vdd_d 0 {vdd}
Vcm_d vcm_d_s 0 {vcm}
Rcm_d vcm_d_s vcm_d 50

* ----------------------------------------------------------------------------
* OTA with its MDAC surroundings, switches held in one phase
* ----------------------------------------------------------------------------
* The CMFB sits in its refresh phase (P2), the phase of every amplification.
* Top plates and VCMFB float in the real circuit and keep their charge. Here
* that charge is set through 100 Mohm from B sources, far below the swept band:
* VCMFB where the SC loop leaves it, summing nodes at VCM with the
* differential output fed back.
.subckt mdac_loop oap oan obp obn vcm vrefp vrefn ibias vdd vss
+ en_asmp enb_asmp en_aref enb_aref en_bs enb_bs
.param cwire_sum=25f cwire_out=50f
Xota sumn sump oap oan vcmfb vcmref ibias vdd vss ota
Xcmfb obp obn vcm vcmref vcmfb vss vdd vdd vss vdd vss cmfb
Bemu emu vss v = (v(obp)+v(obn))/2 - v(vcm) + v(vcmref)
Remu emu vcmfb {rdc}
Bsp dcp vss v = v(vcm) + (v(obp)-v(obn))/2
Bsn dcn vss v = v(vcm) - (v(obp)-v(obn))/2
Rdcp dcp sump {rdc}
Rdcn dcn sumn {rdc}

Xcap tap bsap bfap tan bsan bfan tbp bsbp bfbp tbn bsbn bfbn vss cap_array

* switches that stay on
Xasum_p tap sump vdd vss vdd vss sw_fb
Xasum_n tan sumn vdd vss vdd vss sw_fb
Xafb_p  bfap obp vdd vss vdd vss sw_fb
Xafb_n  bfan obn vdd vss vdd vss sw_fb

* switches set by the configuration
Xbtop_p tbp vcm en_bs enb_bs vdd vss sw_top
Xbtop_n tbn vcm en_bs enb_bs vdd vss sw_top
Xbsmp_p bsbp obp en_bs enb_bs vdd vss sw_fb
Xbsmp_n bsbn obn en_bs enb_bs vdd vss sw_fb
Xbfb_p  bfbp obp en_bs enb_bs vdd vss sw_fb
Xbfb_n  bfbn obn en_bs enb_bs vdd vss sw_fb
Xasmp_p bsap obp en_asmp enb_asmp vdd vss sw_fb
Xasmp_n bsan obn en_asmp enb_asmp vdd vss sw_fb
Xaref_p bsap vrefp en_aref enb_aref vdd vss sw_ref
Xaref_n bsan vrefn en_aref enb_aref vdd vss sw_ref

* DC paths for the partner array, which floats in the hold copy
Rfl_tbp  tbp  vcm {rdc}
Rfl_tbn  tbn  vcm {rdc}
Rfl_bsbp bsbp vcm {rdc}
Rfl_bsbn bsbn vcm {rdc}
Rfl_bfbp bfbp vcm {rdc}
Rfl_bfbn bfbn vcm {rdc}

* switches that stay off
Xbsum_p tbp sump vss vdd vdd vss sw_fb
Xbsum_n tbn sumn vss vdd vdd vss sw_fb
Xrst_o  obp obn vss vdd vdd vss sw_rst
Xrst_p  sump vcm vss vdd vdd vss sw_rst
Xrst_n  sumn vcm vss vdd vdd vss sw_rst

* comparator in reset, its outputs into the clock generator's inverters
* The operating point can leave the comparator's latch at its symmetric point,
* where it draws a crowbar current, so the comparator has a supply of its own
* and idd_ua counts the MDAC alone.
Vcmp   vdd   vddc 0
Xcmp   obp obn vss cq cqb crdy vddc vss comp
Xcq    cqo   cq   vddc vss sg13g2_inv_1
Xcqb   cqbo  cqb  vddc vss sg13g2_inv_1
Xcrdy  crdyo crdy vddc vss sg13g2_inv_1

* wire loads
Cw_sump sump vss {cwire_sum}
Cw_sumn sumn vss {cwire_sum}
Cw_outp obp  vss {cwire_out}
Cw_outn obn  vss {cwire_out}
.ends mdac_loop

* ----------------------------------------------------------------------------
* Transfer: Cs and Cf in feedback
* ----------------------------------------------------------------------------
Xt oap_t oan_t obp_t obn_t vcm_t vrp_t vrn_t ibias_t vdd_t 0 vdd_t 0 0 vdd_t vdd_t 0 mdac_loop
Ib_t ibias_t 0 {ibias}
Vip_t obp_t oap_t dc 0 ac 0
Vin_t obn_t oan_t dc 0 ac 0
Iip_t 0 oap_t dc 0 ac 0
Iin_t 0 oan_t dc 0 ac 0

* ----------------------------------------------------------------------------
* Amplify: Cf in feedback, Cs on the references
* ----------------------------------------------------------------------------
Xa oap_a oan_a obp_a obn_a vcm_a vrp_a vrn_a ibias_a vdd_a 0 0 vdd_a vdd_a 0 vdd_a 0 mdac_loop
Ib_a ibias_a 0 {ibias}
Vip_a obp_a oap_a dc 0 ac 0
Vin_a obn_a oan_a dc 0 ac 0
Iip_a 0 oap_a dc 0 ac 0
Iin_a 0 oan_a dc 0 ac 0

* ----------------------------------------------------------------------------
* Hold: the amplifying array stays in feedback, its partner floats
* ----------------------------------------------------------------------------
Xh oap_h oan_h obp_h obn_h vcm_h vrp_h vrn_h ibias_h vdd_h 0 0 vdd_h vdd_h 0 0 vdd_h mdac_loop
Ib_h ibias_h 0 {ibias}
Vip_h obp_h oap_h dc 0 ac 0
Vin_h obn_h oan_h dc 0 ac 0
Iip_h 0 oap_h dc 0 ac 0
Iin_h 0 oan_h dc 0 ac 0

* ----------------------------------------------------------------------------
* Open-loop gain over the output swing
* ----------------------------------------------------------------------------
* Unity differential feedback around Vdrv, so the output follows Vdrv while
* the inputs stay at VCM.
Xota_d inp_d inn_d oap_d oan_d vcmfb_d vcmref_d ibias_d vdd_d 0 ota
Xcmfb_d oap_d oan_d vcm_d vcmref_d vcmfb_d 0 vdd_d vdd_d 0 vdd_d 0 cmfb
Ib_d ibias_d 0 {ibias}
Bemu_d emu_d 0 v = (v(oap_d)+v(oan_d))/2 - v(vcm_d) + v(vcmref_d)
Remu_d emu_d vcmfb_d {rdc}
Vdrv drv 0 dc 0 ac 1
Bfp_d inp_d 0 v = v(vcm_d) + (v(drv) - v(oap_d) + v(oan_d))/2
Bfn_d inn_d 0 v = v(vcm_d) - (v(drv) - v(oap_d) + v(oan_d))/2

* ----------------------------------------------------------------------------
* Starting point for the amplify operating point
* ----------------------------------------------------------------------------
* Without it the amplify copy converges only every other run at the cold corner.
.nodeset v(oap_a)={vcm} v(oan_a)={vcm} v(xa.sump)={vcm} v(xa.sumn)={vcm}
+ v(oap_h)={vcm} v(oan_h)={vcm} v(xh.sump)={vcm} v(xh.sumn)={vcm}

.control
set num_threads=1
save v(oap_t) v(oan_t) v(obp_t) v(obn_t) v(vcm_t) i(vip_t) i(vin_t) i(vdd_t) v.xt.vcmp#branch
+ v(oap_a) v(oan_a) v(obp_a) v(obn_a) v(vcm_a) i(vip_a) i(vin_a) i(vdd_a)
+ v(oap_h) v(oan_h) v(obp_h) v(obn_h) v(vcm_h) i(vip_h) i(vin_h) i(vdd_h)
+ v(oap_d) v(oan_d) v(inp_d) v(inn_d) v(vcm_d)

* nominal source values, then every copy off
let vdd_v = @vdd_t[dc]
let vcm_v = @vcm_t[dc]
let vrp_v = @vrp_t[dc]
let vrn_v = @vrn_t[dc]
let ib_v = @ib_t[dc]
alter vdd_t dc=0
alter vcm_t dc=0
alter vrp_t dc=0
alter vrn_t dc=0
alter ib_t dc=0
alter vdd_a dc=0
alter vcm_a dc=0
alter vrp_a dc=0
alter vrn_a dc=0
alter ib_a dc=0
alter vdd_h dc=0
alter vcm_h dc=0
alter vrp_h dc=0
alter vrn_h dc=0
alter ib_h dc=0
alter vdd_d dc=0
alter vcm_d dc=0
alter ib_d dc=0

* ----------------------------------------------------------------------------
* Transfer copy alone
* ----------------------------------------------------------------------------
alter vdd_t dc=$&vdd_v
alter vcm_t dc=$&vcm_v
alter vrp_t dc=$&vrp_v
alter vrn_t dc=$&vrn_v
alter ib_t dc=$&ib_v
op
let ocm = (v(oap_t)+v(oan_t))/2 - v(vcm_t)
let od = v(oap_t)-v(oan_t)
let idd = (-i(vdd_t) - v.xt.vcmp#branch)*1e6
let ok_op = abs(ocm) lt 0.03 and abs(od) lt 0.05
set op_t = $curplot

* differential loop, voltage injection
alter vip_t acmag=0.5
alter vin_t acmag=0.5
alter vin_t acphase=180
ac dec 20 10 1g
let tv = -(v(oap_t)-v(oan_t))/(v(obp_t)-v(obn_t))
set inj = $curplot

* differential loop, current injection
alter vip_t acmag=0
alter vin_t acmag=0
alter iip_t acmag=0.5
alter iin_t acmag=0.5
alter iin_t acphase=180
ac dec 20 10 1g
let ib = i(vin_t)-i(vip_t)
let ti = (1-ib)/ib
let tv = {$inj}.tv
let gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let dm_ugf_t = -1
let dm_ph_t = 999
meas ac dm_ugf_t when gain_db=0 fall=1
meas ac dm_ph_t find phase when gain_db=0 fall=1
let ph0 = phase[0]
set dm_t = $curplot

* common-mode loop, voltage injection
alter iip_t acmag=0
alter iin_t acmag=0
alter vip_t acmag=0.5
alter vin_t acmag=0.5
alter vin_t acphase=0
ac dec 20 10 1g
let tv = -(v(oap_t)+v(oan_t))/(v(obp_t)+v(obn_t))
set inj = $curplot

* common-mode loop, current injection
alter vip_t acmag=0
alter vin_t acmag=0
alter iip_t acmag=0.5
alter iin_t acmag=0.5
alter iin_t acphase=0
ac dec 20 10 1g
let ib = -(i(vin_t)+i(vip_t))
let ti = (1-ib)/ib
let tv = {$inj}.tv
let gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let cm_ugf_t = -1
let cm_ph_t = 999
meas ac cm_ugf_t when gain_db=0 fall=1
meas ac cm_ph_t find phase when gain_db=0 fall=1
let ph0 = phase[0]
set cm_t = $curplot
alter iip_t acmag=0
alter iin_t acmag=0
alter vdd_t dc=0
alter vcm_t dc=0
alter vrp_t dc=0
alter vrn_t dc=0
alter ib_t dc=0

* ----------------------------------------------------------------------------
* Amplify copy alone
* ----------------------------------------------------------------------------
alter vdd_a dc=$&vdd_v
alter vcm_a dc=$&vcm_v
alter vrp_a dc=$&vrp_v
alter vrn_a dc=$&vrn_v
alter ib_a dc=$&ib_v
op
let ocm = (v(oap_a)+v(oan_a))/2 - v(vcm_a)
let od = v(oap_a)-v(oan_a)
let idd = -i(vdd_a)*1e6
let ok_op = abs(ocm) lt 0.03 and abs(od) lt 0.05
set op_a = $curplot

* differential loop, voltage injection
alter vip_a acmag=0.5
alter vin_a acmag=0.5
alter vin_a acphase=180
ac dec 20 10 1g
let tv = -(v(oap_a)-v(oan_a))/(v(obp_a)-v(obn_a))
set inj = $curplot

* differential loop, current injection
alter vip_a acmag=0
alter vin_a acmag=0
alter iip_a acmag=0.5
alter iin_a acmag=0.5
alter iin_a acphase=180
ac dec 20 10 1g
let ib = i(vin_a)-i(vip_a)
let ti = (1-ib)/ib
let tv = {$inj}.tv
let gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let dm_ugf_a = -1
let dm_ph_a = 999
meas ac dm_ugf_a when gain_db=0 fall=1
meas ac dm_ph_a find phase when gain_db=0 fall=1
let ph0 = phase[0]
set dm_a = $curplot

* common-mode loop, voltage injection
alter iip_a acmag=0
alter iin_a acmag=0
alter vip_a acmag=0.5
alter vin_a acmag=0.5
alter vin_a acphase=0
ac dec 20 10 1g
let tv = -(v(oap_a)+v(oan_a))/(v(obp_a)+v(obn_a))
set inj = $curplot

* common-mode loop, current injection
alter vip_a acmag=0
alter vin_a acmag=0
alter iip_a acmag=0.5
alter iin_a acmag=0.5
alter iin_a acphase=0
ac dec 20 10 1g
let ib = -(i(vin_a)+i(vip_a))
let ti = (1-ib)/ib
let tv = {$inj}.tv
let gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let cm_ugf_a = -1
let cm_ph_a = 999
meas ac cm_ugf_a when gain_db=0 fall=1
meas ac cm_ph_a find phase when gain_db=0 fall=1
let ph0 = phase[0]
set cm_a = $curplot
alter iip_a acmag=0
alter iin_a acmag=0
alter vdd_a dc=0
alter vcm_a dc=0
alter vrp_a dc=0
alter vrn_a dc=0
alter ib_a dc=0

* ----------------------------------------------------------------------------
* Hold copy alone
* ----------------------------------------------------------------------------
alter vdd_h dc=$&vdd_v
alter vcm_h dc=$&vcm_v
alter vrp_h dc=$&vrp_v
alter vrn_h dc=$&vrn_v
alter ib_h dc=$&ib_v
op
let ocm = (v(oap_h)+v(oan_h))/2 - v(vcm_h)
let od = v(oap_h)-v(oan_h)
let idd = -i(vdd_h)*1e6
let ok_op = abs(ocm) lt 0.03 and abs(od) lt 0.05
set op_h = $curplot

* differential loop, voltage injection
alter vip_h acmag=0.5
alter vin_h acmag=0.5
alter vin_h acphase=180
ac dec 20 10 1g
let tv = -(v(oap_h)-v(oan_h))/(v(obp_h)-v(obn_h))
set inj = $curplot

* differential loop, current injection
alter vip_h acmag=0
alter vin_h acmag=0
alter iip_h acmag=0.5
alter iin_h acmag=0.5
alter iin_h acphase=180
ac dec 20 10 1g
let ib = i(vin_h)-i(vip_h)
let ti = (1-ib)/ib
let tv = {$inj}.tv
let gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let dm_ugf_h = -1
let dm_ph_h = 999
meas ac dm_ugf_h when gain_db=0 fall=1
meas ac dm_ph_h find phase when gain_db=0 fall=1
let ph0 = phase[0]
set dm_h = $curplot

* common-mode loop, voltage injection
alter iip_h acmag=0
alter iin_h acmag=0
alter vip_h acmag=0.5
alter vin_h acmag=0.5
alter vin_h acphase=0
ac dec 20 10 1g
let tv = -(v(oap_h)+v(oan_h))/(v(obp_h)+v(obn_h))
set inj = $curplot

* common-mode loop, current injection
alter vip_h acmag=0
alter vin_h acmag=0
alter iip_h acmag=0.5
alter iin_h acmag=0.5
alter iin_h acphase=0
ac dec 20 10 1g
let ib = -(i(vin_h)+i(vip_h))
let ti = (1-ib)/ib
let tv = {$inj}.tv
let gain = (tv*ti-1)/(tv+ti+2)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let cm_ugf_h = -1
let cm_ph_h = 999
meas ac cm_ugf_h when gain_db=0 fall=1
meas ac cm_ph_h find phase when gain_db=0 fall=1
let ph0 = phase[0]
set cm_h = $curplot
alter iip_h acmag=0
alter iin_h acmag=0
alter vdd_h dc=0
alter vcm_h dc=0
alter vrp_h dc=0
alter vrn_h dc=0
alter ib_h dc=0

* ----------------------------------------------------------------------------
* Open-loop gain at both swing ends and at the centre
* ----------------------------------------------------------------------------
alter vdd_d dc=$&vdd_v
alter vcm_d dc=$&vcm_v
alter ib_d dc=$&ib_v
alter vdrv dc=-0.55
op
let od_now = v(oap_d)-v(oan_d)+0.55
let cm_now = (v(oap_d)+v(oan_d))/2-v(vcm_d)
let ok_low = abs(od_now) lt 0.01 and abs(cm_now) lt 0.03
set op_low = $curplot
ac lin 1 10m 10m
let a_ol = db((v(oap_d)-v(oan_d))/(v(inp_d)-v(inn_d)))
set g_low = $curplot

alter vdrv dc=0
op
let od_now = v(oap_d)-v(oan_d)
let cm_now = (v(oap_d)+v(oan_d))/2-v(vcm_d)
let ok_mid = abs(od_now) lt 0.01 and abs(cm_now) lt 0.03
set op_mid = $curplot
ac lin 1 10m 10m
let a_ol = db((v(oap_d)-v(oan_d))/(v(inp_d)-v(inn_d)))
set g_mid = $curplot

alter vdrv dc=0.55
op
let od_now = v(oap_d)-v(oan_d)-0.55
let cm_now = (v(oap_d)+v(oan_d))/2-v(vcm_d)
let ok_high = abs(od_now) lt 0.01 and abs(cm_now) lt 0.03
set op_high = $curplot
ac lin 1 10m 10m
let a_ol = db((v(oap_d)-v(oan_d))/(v(inp_d)-v(inn_d)))

let a_low = {$g_low}.a_ol
let a_mid = {$g_mid}.a_ol
let a_high = a_ol
let ok_gain = {$op_low}.ok_low and {$op_mid}.ok_mid and {$op_high}.ok_high
let a_min = a_high
if a_low lt a_min
  let a_min = a_low
end
if a_mid lt a_min
  let a_min = a_mid
end

* ----------------------------------------------------------------------------
* Results, printed only when every measure ran on a sound operating point
* ----------------------------------------------------------------------------
let ok = {$op_t}.ok_op and {$op_a}.ok_op and {$op_h}.ok_op
let ok = ok and {$dm_t}.dm_ugf_t gt 0 and {$dm_t}.dm_ph_t lt 900 and abs({$dm_t}.ph0) lt 30
let ok = ok and {$dm_a}.dm_ugf_a gt 0 and {$dm_a}.dm_ph_a lt 900 and abs({$dm_a}.ph0) lt 30
let ok = ok and {$cm_t}.cm_ugf_t gt 0 and {$cm_t}.cm_ph_t lt 900 and abs({$cm_t}.ph0) lt 30
let ok = ok and {$cm_a}.cm_ugf_a gt 0 and {$cm_a}.cm_ph_a lt 900 and abs({$cm_a}.ph0) lt 30
let ok = ok and {$dm_h}.dm_ugf_h gt 0 and {$dm_h}.dm_ph_h lt 900 and abs({$dm_h}.ph0) lt 30
let ok = ok and {$cm_h}.cm_ugf_h gt 0 and {$cm_h}.cm_ph_h lt 900 and abs({$cm_h}.ph0) lt 30
if ok
  let pm_t = 180 + {$dm_t}.dm_ph_t
  let pm_a = 180 + {$dm_a}.dm_ph_a
  let cpm_t = 180 + {$cm_t}.cm_ph_t
  let cpm_a = 180 + {$cm_a}.cm_ph_a
  let pm_h = 180 + {$dm_h}.dm_ph_h
  let cpm_h = 180 + {$cm_h}.cm_ph_h
  let pm = pm_t
  if pm_a lt pm
    let pm = pm_a
  end
  if pm_h lt pm
    let pm = pm_h
  end
  let cpm = cpm_t
  if cpm_a lt cpm
    let cpm = cpm_a
  end
  if cpm_h lt cpm
    let cpm = cpm_h
  end
  let fu_h = {$dm_h}.dm_ugf_h/1e6
  let fu_t = {$dm_t}.dm_ugf_t/1e6
  let fu_a = {$dm_a}.dm_ugf_a/1e6
  let cfu_t = {$cm_t}.cm_ugf_t/1e6
  let cfu_a = {$cm_a}.cm_ugf_a/1e6
  let idd = {$op_t}.idd
  echo "pm_deg = $&pm"
  echo "cm_pm_deg = $&cpm"
  echo "pm_deg_transfer = $&pm_t"
  echo "pm_deg_amplify = $&pm_a"
  echo "pm_deg_hold = $&pm_h"
  echo "cm_pm_deg_transfer = $&cpm_t"
  echo "cm_pm_deg_amplify = $&cpm_a"
  echo "cm_pm_deg_hold = $&cpm_h"
  echo "ugf_mhz_transfer = $&fu_t"
  echo "ugf_mhz_amplify = $&fu_a"
  echo "ugf_mhz_hold = $&fu_h"
  echo "cm_ugf_mhz_transfer = $&cfu_t"
  echo "cm_ugf_mhz_amplify = $&cfu_a"
  echo "idd_ua = $&idd"
else
  echo "loop measurement incomplete, no figures"
end
if ok_gain
  echo "dc_gain_db = $&a_min"
  echo "dc_gain_db_centre = $&a_mid"
else
  echo "open-loop gain on an unsound operating point, no figure"
end
.endc
.end
