* ============================================================================
* supplies.spice   supply ramp, references, VCM, bias and input source
* ============================================================================
* The deck gives tramp (supply ramp from zero) and drives the nodes vinp_src
* and vinn_src.

.param tedge = 1n
.param rsrc  = 1k
.param rref  = 50
.param cdec  = 1n

* supply ramp, references and VCM that follow it
Vdd   vdd       0 pwl(0 0 {tramp} {vdd})
Bcm   vcm_src   0 v = v(vdd)/2
Rcm   vcm_src   vcm {rref}
Ccm   vcm       0 {cdec}
Brefp vrefp_src 0 v = v(vdd)/2 + vref/2*v(vdd)/vdd
Rrefp vrefp_src vrefp {rref}
Crefp vrefp     0 {cdec}
Brefn vrefn_src 0 v = v(vdd)/2 - vref/2*v(vdd)/vdd
Rrefn vrefn_src vrefn {rref}
Crefn vrefn     0 {cdec}

* bias sink with 0.1 V of compliance, as a mirror on the sensor chip
* It turns on smoothly: a corner in its curve stalled the Newton iterations
* of a mismatch sample as the supply ramped through it.
Gibias ibias 0 cur = {ibias}*0.5*(1 + tanh((v(ibias) - 0.05)/0.02))

* input through the sensor's output impedance
Rinp  vinp_src  vinp {rsrc}
Rinn  vinn_src  vinn {rsrc}
