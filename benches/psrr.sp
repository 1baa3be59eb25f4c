* psrr -- ota1 supply rejection to its differential output at 20 kHz
* ------------------------------------------------------------------------------
* psrr.sp -- first integrator frozen in phase 1, ripple on vdda, .ac
* ------------------------------------------------------------------------------
.include ../cells/integrator1.spice

* ---------------------------------------------------------------- supplies and references
* Differential output appears only through mismatch, so without it psrr_db is
* limited only by the 1e-15 V floor below.
vdda   vdda  0 dc {vdd} ac 1
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0
vrp    vrp   0 1.2
vrn    vrn   0 0.6
rrp    vrp   vrefp 50
rrn    vrn   vrefn 50
vip    inp   0 0.9
vin    inn   0 0.9
xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias

* ---------------------------------------------------------------- frozen phase 1
* C1b integrates with decision 1 high, C1a samples the input. The phase-2
* decisions stay low, as the DAC gating holds them.
vp1e   p1e   0 {vddd}
vp1eb  p1eb  0 0
vp1d   p1d   0 {vddd}
vp1db  p1db  0 0
vp2e   p2e   0 0
vp2eb  p2eb  0 {vddd}
vp2d   p2d   0 0
vp2db  p2db  0 {vddd}
vd1p   d1p   0 {vddd}
vd1pb  d1pb  0 0
vd1n   d1n   0 0
vd2p   d2p   0 0
vd2pb  d2pb  0 {vddd}
vd2n   d2n   0 0
vrst   rst   0 0
vcal   cal   0 0

* ---------------------------------------------------------------- first integrator
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      sump sumn sump sumn outp outn cmfb cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1

* resonator input, as in settle
xlwp   outp  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn   outn  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p   outp  0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n   outn  0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97

* differential DC loops, open at 20 kHz
vshp   outn  shp   0.75
rdcp   shp   sump  100G
vshn   outp  shn   0.75
rdcn   shn   sumn  100G

* sc_cmfb refresh as its average conductance
* The frozen phase stops the refresh, which at 20 kHz is a conductance from
* cmfb to its fixed point, cmfb - vbn = vout_cm - vcm: one pair of 300 fF caps
* each phase at 5.12 MHz, 1/(5.12 MHz x 600 fF) = 326 kohm. It carries the
* supply ripple of vbn into cmfb, as the CMFB sinks need to follow the vbn
* sinks, and the common-mode rejection depends on it.
bcm    cmref 0     v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm    cmref cmfb  326k

.control
set num_threads=1
save vdda outp outn sump sumn cmfb vbn vcm
op
let vocm    = 0.5*(v(outp) + v(outn))
let cmerr   = abs(vocm - 0.9)
echo "vout_cm = $&vocm"
print v(sump) v(sumn) v(cmfb) v(vbn) v(vcm)
if cmerr > 0.05
  echo "rejected: output common mode more than 50 mV from 0.9 V, psrr not run"
  quit
end

ac lin 3 10e3 30e3
let vin   = mag(v(vdda))
* 1e-15 V keeps the log finite without mismatch (about 270 dB there)
let vdm   = mag(v(outp) - v(outn)) + 1e-15
let vcmo  = mag(0.5*(v(outp) + v(outn))) + 1e-15
let psrr  = -20*log10(vdm/vin)
let psrrc = -20*log10(vcmo/vin)
meas ac psrr_db    find psrr  at=20e3
meas ac psrr_cm_db find psrrc at=20e3
echo "psrr_db = $&psrr_db"
echo "psrr_cm_db = $&psrr_cm_db"
.endc
.end
