* comparator decision time and sign checks
* ------------------------------------------------------------------------------
* comparator.sp -- comparator decision time and sign testbench
* ------------------------------------------------------------------------------
.include ../cells/comparator.spice

* supplies
vdda    vdda    0       {vdd}
vddd    vddd    0       {vddd}

* phases and a 4.5 ns latch pulse inside each gap
vp1e    p1e     0       pulse(0 {vddd} 1n 1n 1n 188.3n 390.625n)
vp2e    p2e     0       pulse(0 {vddd} 196.3125n 1n 1n 188.3n 390.625n)
vlatch  latch   0       pulse(0 {vddd} 191n 0.2n 0.2n 4.5n 195.3125n)

* +1, -1, +1, -1 mV, then +0.5 and -0.5 V, changed mid-phase
vdiff   diff    0       pwl(0 1m 290n 1m 291n -1m 485n -1m 486n 1m 681n 1m 682n -1m 876n -1m 877n 0.5 1071n 0.5 1072n -0.5)
einp    inp     cm      diff    0       0.5
einn    inn     cm      diff    0       -0.5
vcm     cm      0       0.9

xdut    vdda    0       vddd    0       inp     inn     latch   p1e     p2e     q       qb      bit1    bit2    comparator
cq      q       0       20f
cqb     qb      0       20f
cb1     bit1    0       20f
cb2     bit2    0       20f

.control
set num_threads=1
save v(q) v(latch) v(bit1) v(bit2) i(vdda) i(vddd)
tran 0.02n 1270n

* decision times of the 1 mV toggles
let mid = 0.5*vecmax(v(latch))
meas tran tl1 when v(latch)=mid rise=2
meas tran tq1 when v(q)=mid fall=1 td=385n
meas tran tl2 when v(latch)=mid rise=3
meas tran tq2 when v(q)=mid rise=1 td=580n
meas tran tl3 when v(latch)=mid rise=4
meas tran tq3 when v(q)=mid fall=1 td=775n
let dt1 = (tq1 - tl1)*1e9
let dt2 = (tq2 - tl2)*1e9
let dt3 = (tq3 - tl3)*1e9
let decision_ns = max(max(dt1, dt2), dt3)

* signs and holding latches
meas tran q_pos1 find v(q) at=290n
meas tran q_neg1 find v(q) at=480n
meas tran q_pos2 find v(q) at=680n
meas tran q_pos_big find v(q) at=1060n
meas tran q_neg_big find v(q) at=1260n
meas tran bit1_hold find v(bit1) at=450n
meas tran bit2_hold find v(bit2) at=600n
let sign_errors = (q_pos1 lt mid) + (q_neg1 gt mid) + (q_pos2 lt mid) + (q_pos_big lt mid) + (q_neg_big gt mid) + (bit1_hold lt mid) + (bit2_hold gt mid)

* supply currents
meas tran idda avg i(vdda) from=200n to=1260n
meas tran iddd avg i(vddd) from=200n to=1260n
let idda_ua = -idda*1e6
let iddd_ua = -iddd*1e6

echo "decision_ns = $&decision_ns"
echo "decision_1_ns = $&dt1"
echo "decision_2_ns = $&dt2"
echo "decision_3_ns = $&dt3"
echo "sign_errors = $&sign_errors"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
.endc
.end
