* cmfb_recovery -- output common mode of each OTA started at either rail
* ------------------------------------------------------------------------------
* cmfb_recovery.sp -- CMFB recovery of both OTAs from the rails
* ------------------------------------------------------------------------------
.include ../cells/integrator1.spice
.include ../cells/resonator.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0
vrp    vrp   0 1.2
vrn    vrn   0 0.6
rrp    vrp   vrefp 50
rrn    vrn   vrefn 50
vrst   rst   0 0
vcal   cal   0 0

* ---------------------------------------------------------------- phases and decision
* The decision alternates every phase, so the integrators step by 0.2 V and
* back and their differential outputs stay bounded.
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
vq     q     0 pulse({vddd} 0 196.3125n 1n 1n 194.3125n {tper})
vqb    qb    0 pulse(0 {vddd} 196.3125n 1n 1n 194.3125n {tper})

xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases

* ---------------------------------------------------------------- inputs at 0.9 V through 1 kohm
vmid   mid   0 0.9
rihp   mid   ihp 1k
rihn   mid   ihn 1k
rilp   mid   ilp 1k
riln   mid   iln 1k
rrhp   mid   rhp 1k
rrhn   mid   rhn 1k
rrlp   mid   rlp 1k
rrln   mid   rln 1k

* ---------------------------------------------------------------- outputs started at the top rail
xinth  vdda vssa vddd vssd ihp ihn vrefp vrefn vcmh vcm_sum vbn
+      sihp sihn sihp sihn xihp xihn fbih cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1
xresh  vdda vssa vddd vssd rhp rhn vcmh vcm_sum vbn
+      srhp srhn srhp srhn xrhp xrhn fbrh rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db
+      vbp vcasp vcasn vbn resonator

* ---------------------------------------------------------------- outputs started at the bottom rail
xintl  vdda vssa vddd vssd ilp iln vrefp vrefn vcml vcm_sum vbn
+      silp siln silp siln xilp xiln fbil cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1
xresl  vdda vssa vddd vssd rlp rln vcml vcm_sum vbn
+      srlp srln srlp srln xrlp xrln fbrl rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db
+      vbp vcasp vcasn vbn resonator

.ic v(xihp)={vdd} v(xihn)={vdd} v(xrhp)={vdd} v(xrhn)={vdd}
.ic v(xilp)=0     v(xiln)=0     v(xrlp)=0     v(xrln)=0

* sparse solver for the transient
.option klu

.control
set num_threads=1
save xihp xihn xilp xiln xrhp xrhn xrlp xrln
+    sihp sihn silp siln srhp srhn srlp srln vcmh vcml
tran 1n 7.9u 0 10n

* ---------------------------------------------------------------- common mode after 10 master cycles
let cmih = 0.5*(v(xihp) + v(xihn))
let cmil = 0.5*(v(xilp) + v(xiln))
let cmrh = 0.5*(v(xrhp) + v(xrhn))
let cmrl = 0.5*(v(xrlp) + v(xrln))
let offih = abs(cmih - 0.9)
let offil = abs(cmil - 0.9)
let offrh = abs(cmrh - 0.9)
let offrl = abs(cmrl - 0.9)
meas tran eih avg offih from=3.90625u to=4.296875u
meas tran eil avg offil from=3.90625u to=4.296875u
meas tran erh avg offrh from=3.90625u to=4.296875u
meas tran erl avg offrl from=3.90625u to=4.296875u
let eihmv = 1000*eih
let eilmv = 1000*eil
let erhmv = 1000*erh
let erlmv = 1000*erl
let worst = eihmv
if eilmv > worst
  let worst = eilmv
end
if erhmv > worst
  let worst = erhmv
end
if erlmv > worst
  let worst = erlmv
end
echo "cm_int_high_mv = $&eihmv"
echo "cm_int_low_mv = $&eilmv"
echo "cm_res_high_mv = $&erhmv"
echo "cm_res_low_mv = $&erlmv"
echo "cm_error_mv = $&worst"

* ---------------------------------------------------------------- common mode after 20 master cycles, for information
meas tran cih avg cmih from=7.421875u to=7.8125u
meas tran cil avg cmil from=7.421875u to=7.8125u
meas tran crh avg cmrh from=7.421875u to=7.8125u
meas tran crl avg cmrl from=7.421875u to=7.8125u
echo "cm20_int_high_v = $&cih"
echo "cm20_int_low_v = $&cil"
echo "cm20_res_high_v = $&crh"
echo "cm20_res_low_v = $&crl"

* ---------------------------------------------------------------- summing nodes and vcm after 20 master cycles, for information
let sumih = 0.5*(v(sihp) + v(sihn))
let sumil = 0.5*(v(silp) + v(siln))
let sumrh = 0.5*(v(srhp) + v(srhn))
let sumrl = 0.5*(v(srlp) + v(srln))
meas tran sih avg sumih from=7.421875u to=7.8125u
meas tran sil avg sumil from=7.421875u to=7.8125u
meas tran srh avg sumrh from=7.421875u to=7.8125u
meas tran srl avg sumrl from=7.421875u to=7.8125u
echo "sum20_int_high_v = $&sih"
echo "sum20_int_low_v = $&sil"
meas tran vmh avg v(vcmh) from=7.421875u to=7.8125u
meas tran vml avg v(vcml) from=7.421875u to=7.8125u
echo "vcm20_high_v = $&vmh"
echo "vcm20_low_v = $&vml"
echo "sum20_res_high_v = $&srh"
echo "sum20_res_low_v = $&srl"
.endc
.end
