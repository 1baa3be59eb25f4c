* ------------------------------------------------------------------------------
* comparator.sp -- comparator threshold on a slow ramp, up and down
* ------------------------------------------------------------------------------
* Body of a command-bench deck. becnotch.modelbench puts the corner header, the
* cells and the stimulus (vramp, @TSTOP@) in front of it.

* ---------------------------------------------------------------- supplies
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0

* ---------------------------------------------------------------- phases, decisions fed back as in the top level
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases

* ---------------------------------------------------------------- ramp about 0.9 V through the resonator's output resistance
bsp    rsp   0 v = 0.9 + 0.5*v(ramp)
bsn    rsn   0 v = 0.9 - 0.5*v(ramp)
rsp    rsp   x2p 300
rsn    rsn   x2n 300

xcmp   vdda vssa vddd vssd x2p x2n latch p1e p2e q qb bit1 bit2 comparator
cb1    bit1  0 10f
cb2    bit2  0 10f

* as in the modulator bench, so that the StrongARM takes the right branch
.option trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save x2p x2n q
tran 0.5n @TSTOP@ 0 10n
wrdata comparator.txt v(x2p) v(x2n) v(q)
.endc
.end
