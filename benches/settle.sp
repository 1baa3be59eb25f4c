* settle -- first integrator after a full-scale input step
* ------------------------------------------------------------------------------
* settle.sp -- first-integrator settling after reset, held-phase reference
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

* ---------------------------------------------------------------- reset
* low for one master cycle while the output-short bootstrap charges, then
* high for 16 cycles (0.390625 to 6.640625 us)
vrst   rst   0 pwl(0 0 0.390625u 0 0.391625u {vddd} 6.640625u {vddd} 6.641625u 0)

* ---------------------------------------------------------------- phases, input and decision
* The input and the decision alternate every phase, so every phase the
* integrator takes a 0.4 V differential step (full-scale input against the
* opposite reference) and the output stays bounded.
.param tper = 390.625n
vph1   ph1   0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vph2   ph2   0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
vpq    pq    0 pulse({vddd} 0 196.3125n 1n 1n 194.3125n {tper})
vpi    pi    0 pulse(1.2 0.6 196.3125n 1n 1n 194.3125n {tper})

* phi1 of cycle 20 is held for five more master cycles, 2.14 us in all.
* The hold starts and ends in mid-phi1, where every source is at its phi1
* level, and lasts whole cycles, so the patterns join without a step.
.param thold1 = 7.9125u
.param thold2 = 9.865625u
bphi1  phi1  0 v = (time > {thold1} && time < {thold2}) ? {vddd} : v(ph1)
bphi2  phi2  0 v = (time > {thold1} && time < {thold2}) ? 0 : v(ph2)
bq     q     0 v = (time > {thold1} && time < {thold2}) ? {vddd} : v(pq)
bqb    qb    0 v = {vddd} - v(q)
bip    vip   0 v = (time > {thold1} && time < {thold2}) ? 1.2 : v(pi)
bin    vin   0 v = 1.8 - v(vip)
rip    vip   inp 1k
rin    vin   inn 1k
vcal   cal   0 0

* ---------------------------------------------------------------- circuit
xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      s1p s1n s1p s1n x1p x1n cmfb1 cal rst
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

* sparse solver for the transient
.option klu

.control
set num_threads=1
save x1p x1n s1p s1n vdda xdut.xota.tail
* The whole run takes a 1 ns step cap. With 10 ns the 170 ns point came out
* 0.5 mV (0.14%) off.
tran 0.5n 10u 0 1n

* ---------------------------------------------------------------- measured phase
* phi1 of cycle 20 starts at the 50% point of its edge, 7.815 us. The step
* runs from the gap before it, the settled value is taken 1.953125 us
* (five cycles) after the 170 ns point, at the same place in the held phase.
let x1d    = v(x1p) - v(x1n)
let x1cm   = 0.5*(v(x1p) + v(x1n))
let sumcm  = 0.5*(v(s1p) + v(s1n))
let sumlow = sumcm - 0.5*abs(v(s1p) - v(s1n))
let tstart = 7.815u
let tbase  = tstart - 2n
let tfast  = tstart + 170n
let tslow  = tfast + 1.953125u
let tend   = tstart + 188n
meas tran xbase   find x1d at=$&tbase
meas tran xfast   find x1d at=$&tfast
meas tran xslow   find x1d at=$&tslow
meas tran cmavg   avg  x1cm  from=$&tbase to=$&tend
meas tran sumavg  avg  sumcm from=$&tbase to=$&tend
meas tran summin  min  sumlow from=$&tbase to=$&tend

* ---------------------------------------------------------------- operating state
let tailvsd = v(vdda) - v(xdut.xota.tail)
meas tran tailmin min tailvsd from=$&tbase to=$&tend
echo "x1_cm_v = $&cmavg"
echo "sum_cm_v = $&sumavg"
echo "sum_min_v = $&summin"
echo "ota1_tail_vsd_min_v = $&tailmin"
if abs(cmavg - 0.9) > 0.05
  echo "x1 common mode more than 50 mV from 0.9 V, settling not judged"
  quit
end

* ---------------------------------------------------------------- errors
* phi1 with q high lowers x1 by C1/Cint1 x 1.2 V
let ideal    = -0.4
let step     = xfast - xbase
let settled  = xslow - xbase
let eideal   = 100*abs(step - ideal)/abs(ideal)
let esettled = 100*abs(step - settled)/abs(settled)
let err = eideal
if esettled > eideal
  let err = esettled
end
echo "step_v = $&step"
echo "settled_step_v = $&settled"
echo "error_ideal_pct = $&eideal"
echo "error_settled_pct = $&esettled"
echo "error_pct = $&err"

* measured phase for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt x1d
.endc
.end
