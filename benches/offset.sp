* offset -- first-integrator offset before trim, cal short on
* ------------------------------------------------------------------------------
* offset.sp -- input-referred offset of integrator1 at trim code 16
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

* ---------------------------------------------------------------- reset, 16 master cycles after one idle cycle
vrst   rst   0 pwl(0 0 0.390625u 0 0.391625u {vddd} 6.640625u {vddd} 6.641625u 0)

* ---------------------------------------------------------------- phases and decision
* The decision changes after every phi1, so each master cycle holds one
* step up and one down, and each of C1a and C1b alternates from one cycle
* to the next. x1 returns to its start at the end of every phi2, and over
* two cycles the reference charge of each capacitor cancels on its own,
* whatever the C1a/C1b mismatch.
.param tper = 390.625n
vphi1  phi1  0 pulse(0 {vddd} 2n        1n 1n 188.3n {tper})
vphi2  phi2  0 pulse(0 {vddd} 197.3125n 1n 1n 188.3n {tper})
vq     q     0 pulse(0 {vddd} 196.3125n 1n 1n 389.625n {2*tper})
vqb    qb    0 pulse({vddd} 0 196.3125n 1n 1n 389.625n {2*tper})

* ---------------------------------------------------------------- inputs, cal short and trim code 16
vmid   mid   0 0.9
rip    mid   inp 1k
rin    mid   inn 1k
vcal   cal   0 {vddd}
vt4    t4    0 {vddd}
vt3    t3    0 0
vt2    t2    0 0
vt1    t1    0 0
vt0    t0    0 0
vhalf  half  0 0

* ---------------------------------------------------------------- circuit, wired as in the top level
xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias
xph    vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+      latch d1p d1pb d1n d2p d2pb d2n phases
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      s1p s1n s1p s1n x1p x1n cmfb1 cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1
xtrim  vdda vssa vddd vssd vrefp vrefn p1e p1eb p2e p2eb
+      t4 t3 t2 t1 t0 half s1p s1n tdump trim_dac
xmdump tdump tdump vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* resonator load while its Cw and C2 are attached
xlwp   x1p   lwp  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xlwn   x1n   lwn  sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xl2p   x1p   l2p  sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
xl2n   x1n   l2n  sky130_fd_pr__cap_mim_m3_1 w=15.97 l=15.97
vlwp   lwp   0 0.15
vlwn   lwn   0 0.15
vl2p   l2p   0 0.9
vl2n   l2n   0 0.9

* ---------------------------------------------------------------- settled start of the trim reference
* As in the trim_top bench, the charge pump is replaced by its DC current in
* a first operating point, and the trim nodes and the summing nodes start
* the transient from there instead of after 23 to 43 us of clocking.
.param ipump = 170n
.param icx = 0.23 icrep = 0.23 icgp0 = 0.94 icgp = 0.94 icgn = 0.57 icdr = 0.93
ipx    xtrim.x 0 {ipump}
ipr    vdda xtrim.rep {ipump}
vcref  cref  0 dc 0 ac 1
xcref  cref  0 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
.ic v(xtrim.x)={icx} v(xtrim.rep)={icrep} v(xtrim.gp0)={icgp0}
.ic v(xtrim.gp)={icgp} v(xtrim.gn)={icgn} v(xtrim.dr)={icdr}
.ic v(s1p)=0.17 v(s1n)=0.17

* sparse solver for the transient
.option klu

.control
set num_threads=1

* ---------------------------------------------------------------- trim reference start
ac lin 1 1meg 1meg
let ipump = real(mag(i(vcref)))/(2*pi*1e6) * 0.6 * 2.56e6
alterparam ipump = $&ipump
reset
op
let icx   = v(xtrim.x)
let icrep = v(xtrim.rep)
let icgp0 = v(xtrim.gp0)
let icgp  = v(xtrim.gp)
let icgn  = v(xtrim.gn)
let icdr  = v(xtrim.dr)
alterparam icx = $&icx
alterparam icrep = $&icrep
alterparam icgp0 = $&icgp0
alterparam icgp = $&icgp
alterparam icgn = $&icgn
alterparam icdr = $&icdr
alterparam ipump = 0
reset

* ---------------------------------------------------------------- transient
save x1p x1n s1p s1n vdda xdut.xota.tail
+ @m.xtrim.xma.msky130_fd_pr__nfet_01v8[id]
+ @m.xtrim.xuf.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 14.0625u 0 10n

* ---------------------------------------------------------------- drift over 16 master cycles
* x1 is read at the end of phi2 of cycles 19 and 35, both at the same
* place in the decision pattern.
let tstart = 19*390.625n + 380.3125n
let tstop  = 35*390.625n + 380.3125n
let x1d    = v(x1p) - v(x1n)
meas tran xstart find x1d at=$&tstart
meas tran xstop  find x1d at=$&tstop

* input-referred offset
* x1 moves by C1/Cint1 = 1/3 of the input offset in every phase.
let offset_mv     = 3e3*(xstop - xstart)/32
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* ---------------------------------------------------------------- reference and operating state
* The fixed 16-LSB cell feeds s1n, so its current over the first and the
* last two cycles shows whether the reference still moves.
let tfirst = 19*390.625n
let tnext  = 21*390.625n
let tlast  = 33*390.625n
let tend   = 35*390.625n
let x1cm   = 0.5*(v(x1p) + v(x1n))
let sumcm  = 0.5*(v(s1p) + v(s1n))
let sumlow = sumcm - 0.5*abs(v(s1p) - v(s1n))
let tailvsd = v(vdda) - v(xdut.xota.tail)
meas tran iref    avg @m.xtrim.xma.msky130_fd_pr__nfet_01v8[id] from=$&tfirst to=$&tend
meas tran ifirst  avg @m.xtrim.xuf.msky130_fd_pr__pfet_01v8[id] from=$&tfirst to=$&tnext
meas tran ilast   avg @m.xtrim.xuf.msky130_fd_pr__pfet_01v8[id] from=$&tlast to=$&tend
meas tran x1max   max x1d     from=$&tfirst to=$&tstop
meas tran x1min   min x1d     from=$&tfirst to=$&tstop
meas tran cmavg   avg x1cm    from=$&tfirst to=$&tstop
meas tran sumavg  avg sumcm   from=$&tfirst to=$&tstop
meas tran summin  min sumlow  from=$&tfirst to=$&tstop
meas tran tailmin min tailvsd from=$&tfirst to=$&tstop
let ref_na         = iref*1e9
let ref_change_pct = 100*(ilast - ifirst)/ifirst
let x1pk = abs(x1max)
if abs(x1min) > x1pk
  let x1pk = abs(x1min)
end
echo "ref_na = $&ref_na"
echo "ref_change_pct = $&ref_change_pct"
echo "x1_peak_v = $&x1pk"
echo "x1_cm_v = $&cmavg"
echo "sum_cm_v = $&sumavg"
echo "sum_min_v = $&summin"
echo "ota1_tail_vsd_min_v = $&tailmin"
.endc
.end
