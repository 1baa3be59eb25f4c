* pm_integrator -- ota1 loop gain in the integrating phase
* ------------------------------------------------------------------------------
* pm_integrator.sp -- first-integrator loop stability, frozen in phase 1
* ------------------------------------------------------------------------------
.include ../cells/integrator1.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda  0 {vdd}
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

* The two loops must share no node with impedance. Through common references
* the current of one copy's C1b moves the other's, and the combined loop gain
* showed a false pole near 7 MHz.
rrp2   vrp   vrefp2 50
rrn2   vrn   vrefn2 50
xbias2 vdda vssa vbp2 vcasp2 vcasn2 vbn2 vcm_sum2 bias

* ---------------------------------------------------------------- frozen phase 1
* C1b integrates with decision 1 high, C1a samples the input. The phase-2
* decisions stay low, as the DAC gating holds them, so C1a never sees a
* reference while it samples.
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

* ---------------------------------------------------------------- loop with voltage injection
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      sump sumn gp gn outp outn cmfb cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1
vinp   gp    sump  dc 0 ac  1
vinn   gn    sumn  dc 0 ac -1

* resonator input, as in settle
xlwp   outp  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn   outn  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p   outp  0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n   outn  0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97

* The DC loops below are open above 1 Hz. cmfb takes 1 Gohm because the
* junction leakage of the CMFB switches would drop 0.1 V across 100 Gohm.
vshp   outn  shp   0.75
rdcp   shp   sump  100G
vshn   outp  shn   0.75
rdcn   shn   sumn  100G
bcm    cmref 0     v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm    cmref cmfb  1G

* ---------------------------------------------------------------- loop with current injection
xdut2  vdda vssa vddd vssd inp inn vrefp2 vrefn2 vcm2 vcm_sum2 vbn2
+      sump2 sumn2 gp2 gn2 outp2 outn2 cmfb2 cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp2 vcasp2 vcasn2 vbn2 integrator1
vyp    sump2 jp2   0
vxp    jp2   gp2   0
iinp   0     jp2   dc 0 ac  1
vyn    sumn2 jn2   0
vxn    jn2   gn2   0
iinn   0     jn2   dc 0 ac -1

xlwp2  outp2 0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn2  outn2 0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p2  outp2 0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n2  outn2 0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97

vshp2  outn2 shp2  0.75
rdcp2  shp2  sump2 100G
vshn2  outp2 shn2  0.75
rdcn2  shn2  sumn2 100G
bcm2   cmref2 0    v = v(vbn2) + 0.5*(v(outp2) + v(outn2)) - v(vcm2)
rcm2   cmref2 cmfb2 1G

.control
set num_threads=1
op
let vocm   = 0.5*(v(outp) + v(outn))
let cmerr  = abs(vocm - 0.9)
echo "vout_cm = $&vocm"
print v(sump) v(sumn) v(cmfb) v(vbn) v(vcm) v(outp) v(outn)
if cmerr > 0.05
  echo "cm_error = output common mode off by more than 50 mV"
  quit
end

ac dec 20 1 1e10
let tv   = -(v(sump) - v(sumn))/(v(gp) - v(gn))
let ti   = -(i(vyp) - i(vyn))/(i(vxp) - i(vxn))
let tl   = (tv*ti - 1)/(tv + ti + 2)

* loop gain for the datasheet plot
set wr_singlescale
set wr_vecnames
let tlmag = mag(tl)
let tlph  = 180/pi*cph(tl)
wrdata loop_gain.txt tlmag tlph
let tmag = mag(tl)
let tph  = 180/pi*cph(tl)
let amag = mag((v(outp) - v(outn))/(v(gp) - v(gn)))
meas ac fc  when tmag=1 fall=1
meas ac phc find tph at=fc
meas ac a0  find amag at=10
meas ac a1m find amag at=1e6
let pm  = 180 + phc
let gbw = a1m
let adb = 20*log10(a0)
let fcm = fc/1e6
echo "pm_deg = $&pm"
echo "gbw_mhz = $&gbw"
echo "dc_gain_db = $&adb"
echo "loop_fc_mhz = $&fcm"
.endc
.end
