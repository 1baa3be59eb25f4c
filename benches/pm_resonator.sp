* pm_resonator -- ota2 loop gain in the integrating phase
* ------------------------------------------------------------------------------
* pm_resonator.sp -- ota2 integrating-phase loop stability
* ------------------------------------------------------------------------------
.include ../cells/bias.spice
.include ../cells/ota2.spice

vdda  vdda  0  {vdd}
xbias vdda 0 vbp vcasp vcasn vbn vcm_sum bias

* ------------------------------------------------------------------------------
* loop with voltage injection
* ------------------------------------------------------------------------------
xdut  vdda 0 gp gn outp outn cmfb vbp vcasp vcasn vbn ota2
vinp  gp   sump  dc 0 ac  1
vinn  gn   sumn  dc 0 ac -1

xcip  sumn  outp  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin  sump  outn  sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2p  sump  0     sky130_fd_pr__cap_mim_m3_1 w=16   l=16  
xcwp  sump  0     sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xc2n  sumn  0     sky130_fd_pr__cap_mim_m3_1 w=16   l=16  
xcwn  sumn  0     sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xclp  outp  0     sky130_fd_pr__cap_mim_m3_1 w=7    l=7   
xcln  outn  0     sky130_fd_pr__cap_mim_m3_1 w=7    l=7   
xcsp  cmfb  outp  sky130_fd_pr__cap_mim_m3_1 w=8.5  l=8.5
xcsn  cmfb  outn  sky130_fd_pr__cap_mim_m3_1 w=8.5  l=8.5

* The DC loops below are open above 1 Hz.
vshp  outn  shp   0.75
rdcp  shp   sump  100G
vshn  outp  shn   0.75
rdcn  shn   sumn  100G
bcm   cmref 0     v = v(vbn) + 0.5*(v(outp) + v(outn)) - 0.9
rcm   cmref cmfb  100G

* ------------------------------------------------------------------------------
* loop with current injection
* ------------------------------------------------------------------------------
xdut2 vdda 0 gp2 gn2 outp2 outn2 cmfb2 vbp vcasp vcasn vbn ota2
vyp   sump2 jp2  0
vxp   jp2   gp2  0
iinp  0     jp2  dc 0 ac  1
vyn   sumn2 jn2  0
vxn   jn2   gn2  0
iinn  0     jn2  dc 0 ac -1

xcip2 sumn2 outp2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcin2 sump2 outn2 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2p2 sump2 0     sky130_fd_pr__cap_mim_m3_1 w=16   l=16  
xcwp2 sump2 0     sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xc2n2 sumn2 0     sky130_fd_pr__cap_mim_m3_1 w=16   l=16  
xcwn2 sumn2 0     sky130_fd_pr__cap_mim_m3_1 w=19.8 l=19.8
xclp2 outp2 0     sky130_fd_pr__cap_mim_m3_1 w=7    l=7   
xcln2 outn2 0     sky130_fd_pr__cap_mim_m3_1 w=7    l=7   
xcsp2 cmfb2 outp2 sky130_fd_pr__cap_mim_m3_1 w=8.5  l=8.5
xcsn2 cmfb2 outn2 sky130_fd_pr__cap_mim_m3_1 w=8.5  l=8.5

vshp2 outn2 shp2  0.75
rdcp2 shp2  sump2 100G
vshn2 outp2 shn2  0.75
rdcn2 shn2  sumn2 100G
bcm2  cmref2 0    v = v(vbn) + 0.5*(v(outp2) + v(outn2)) - 0.9
rcm2  cmref2 cmfb2 100G

.control
set num_threads=1
op
let vcm    = 0.5*(v(outp) + v(outn))
let cmerr  = abs(vcm - 0.9)
let vdstail = abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vds])
let vdsat   = abs(@m.xdut.xpt.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vdstail - vdsat
echo "vout_cm = $&vcm"
echo "tail_vds_margin_v = $&margin"
print v(sump) v(sumn) v(cmfb) v(vbn) v(xdut.foldp) v(xdut.tail) v(xdut.loadp)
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
