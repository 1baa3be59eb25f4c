* ------------------------------------------------------------------------------
* noise.sp -- block noise densities behind the modulator noise terms
* ------------------------------------------------------------------------------
* Body of a command-bench deck. becnotch.noise puts the corner header, the
* cells and the resonator cell in front of it.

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
* As in ota1.sp. The trim pump and the resonator share these phases.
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

* ---------------------------------------------------------------- first integrator loop, as in ota1
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      sump sumn gp gn outp outn cmfb cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1
vinp   gp    sump  0
vinn   gn    sumn  0

xlwp   outp  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn   outn  0     sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p   outp  0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n   outn  0     sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97

vshp   outn  shp   0.75
rdcp   shp   sump  100G
vshn   outp  shn   0.75
rdcn   shn   sumn  100G
bcm    cmref 0     v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm    cmref cmfb  1G

* ---------------------------------------------------------------- trim DAC at code 16
* The pump is frozen in phase 1, which holds Cref between rep and vrefp as in
* a live phase. With both phases low its plates would float, and with both
* high x would short to rep and vrefp to vrefn.
vt4    t4    0 {vddd}
vt3    t3    0 0
vt2    t2    0 0
vt1    t1    0 0
vt0    t0    0 0
vhalf  half  0 0
xtrim  vdda vssa vddd vssd vrefp vrefn p1e p1eb p2e p2eb
+      t4 t3 t2 t1 t0 half tsp tsn tdump trim_dac
xmdump tdump tdump vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs at the summing-node common mode, currents read as volts
vtcm   tcm   0     dc 0.17 ac 1
vtsp   tsp   tcm   0
vtsn   tsn   tcm   0
htp    tip   0     vtsp 1
htn    tin   0     vtsn 1

* The charge pump is replaced by its DC current, as in the modulator bench.
.param ipump = 170n
ipx    xtrim.x    0          {ipump}
ipr    vdda       xtrim.rep  {ipump}
vcref  cref       0          dc 0 ac 1
xcref  cref       0          sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15

* ---------------------------------------------------------------- resonator loop
* As in pm_resonator.sp: CRa integrates, Cw-a sees x1 and C2a dumps, so ota2
* closes the loop of the integrating phase. x1 and vcm are ideal, as their
* noise is no ota2 noise.
vx1p   x1p   0     dc 0.9 ac 1
vx1n   x1n   0     0.9
vvcm2  vcm2  0     0.9
xbias2 vdda vssa vbp2 vcasp2 vcasn2 vbn2 vcm_sum2 bias
xres   vdda vssa vddd vssd x1p x1n vcm2 vcm_sum2 vbn2
+      s2p s2n s2p s2n x2p x2n cmfb2 rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db
+      vbp2 vcasp2 vcasn2 vbn2 resonator

xclp2  x2p   0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcln2  x2n   0     sky130_fd_pr__cap_mim_m3_1 w=7 l=7

vshp2  x2n    shp2   0.75
rdcp2  shp2   s2p    100G
vshn2  x2p    shn2   0.75
rdcn2  shn2   s2n    100G
bcm2   cmref2 0      v = v(vbn2) + 0.5*(v(x2p) + v(x2n)) - 0.9
rcm2   cmref2 cmfb2  1G

* ---------------------------------------------------------------- comparator, latch low
vcip   cip   0     dc 0.9 ac 1
vcin   cin   0     0.9
vlatch latch 0     0
xcmp   vdda vssa vddd vssd cip cin latch p1e p2e q qb bit1 bit2 comparator

* ---------------------------------------------------------------- starting point
* Without these the operating point went through gmin stepping at every
* corner and left the SR latch and the bit1 latch at their balance points.
* The reset holds both SR inputs low, so nothing else decides the SR latch.
.nodeset v(outp)=0.9 v(outn)=0.9 v(sump)=0.1 v(sumn)=0.1 v(cmfb)=0.95
.nodeset v(x2p)=0.9  v(x2n)=0.9  v(s2p)=0.1  v(s2n)=0.1  v(cmfb2)=0.95
.nodeset v(q)=0    v(qb)={vddd} v(bit1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------- trim pump current
ac lin 1 1meg 1meg
let ipump = real(mag(i(vcref)))/(2*pi*1e6) * 0.6 * 2.56e6
echo "trim_pump_a = $&ipump"
alterparam ipump = $&ipump
reset

* ---------------------------------------------------------------- first OTA gates, by source
noise v(gp, gn) vip dec 20 10 1e10 1
setplot previous
let gate      = onoise_spectrum^2
let reference = onoise_rrp^2 + onoise_rrn^2
let bench     = onoise_rdcp^2 + onoise_rdcn^2 + onoise_rcm^2

* The bias cell's transistors and poly resistors by name, as ngspice has no
* wildcard for vectors. becnotch.noise checks the count against the netlist.
let bias    = 0*gate
let poly    = 0*gate
let devices = 0
foreach dev xp1 xp2 xp3 xp4 xp5 xp6
  let bias    = bias + "onoise.m.xbias.{$dev}.msky130_fd_pr__pfet_01v8"^2
  let devices = devices + 1
end
foreach dev xn1 xn2 xn3 xn4 xn6 xns1 xns2
  let bias    = bias + "onoise.m.xbias.{$dev}.msky130_fd_pr__nfet_01v8"^2
  let devices = devices + 1
end
foreach dev xr1 xr3 xr4 xr5 xrs
  let poly    = poly + "onoise_r.xbias.{$dev}.rhead"^2 + "onoise_r.xbias.{$dev}.rbody"^2
  let devices = devices + 1
end
let bias = bias + poly
echo "bias_devices = $&devices"

* The extracted integrator is flat under xdut, so it takes what is left.
let integrator = gate - bias - reference - bench
wrdata ota1_groups.txt gate bias reference integrator bench poly

* ---------------------------------------------------------------- trim DAC output current
noise v(tip, tin) vtcm dec 20 10 1e9
setplot previous
wrdata trim_noise.txt onoise_spectrum

* ---------------------------------------------------------------- ota2 gates
noise v(s2p, s2n) vx1p dec 20 10 1e10
setplot previous
wrdata ota2_noise.txt onoise_spectrum

* ---------------------------------------------------------------- comparator preamplifier
noise v(xcmp.an, xcmp.ap) vcip dec 20 10 1e11 1
setplot previous
let poly = 0*onoise_spectrum
foreach dev xrl1 xrl2 xrb
  let poly = poly + "onoise_r.xcmp.{$dev}.rhead"^2 + "onoise_r.xcmp.{$dev}.rbody"^2
end
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum poly

* ---------------------------------------------------------------- operating point checks
op
let vocm   = 0.5*(v(outp) + v(outn))
let vocm2  = 0.5*(v(x2p) + v(x2n))
let cmerr  = abs(vocm - 0.9)
let cmerr2 = abs(vocm2 - 0.9)
let itp    = i(vtsp)
let itn    = i(vtsn)
echo "vout_cm = $&vocm"
echo "x2_cm = $&vocm2"
echo "trim_outp_a = $&itp"
echo "trim_outn_a = $&itn"
if cmerr > 0.05
  echo "cm_error = first integrator output common mode off by more than 50 mV"
  quit 1
end
if cmerr2 > 0.05
  echo "cm_error = resonator output common mode off by more than 50 mV"
  quit 1
end

.endc
.end
