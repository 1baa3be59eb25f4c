* powerup -- whole modulator from a supply ramp through reset into conversion
* ------------------------------------------------------------------------------
* powerup.sp -- modulator power-up, reset release and conversion
* ------------------------------------------------------------------------------
.include ../cells/integrator1.spice
.include ../cells/resonator.spice
.include ../cells/becnotch.spice

* ---------------------------------------------------------------- supplies, 10 us ramp from 0 V
vdda   vdda  0 pwl(0 0 10u {vdd})
vddd   vddd  0 pwl(0 0 10u {vddd})
vssa   vssa  0 0
vssd   vssd  0 0

* ---------------------------------------------------------------- references and input, ramped with the supply
* The references and the input common mode rise in proportion to vdda and
* reach 1.2 V, 0.6 V and 0.9 V with it. Their buffers and the bridge are
* supplied from vdda on the chip, and a reference standing at 1.2 V on a dead
* supply would forward-bias the PMOS switch junctions into vddd.
vrp    vrp   0 pwl(0 0 10u 1.2)
vrn    vrn   0 pwl(0 0 10u 0.6)
rrp    vrp   vrefp 50
rrn    vrn   vrefn 50

* zero for 60 cycles after reset, then half scale (0.3 V differential) for 40
vip    vip   0 pwl(0 0 10u 0.9 116.015625u 0.9 116.016625u 1.05)
vin    vin   0 pwl(0 0 10u 0.9 116.015625u 0.9 116.016625u 0.75)
rip    vip   inp 1k
rin    vin   inn 1k

* ---------------------------------------------------------------- phases, 2.56 MHz, 1 ns edges, 6 ns gap
* The phase drivers run from vddd, so the phase levels follow its ramp.
.param tper = 390.625n
vck1   ck1   0 pulse(0 1 2n        1n 1n 188.3n {tper})
vck2   ck2   0 pulse(0 1 197.3125n 1n 1n 188.3n {tper})
bphi1  phi1  0 v = v(ck1)*v(vddd)
bphi2  phi2  0 v = v(ck2)*v(vddd)

* ---------------------------------------------------------------- reset as cal_ctrl drives it
* rst_n rises at 5 us, halfway up the ramp. rst rises at the next master cycle
* (cycle 13, 5.078125 us) and falls at the end of the 224th cycle from there
* (92.578125 us). The logic runs from vddd, so its high level follows the ramp.
vrg    rg    0 pwl(0 0 5.078125u 0 5.079125u 1 92.578125u 1 92.579125u 0)
brst   rst   0 v = v(rg)*v(vddd)

* ---------------------------------------------------------------- static controls, trim at code 16
vcal   cal   0 0
vhalf  half  0 0
vt3    t3    0 0
vt2    t2    0 0
vt1    t1    0 0
vt0    t0    0 0

xdut   vdda vssa vddd vssd inp inn vrefp vrefn phi1 phi2 rst cal half vddd t3 t2 t1 t0 bit1 bit2 becnotch
cb1    bit1  0 10f
cb2    bit2  0 10f

* The StrongARM needs trtol = 1 to decide on the right branch (see modulator).
.option trtol=1

.control
set num_threads=1
save bit1 bit2 vddd vdda i(vdda) phi1 phi2 rst xdut.q
+ xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.cmfb1 xdut.cmfb2
+ xdut.s1p xdut.s1n xdut.s2p xdut.s2n
+ xdut.vcm xdut.vbp xdut.vbn xdut.vcasp xdut.vcasn xdut.vcm_sum
tran 0.5n 131.640625u 0 10n
write powerup.raw

* ---------------------------------------------------------------- bias and references through the ramp
* at the end of the ramp, at rst_n + 20 us and just before rst falls
meas tran vbn_10   find v(xdut.vbn)     at=10u
meas tran vbn_25   find v(xdut.vbn)     at=25u
meas tran vbn_92   find v(xdut.vbn)     at=92.5u
meas tran vbp_10   find v(xdut.vbp)     at=10u
meas tran vbp_25   find v(xdut.vbp)     at=25u
meas tran vbp_92   find v(xdut.vbp)     at=92.5u
meas tran vsum_10  find v(xdut.vcm_sum) at=10u
meas tran vsum_92  find v(xdut.vcm_sum) at=92.5u
meas tran vcm_10   find v(xdut.vcm)     at=10u
meas tran vcm_92   find v(xdut.vcm)     at=92.5u
echo "vbn_ramp_end_v = $&vbn_10"
echo "vbn_25us_v = $&vbn_25"
echo "vbn_release_v = $&vbn_92"
echo "vbp_ramp_end_v = $&vbp_10"
echo "vbp_25us_v = $&vbp_25"
echo "vbp_release_v = $&vbp_92"
echo "vcm_sum_ramp_end_v = $&vsum_10"
echo "vcm_sum_release_v = $&vsum_92"
echo "vcm_ramp_end_v = $&vcm_10"
echo "vcm_release_v = $&vcm_92"

* ---------------------------------------------------------------- loop state at release
* last master cycle before rst falls
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
let x1cm = 0.5*(v(xdut.x1p) + v(xdut.x1n))
let x2cm = 0.5*(v(xdut.x2p) + v(xdut.x2n))
meas tran x1cmrst avg x1cm from=92.1875u to=92.578125u
meas tran x2cmrst avg x2cm from=92.1875u to=92.578125u
meas tran x1drst  avg x1d  from=92.1875u to=92.578125u
meas tran x2drst  avg x2d  from=92.1875u to=92.578125u
echo "x1_cm_release_v = $&x1cmrst"
echo "x2_cm_release_v = $&x2cmrst"
echo "x1_release_v = $&x1drst"
echo "x2_release_v = $&x2drst"

* ---------------------------------------------------------------- densities
* 10 master cycles after each change are left out, y = 2 v/vddd - 1
meas tran vd  avg v(vddd) from=96.484375u to=131.640625u
meas tran b1z avg v(bit1) from=96.484375u to=116.015625u
meas tran b2z avg v(bit2) from=96.484375u to=116.015625u
meas tran b1h avg v(bit1) from=119.921875u to=131.640625u
meas tran b2h avg v(bit2) from=119.921875u to=131.640625u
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

* ---------------------------------------------------------------- analog supply current after release
meas tran iavg avg i(vdda) from=96.484375u to=131.640625u
let idda = -iavg * 1e6
echo "idda_ua = $&idda"

* ---------------------------------------------------------------- swings after release, differential
meas tran x1max  max x1d from=92.578125u to=131.640625u
meas tran x1min  min x1d from=92.578125u to=131.640625u
meas tran x1rms  rms x1d from=92.578125u to=131.640625u
meas tran x2max  max x2d from=92.578125u to=131.640625u
meas tran x2min  min x2d from=92.578125u to=131.640625u
meas tran x2rms  rms x2d from=92.578125u to=131.640625u
meas tran x1cmavg avg x1cm from=92.578125u to=131.640625u
meas tran x2cmavg avg x2cm from=92.578125u to=131.640625u
meas tran x1cmlo min x1cm from=92.578125u to=131.640625u
meas tran x1cmhi max x1cm from=92.578125u to=131.640625u
meas tran x2cmlo min x2cm from=92.578125u to=131.640625u
meas tran x2cmhi max x2cm from=92.578125u to=131.640625u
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
echo "x1_cm_v = $&x1cmavg"
echo "x2_cm_v = $&x2cmavg"
echo "x1_cm_min_v = $&x1cmlo"
echo "x1_cm_max_v = $&x1cmhi"
echo "x2_cm_min_v = $&x2cmlo"
echo "x2_cm_max_v = $&x2cmhi"

* ---------------------------------------------------------------- decisions against the comparator input
* As in the modulator bench, from the first phase after rst falls (phase 474):
* input 1 ns after the phase starts to fall, SR latch output 30 ns later, an
* input inside 2 mV counted apart.
let q = v(xdut.q)
let qmid = 0.5*vd
set qmid = "$&qmid"
linearize x2d q
let dt = time[1] - time[0]
let tfirst = 192.3n + 474*195.3125n
let ndec = 198
let k = 0
let nwrong = 0
let nsmall = 0
let nones = 0
while k < ndec
  let ts = tfirst + k*195.3125n
  let is = floor(ts/dt + 0.5)
  let iq = floor((ts + 30n)/dt + 0.5)
  let xin = x2d[is]
  let qout = q[iq]
  if qout > $qmid
    let nones = nones + 1
  end
  if abs(xin) < 2m
    let nsmall = nsmall + 1
  else
    if xin > 0
      if qout < $qmid
        let nwrong = nwrong + 1
      end
    else
      if qout > $qmid
        let nwrong = nwrong + 1
      end
    end
  end
  let k = k + 1
end
echo "wrong_decisions = $&nwrong"
echo "small_inputs = $&nsmall"
echo "decisions_high = $&nones"
.endc
.end
