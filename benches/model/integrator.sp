* ------------------------------------------------------------------------------
* integrator.sp -- first integrator driven by a recorded input and bitstream
* ------------------------------------------------------------------------------
* Body of a command-bench deck. becnotch.modelbench puts the corner header, the
* cells and the stimulus (vrst, vq, vsip, vsin, @TSTOP@) in front of it.

* ---------------------------------------------------------------- supplies and references
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0
vrp    vrp   0 1.2
vrn    vrn   0 0.6
rrp    vrp   vrefp 50
rrn    vrn   vrefn 50

* ---------------------------------------------------------------- phases and decision
.param tper = 390.625n
vph1   phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vph2   phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
bqb    qb    0 v = {vddd} - v(q)
vcal   cal   0 0

* input through 1 kohm, as from the bridge buffer
rip    sip   inp 1k
rin    sin   inn 1k

* ---------------------------------------------------------------- circuit
xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      s1p s1n s1p s1n x1p x1n cmfb1 cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1

* trim DAC at code 16, wired as in the top level, so that its residual
* current and its load on the summing nodes enter the fit
vt4    t4    0 {vddd}
vt3    t3    0 0
vt2    t2    0 0
vt1    t1    0 0
vt0    t0    0 0
vhalf  half  0 0
xtrim  vdda vssa vddd vssd vrefp vrefn p1e p1eb p2e p2eb
+      t4 t3 t2 t1 t0 half s1p s1n tdump trim_dac
xmdump tdump tdump vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The trim reference needs 23 to 43 us of clocking to settle from the
* operating point, so its charge pump is replaced by its DC current in a
* first operating point and the transient starts from that solution, as in
* the offset and trim_top benches.
.param ipump = 170n
.param icx = 0.23 icrep = 0.23 icgp0 = 0.94 icgp = 0.94 icgn = 0.57 icdr = 0.93
ipx    xtrim.x 0 {ipump}
ipr    vdda xtrim.rep {ipump}
vcref  cref  0 dc 0 ac 1
xcref  cref  0 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
.ic v(xtrim.x)={icx} v(xtrim.rep)={icrep} v(xtrim.gp0)={icgp0}
.ic v(xtrim.gp)={icgp} v(xtrim.gn)={icgn} v(xtrim.dr)={icdr}

* resonator load while its Cw and C2 are attached
xlwp   x1p   lwp  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn   x1n   lwn  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p   x1p   l2p  sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n   x1n   l2n  sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
vlwp   lwp   0 0.15
vlwn   lwn   0 0.15
vl2p   l2p   0 0.9
vl2n   l2n   0 0.9

* sparse solver for the transient
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1meg 1meg
let ipump = real(mag(i(vcref)))/(2*pi*1e6) * 0.6 * 2.56e6
alterparam ipump = $&ipump
reset
op
let icx   = v(xtrim.x)
let icrep = v(xtrim.rep)
let icgp0 = v(xtrim.gp0)
let icgp  = v(xtrim.gp)
let icgn  = v(xtrim.gn)
let icdr  = v(xtrim.dr)
alterparam icx = $&icx
alterparam icrep = $&icrep
alterparam icgp0 = $&icgp0
alterparam icgp = $&icgp
alterparam icgn = $&icgn
alterparam icdr = $&icdr
alterparam ipump = 0
reset

save x1p x1n q
tran 0.5n @TSTOP@ 0 5n
wrdata integrator.txt v(x1p) v(x1n) v(q)
.endc
.end
