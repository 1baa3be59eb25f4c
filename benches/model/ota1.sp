* ------------------------------------------------------------------------------
* ota1.sp -- first OTA loop gain and C1 unit, frozen in phase 1
* ------------------------------------------------------------------------------
* Body of a command-bench deck. becnotch.modelbench puts the corner header and
* the cells in front of it. The circuit is the loop of the phase-margin bench.

* ---------------------------------------------------------------- supplies and references
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0
vrp    vrp   0 1.2
vrn    vrn   0 0.6
rrp    vrp   vrefp 50
rrn    vrn   vrefn 50
vip    inp   0 dc 0.9 ac 1
vin    inn   0 0.9
xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias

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


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vocm  = 0.5*(v(outp) + v(outn))
let cmerr = abs(vocm - 0.9)
echo "vout_cm = $&vocm"
if cmerr > 0.05
  echo "cm_error = output common mode off by more than 50 mV"
  quit 1
end

* loop gain by voltage injection
ac dec 20 1 1e10
let tv = -(v(sump) - v(sumn))/(v(gp) - v(gn))
let tvr = real(tv)
let tvi = imag(tv)
wrdata ota1_loop.txt tvr tvi

* C1 unit at the same corner, for its kT/C
ac lin 1 1e6 1e6
let ic1i = imag(i(vc1m))
wrdata c1.txt ic1i

.endc
.end
