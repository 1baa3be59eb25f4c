* settle -- first integrator after a full-scale input step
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

* ---------------------------------------------------------------- phases
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})

* The input and the decision alternate every phase, so every phase the
* integrator takes a 0.4 V differential step (full-scale input against the
* opposite reference) and the output stays bounded.
vip    vip   0 pulse(1.2 0.6 196.3125n 1n 1n 194.3125n {tper})
vin    vin   0 pulse(0.6 1.2 196.3125n 1n 1n 194.3125n {tper})
rip    vip   inp 1k
rin    vin   inn 1k
vq     q     0 pulse({vddd} 0 196.3125n 1n 1n 194.3125n {tper})
vqb    qb    0 pulse(0 {vddd} 196.3125n 1n 1n 194.3125n {tper})
vcal   cal   0 0

xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      s1p s1n s1p s1n x1p x1n cmfb1 cal
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1

* resonator load while its Cw and C2 are attached
xlwp   x1p   lwp  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn   x1n   lwn  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p   x1p   l2p  sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n   x1n   l2n  sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
vlwp   lwp   0 0.15
vlwn   lwn   0 0.15
vl2p   l2p   0 0.9
vl2n   l2n   0 0.9

.control
set num_threads=1
save x1p x1n
tran 0.2n 12u 0 0.5n

* phi2 of cycle 28, phi1 of cycle 29; phase start is the 50% point of the edge
let x1d = v(x1p) - v(x1n)
let t2 = 197.8125n + 28*390.625n
let t1 = 2.5n + 29*390.625n
let t2a = t2 + 170n
let t2b = t2 + 188n
let t2s = t2 - 2n
let t1a = t1 + 170n
let t1b = t1 + 188n
let t1s = t1 - 2n
meas tran v2a find x1d at=$&t2a
meas tran v2b find x1d at=$&t2b
meas tran v2s find x1d at=$&t2s
meas tran v1a find x1d at=$&t1a
meas tran v1b find x1d at=$&t1b
meas tran v1s find x1d at=$&t1s
let step2 = v2b - v2s
let step1 = v1b - v1s
let e2 = 100*abs((v2a - v2b)/step2)
let e1 = 100*abs((v1a - v1b)/step1)
let err = e1
if e2 > e1
  let err = e2
end
echo "step_v = $&step2"
echo "error_pct = $&err"
.endc
.end
