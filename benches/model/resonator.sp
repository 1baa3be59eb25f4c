* ------------------------------------------------------------------------------
* resonator.sp -- resonator driven by a recorded first-integrator output
* ------------------------------------------------------------------------------
* Body of a command-bench deck. becnotch.modelbench puts the corner header, the
* cells and the stimulus (vrst, vx1p, vx1n, @TSTOP@) in front of it.

* ---------------------------------------------------------------- supplies
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0

* reference midpoint through about the source resistance of the integrator1 divider
vmid   mid   0 0.9
rmid   mid   vcm 22k
xcvcm  vcm   vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias

* ---------------------------------------------------------------- phases
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases

* ---------------------------------------------------------------- x1 through ota1's output resistance
rxp    x1sp  x1p 300
rxn    x1sn  x1n 300

* ---------------------------------------------------------------- resonator and its comparator load
xres   vdda vssa vddd vssd x1p x1n vcm vcm_sum vbn
+      s2p s2n s2p s2n x2p x2n cmfb2 rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db
+      vbp vcasp vcasn vbn resonator
xcmp   vdda vssa vddd vssd x2p x2n latch p1e p2e q qb bit1 bit2 comparator
cb1    bit1  0 10f
cb2    bit2  0 10f

* The C2 charges are tens of fC, so the charge tolerance is tightened as in the
* resonator bench. Gear integration, which that bench also takes, ran this
* record about 30% slower for no better fit.
.option chgtol=1e-16 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x1p x1n x2p x2n
tran 0.5n @TSTOP@ 0 5n
wrdata resonator.txt v(x1p) v(x1n) v(x2p) v(x2n)
.endc
.end
