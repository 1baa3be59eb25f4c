* modulator -- whole modulator on transistors, DC inputs at zero and half scale
* ------------------------------------------------------------------------------
* modulator.sp -- whole modulator, reset then two DC segments
* ------------------------------------------------------------------------------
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
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})

* ---------------------------------------------------------------- reset
* low for the first master cycle so that the output short bootstraps, then
* high for 16 cycles (0.390625 us to 6.640625 us)
vrst   rst   0 pwl(0 0 0.390625u 0 0.391625u {vddd} 6.640625u {vddd} 6.641625u 0)

* ---------------------------------------------------------------- input through 1 kohm
* zero for 100 cycles after reset, then half scale (0.3 V differential) for 100
vip    vip   0 pwl(0 0.9 45.703125u 0.9 45.704125u 1.05)
vin    vin   0 pwl(0 0.9 45.703125u 0.9 45.704125u 0.75)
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

xdut   vdda vssa vddd vssd inp inn vrefp vrefn phi1 phi2 rst cal half t4 t3 t2 t1 t0 bit1 bit2 becnotch
cb1    bit1  0 10f
cb2    bit2  0 10f

* ---------------------------------------------------------------- settled start of the trim reference
* From the operating point the trim reference needs 23 to 43 us of clocking
* to settle, and until then the residual current of code 16 drifts by
* about 0.2 mV at the input through the zero-input segment. As in the
* trim_top bench, its charge pump is replaced by its DC current in a first
* operating point, and the trim nodes and the summing nodes start the
* transient from there.
.param ipump = 170n
.param icx = 0.23 icrep = 0.23 icgp0 = 0.94 icgp = 0.94 icgn = 0.57 icdr = 0.93
ipx    xdut.xtrim.x  0 {ipump}
ipr    vdda xdut.xtrim.rep {ipump}
vcref  cref  0 dc 0 ac 1
xcref  cref  0 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
.ic v(xdut.xtrim.x)={icx} v(xdut.xtrim.rep)={icrep} v(xdut.xtrim.gp0)={icgp0}
.ic v(xdut.xtrim.gp)={icgp} v(xdut.xtrim.gn)={icgn} v(xdut.xtrim.dr)={icdr}
.ic v(xdut.s1p)=0.17 v(xdut.s1n)=0.17

* A StrongARM regenerates within one or two time steps, and at the default
* trtol of 7 ngspice took the wrong branch in 20 of 68 decisions, for inputs
* up to 0.16 V. trtol = 3 still let decisions follow the previous one at
* ss_cold. trtol = 1 costs a quarter more at tt and nothing at ff_cold, where
* the larger steps of trtol = 3 need more iterations each. KLU, the sparse
* solver, runs the deck in about two thirds of the time with the same figures.
.option trtol=1 klu

.control
set num_threads=1

* ---------------------------------------------------------------- trim reference start
ac lin 1 1meg 1meg
let ipump = real(mag(i(vcref)))/(2*pi*1e6) * 0.6 * 2.56e6
alterparam ipump = $&ipump
reset
op
let icx   = v(xdut.xtrim.x)
let icrep = v(xdut.xtrim.rep)
let icgp0 = v(xdut.xtrim.gp0)
let icgp  = v(xdut.xtrim.gp)
let icgn  = v(xdut.xtrim.gn)
let icdr  = v(xdut.xtrim.dr)
alterparam icx = $&icx
alterparam icrep = $&icrep
alterparam icgp0 = $&icgp0
alterparam icgp = $&icgp
alterparam icgn = $&icgn
alterparam icdr = $&icdr
alterparam ipump = 0
reset

* ---------------------------------------------------------------- transient
save bit1 bit2 vddd vdda i(vdda) phi1 phi2 inp inn xdut.x1p xdut.x1n xdut.x2p xdut.x2n xdut.q
+ xdut.latch xdut.xcmp.o1 xdut.xcmp.o2
tran 0.5n 84.765625u 0 10n

* loop states for the model comparison of the modulator command bench
set wr_singlescale
set wr_vecnames
wrdata modulator.txt v(inp) v(inn) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.q)

* ---------------------------------------------------------------- densities
* last 90 cycles of each segment, y = 2 v/vddd - 1
meas tran vd avg v(vddd) from=10.546875u to=84.765625u
meas tran b1z avg v(bit1) from=10.546875u to=45.703125u
meas tran b2z avg v(bit2) from=10.546875u to=45.703125u
meas tran b1h avg v(bit1) from=49.609375u to=84.765625u
meas tran b2h avg v(bit2) from=49.609375u to=84.765625u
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

* ---------------------------------------------------------------- analog supply current
meas tran iavg avg i(vdda) from=10.546875u to=84.765625u
let idda = -iavg * 1e6
echo "idda_ua = $&idda"

* ---------------------------------------------------------------- swings after reset, differential
let x1d = v(xdut.x1p) - v(xdut.x1n)
let x2d = v(xdut.x2p) - v(xdut.x2n)
let x1cm = 0.5*(v(xdut.x1p) + v(xdut.x1n))
let x2cm = 0.5*(v(xdut.x2p) + v(xdut.x2n))
meas tran x1max max x1d from=6.640625u to=84.765625u
meas tran x1min min x1d from=6.640625u to=84.765625u
meas tran x1rms rms x1d from=6.640625u to=84.765625u
meas tran x2max max x2d from=6.640625u to=84.765625u
meas tran x2min min x2d from=6.640625u to=84.765625u
meas tran x2rms rms x2d from=6.640625u to=84.765625u
meas tran x1cmavg avg x1cm from=6.640625u to=84.765625u
meas tran x2cmavg avg x2cm from=6.640625u to=84.765625u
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

* ---------------------------------------------------------------- decisions against the comparator input
* The comparator input is sampled 1 ns after each phase starts to fall,
* before the latch edge, and the SR latch output 30 ns later. A decision
* counts as wrong when its sign differs from an input of more than 2 mV.
* Inputs inside that band are counted apart. The counts are carried out of
* the linearized plot as variables.
let q = v(xdut.q)
let qmid = 0.5*vd
set qmid = "$&qmid"
set tplot = "$curplot"
linearize x2d q
let dt = time[1] - time[0]
let tfirst = 192.3n + 34*195.3125n
let ndec = 398
let k = 0
let nwrong = 0
let nsmall = 0
let smallest = 1
let ksmallest = 0
while k < ndec
  let ts = tfirst + k*195.3125n
  let is = floor(ts/dt + 0.5)
  let iq = floor((ts + 30n)/dt + 0.5)
  let xin = x2d[is]
  let qout = q[iq]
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
  if abs(xin) < smallest
    let smallest = abs(xin)
    let ksmallest = k
  end
  let k = k + 1
end
let tslow = tfirst + ksmallest*195.3125n - 1n
let tphase = tslow - 2n
let smallmv = smallest*1e3
set nwrong = "$&nwrong"
set nsmall = "$&nsmall"
set tslow = "$&tslow"
set tphase = "$&tphase"
set smallmv = "$&smallmv"
setplot $tplot
echo "wrong_decisions = $nwrong"
echo "small_inputs = $nsmall"

* decision time of the decision with the smallest input
* until the StrongARM outputs are half a supply apart, from the latch edge
* and from the 50% point of the falling phase
let odiff = abs(v(xdut.xcmp.o1) - v(xdut.xcmp.o2))
let phsum = v(phi1) + v(phi2)
meas tran tdec trig v(xdut.latch) val=$qmid rise=1 td=$tslow targ odiff val=$qmid rise=1 td=$tslow
meas tran tdph trig phsum val=$qmid fall=1 td=$tphase targ odiff val=$qmid rise=1 td=$tslow
let tdecns = tdec*1e9
let tdphns = tdph*1e9
echo "decision_ns = $&tdecns"
echo "decision_after_phase_ns = $&tdphns"
echo "decision_input_mv = $smallmv"
.endc
.end
