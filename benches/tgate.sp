* tgate on-resistance across the input range
* ------------------------------------------------------------------------------
* tgate.sp -- bootstrapped switch on-resistance testbench
* ------------------------------------------------------------------------------
.include ../cells/tgate.spice

* supply and clock
vddd    vddd    0       {vddd}
von     on      0       pulse(0 {vddd} 20n 1n 1n 200n 400n)
vonb    onb     0       pulse({vddd} 0 20n 1n 1n 200n 400n)

* one switch per input level, 10 mV across each
va1     a1      0       0.6
vb1     b1      0       0.59
xs1     a1      b1      on      onb     vddd    0       tgate
va2     a2      0       0.8
vb2     b2      0       0.79
xs2     a2      b2      on      onb     vddd    0       tgate
va3     a3      0       0.9
vb3     b3      0       0.89
xs3     a3      b3      on      onb     vddd    0       tgate
va4     a4      0       1.0
vb4     b4      0       0.99
xs4     a4      b4      on      onb     vddd    0       tgate
va5     a5      0       1.2
vb5     b5      0       1.19
xs5     a5      b5      on      onb     vddd    0       tgate

.control
set num_threads=1
save i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) v(xs5.gate) v(a5)
tran 0.1n 230n

* resistance late in the on phase
meas tran i1 avg i(vb1) from=150n to=210n
meas tran i2 avg i(vb2) from=150n to=210n
meas tran i3 avg i(vb3) from=150n to=210n
meas tran i4 avg i(vb4) from=150n to=210n
meas tran i5 avg i(vb5) from=150n to=210n
meas tran vgs5 avg v(xs5.gate) from=150n to=210n
let ron = vector(5)
let ron[0] = 0.01/abs(i1)
let ron[1] = 0.01/abs(i2)
let ron[2] = 0.01/abs(i3)
let ron[3] = 0.01/abs(i4)
let ron[4] = 0.01/abs(i5)
let ron_max = vecmax(ron)
let ron_0p9 = ron[2]
let vov_1p2 = vgs5 - 1.2
let ron_0p6 = ron[0]
let ron_0p8 = ron[1]
let ron_1p0 = ron[3]
let ron_1p2 = ron[4]
echo "ron_0p6_ohm = $&ron_0p6"
echo "ron_0p8_ohm = $&ron_0p8"
echo "ron_0p9_ohm = $&ron_0p9"
echo "ron_1p0_ohm = $&ron_1p0"
echo "ron_1p2_ohm = $&ron_1p2"
echo "ron_max_ohm = $&ron_max"
echo "boost_1p2_v = $&vov_1p2"
.endc
.end
