* modulator -- whole modulator on transistors, DC inputs at zero and half scale
.include ../cells/integrator1.spice
.include ../cells/resonator.spice
.include ../cells/becnotch.spice

* ---------------------------------------------------------------- supplies and references
vdda   vdda  0 {vdd}
vddd   vddd  0 {vddd}
vssa   vssa  0 0
vssd   vssd  0 0
vrp    vrp   0 1.2
vrn    vrn   0 0.6
rrp    vrp   vrefp 50
rrn    vrn   vrefn 50

* ---------------------------------------------------------------- phases, 2.56 MHz, 1 ns edges, 6 ns gap
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n      1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})

* ---------------------------------------------------------------- input, zero for 100 cycles then half scale, through 1 kohm
vip    vip   0 pwl(0 0.9 39.0625u 0.9 39.0635u 1.05)
vin    vin   0 pwl(0 0.9 39.0625u 0.9 39.0635u 0.75)
rip    vip   inp 1k
rin    vin   inn 1k

* ---------------------------------------------------------------- static controls, trim at code 16
vcal   cal   0 0
vhalf  half  0 0
vt4    t4    0 {vddd}
vt3    t3    0 0
vt2    t2    0 0
vt1    t1    0 0
vt0    t0    0 0

xdut   vdda vssa vddd vssd inp inn vrefp vrefn phi1 phi2 cal half t4 t3 t2 t1 t0 bit1 bit2 becnotch
cb1    bit1  0 10f
cb2    bit2  0 10f

.control
set num_threads=1
save bit1 bit2 vddd i(vdda) xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.latch xdut.q xdut.qb
tran 0.5n 78.125u 0 1n

* densities over the last 90 cycles of each segment, y = 2 v/vddd - 1
meas tran vd avg v(vddd) from=3.90625u to=78.125u
meas tran b1z avg v(bit1) from=3.90625u   to=39.0625u
meas tran b2z avg v(bit2) from=3.90625u   to=39.0625u
meas tran b1h avg v(bit1) from=42.96875u  to=78.125u
meas tran b2h avg v(bit2) from=42.96875u  to=78.125u
let yz = (b1z + b2z)/vd - 1
let yh = (b1h + b2h)/vd - 1
let errz = abs(yz) * 100
let errh = abs(yh - 0.5) * 100
let derr = errz
if errh > errz
  let derr = errh
end
echo "density_zero = $&yz"
echo "density_half = $&yh"
echo "density_error_pct = $&derr"

* analog supply current
meas tran iavg avg i(vdda) from=3.90625u to=78.125u
let idda = -iavg * 1e6
echo "idda_ua = $&idda"

* swings, differential
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
meas tran x1max max x1d from=3.90625u to=78.125u
meas tran x1min min x1d from=3.90625u to=78.125u
meas tran x1rms rms x1d from=3.90625u to=78.125u
meas tran x2max max x2d from=3.90625u to=78.125u
meas tran x2min min x2d from=3.90625u to=78.125u
meas tran x2rms rms x2d from=3.90625u to=78.125u
let x1pk = abs(x1max)
if abs(x1min) > x1pk
  let x1pk = abs(x1min)
end
let x2pk = abs(x2max)
if abs(x2min) > x2pk
  let x2pk = abs(x2min)
end
echo "x1_peak_v = $&x1pk"
echo "x1_rms_v = $&x1rms"
echo "x2_peak_v = $&x2pk"
echo "x2_rms_v = $&x2rms"
.endc
.end
