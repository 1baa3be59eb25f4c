* resonator -- feed-forward and input gains from a small and a large x1 step
* ------------------------------------------------------------------------------
* resonator.sp -- resonator w and c2 from x1 steps
* ------------------------------------------------------------------------------
.include ../cells/resonator.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0

* reference midpoint through about the source resistance of the integrator1 divider
vmid   mid   0 0.9
rmid   mid   vcm 22k
xcvcm  vcm   vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias

* ---------------------------------------------------------------- phases, 2.56 MHz, 1 ns edges, 6 ns gap
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
vq     q     0 0
vqb    qb    0 {vddd}

xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases

* ---------------------------------------------------------------- reset
* low for the first master cycle so that the output short bootstraps, then
* high for 10 cycles (0.390625 us to 4.296875 us)
vrst   rst   0 pwl(0 0 0.390625u 0 0.391625u {vddd} 4.296875u {vddd} 4.297875u 0)

* ---------------------------------------------------------------- x1 steps
* Both steps rise with phi1 of cycle 14, after C2a has sampled x1 = 0 on phi2
* and before C2b samples the new value. 300 ohm stands for ota1's output.
vxsp   xsp0  0 pwl(0 0.9 5.47075u 0.9 5.47175u 0.91)
vxsn   xsn0  0 pwl(0 0.9 5.47075u 0.9 5.47175u 0.89)
vxlp   xlp0  0 pwl(0 0.9 5.47075u 0.9 5.47175u 1.1)
vxln   xln0  0 pwl(0 0.9 5.47075u 0.9 5.47175u 0.7)
rxsp   xsp0  xsp 300
rxsn   xsn0  xsn 300
rxlp   xlp0  xlp 300
rxln   xln0  xln 300

* ---------------------------------------------------------------- resonators, summing nodes joined to the OTA gates
xsmall vdda vssa vddd vssd xsp xsn vcm vcm_sum vbn
+      ssp ssn ssp ssn osp osn cmfbs rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db
+      vbp vcasp vcasn vbn resonator
xlarge vdda vssa vddd vssd xlp xln vcm vcm_sum vbn
+      slp sln slp sln olp oln cmfbl rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db
+      vbp vcasp vcasn vbn resonator

* Trapezoidal steps of 10 ns ring by about 0.5 mV on the floating C2 plates,
* and the default charge tolerance of 10 fC puts 3% on the small step's c2,
* whose charge is 10 fC.
.option method=gear chgtol=1e-16 klu

.control
set num_threads=1
save osp osn olp oln slp sln
tran 0.5n 6.25u 0 10n

* ---------------------------------------------------------------- outputs 10 ns before each phase falls
* a: CRa, read in phi1; b: CRb, read in phi2; cycles 12 and 13 before the step, 14 after
let ds = v(osp) - v(osn)
let dl = v(olp) - v(oln)
let cm = 0.5*(v(olp) + v(oln))
let sumcm = 0.5*(v(slp) + v(sln))
meas tran sa12 find ds at=4.8693u
meas tran sb12 find ds at=5.0646125u
meas tran sa13 find ds at=5.259925u
meas tran sb13 find ds at=5.4552375u
meas tran sa14 find ds at=5.65055u
meas tran sb14 find ds at=5.8458625u
meas tran la12 find dl at=4.8693u
meas tran lb12 find dl at=5.0646125u
meas tran la13 find dl at=5.259925u
meas tran lb13 find dl at=5.4552375u
meas tran la14 find dl at=5.65055u
meas tran lb14 find dl at=5.8458625u
meas tran cm14 find cm at=5.8458625u
meas tran sum14 find sumcm at=5.8458625u

* ---------------------------------------------------------------- gains
* Each change after the step is taken against the same accumulator's change
* one cycle earlier, so a drift at zero input (drift_mv) drops out.
let dsa = (sa14 - sa13) - (sa13 - sa12)
let dsb = (sb14 - sb13) - (sb13 - sb12)
let dla = (la14 - la13) - (la13 - la12)
let dlb = (lb14 - lb13) - (lb13 - lb12)
let w_small  = dsa/0.02
let c2_small = (dsb - dsa)/0.02
let w_large  = dla/0.4
let c2_large = (dlb - dla)/0.4
let drift_mv = 0.5*(sa13 - sa12 + sb13 - sb12)*1e3
echo "w_small = $&w_small"
echo "c2_small = $&c2_small"
echo "w_large = $&w_large"
echo "c2_large = $&c2_large"
echo "drift_mv = $&drift_mv"
echo "vout_cm = $&cm14"
echo "sum_cm_v = $&sum14"
.endc
.end
