* trim_top -- trim DAC steps through the top level, cal short on
* ------------------------------------------------------------------------------
* trim_top.sp -- trim DAC weights at the first summing nodes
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

* ---------------------------------------------------------------- reset, 16 master cycles after one idle cycle
vrst   rst   0 pwl(0 0 0.390625u 0 0.391625u {vddd} 6.640625u {vddd} 6.641625u 0)

* ---------------------------------------------------------------- inputs and cal short
vip    inp   0 0.9
vin    inn   0 0.9
vcal   cal   0 {vddd}

* ---------------------------------------------------------------- trim code, one window of 6 master cycles each
* From the release of rst: 16, 0, 17, 18, 20, 24, 16 with half set, 16.
* A code changes 1.5 ns before its window, in the gap after phi2.
.param tw1 = {23*tper - 1.5n}
.param tw2 = {29*tper - 1.5n}
.param tw3 = {35*tper - 1.5n}
.param tw4 = {41*tper - 1.5n}
.param tw5 = {47*tper - 1.5n}
.param tw6 = {53*tper - 1.5n}
.param tw7 = {59*tper - 1.5n}
vt4    t4    0 pwl(0 {vddd} {tw1} {vddd} {tw1+1n} 0 {tw2} 0 {tw2+1n} {vddd})
vt3    t3    0 pwl(0 0 {tw5} 0 {tw5+1n} {vddd} {tw6} {vddd} {tw6+1n} 0)
vt2    t2    0 pwl(0 0 {tw4} 0 {tw4+1n} {vddd} {tw5} {vddd} {tw5+1n} 0)
vt1    t1    0 pwl(0 0 {tw3} 0 {tw3+1n} {vddd} {tw4} {vddd} {tw4+1n} 0)
vt0    t0    0 pwl(0 0 {tw2} 0 {tw2+1n} {vddd} {tw3} {vddd} {tw3+1n} 0)
vhalf  half  0 pwl(0 0 {tw6} 0 {tw6+1n} {vddd} {tw7} {vddd} {tw7+1n} 0)

* ---------------------------------------------------------------- circuit
xdut   vdda vssa vddd vssd inp inn vrefp vrefn phi1 phi2 rst cal half t4 t3 t2 t1 t0 bit1 bit2 becnotch
cb1    bit1  0 10f
cb2    bit2  0 10f

* ---------------------------------------------------------------- settled start of the trim reference
* From the DC operating point the trim reference needs 23 to 43 us of
* clocking to settle within 0.1% (trim_dac bench). Its charge pump is
* therefore replaced by its DC current, f Cref (vrefp - vrefn) with Cref from
* the replica below, in a first operating point, and the trim nodes start the
* transient from that solution with the stand-in current at zero.
.param ipump = 170n
.param icx = 0.23 icrep = 0.23 icgp0 = 0.94 icgp = 0.94 icgn = 0.57 icdr = 0.93
ipx    xdut.xtrim.x  0 {ipump}
ipr    vdda xdut.xtrim.rep {ipump}
vcref  cref  0 dc 0 ac 1
xcref  cref  0 sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15

* The summing nodes start at their working level as well. At the operating
* point (1.2 V) they leave the output cells in triode, and their fall during
* reset kicked the trim mirror gate by 13 mV at ss_hot.
.ic v(xdut.xtrim.x)={icx} v(xdut.xtrim.rep)={icrep} v(xdut.xtrim.gp0)={icgp0}
.ic v(xdut.xtrim.gp)={icgp} v(xdut.xtrim.gn)={icgn} v(xdut.xtrim.dr)={icdr}
.ic v(xdut.s1p)=0.17 v(xdut.s1n)=0.17

* StrongARM decisions, see the modulator bench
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
save vddd xdut.x1p xdut.x1n xdut.s1p xdut.s1n xdut.q
+ @m.xdut.xtrim.xma.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xtrim.xuf.msky130_fd_pr__pfet_01v8[id]
tran 0.5n 25.390625u 0 10n

* ---------------------------------------------------------------- reference and operating state
* The fixed 16-LSB cell always feeds s1n, so its current between the first
* and the last window shows whether the reference still moves.
let twin   = 6*390.625n
let tfirst = 17*390.625n
let tlast  = tfirst + 7*twin
let tend   = tfirst + 8*twin
let tnext  = tfirst + twin
meas tran iref   avg @m.xdut.xtrim.xma.msky130_fd_pr__nfet_01v8[id] from=$&tfirst to=$&tend
meas tran ifirst avg @m.xdut.xtrim.xuf.msky130_fd_pr__pfet_01v8[id] from=$&tfirst to=$&tnext
meas tran ilast  avg @m.xdut.xtrim.xuf.msky130_fd_pr__pfet_01v8[id] from=$&tlast to=$&tend
let x1d    = v(xdut.x1p) - v(xdut.x1n)
let x1cm   = 0.5*(v(xdut.x1p) + v(xdut.x1n))
let sumcm  = 0.5*(v(xdut.s1p) + v(xdut.s1n))
let sumlow = sumcm - 0.5*abs(v(xdut.s1p) - v(xdut.s1n))
meas tran x1max  max x1d    from=$&tfirst to=$&tend
meas tran x1min  min x1d    from=$&tfirst to=$&tend
meas tran cmavg  avg x1cm   from=$&tfirst to=$&tend
meas tran sumavg avg sumcm  from=$&tfirst to=$&tend
meas tran summin min sumlow from=$&tfirst to=$&tend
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

* ---------------------------------------------------------------- x1 and decision of every phase
* x1 is read 183 ns into each phase and the decision 98 ns into it. A high
* decision steps x1 down by about 0.2 V in either phase. The linearized plot
* keeps only x1 and the decision, so the constants are set again inside it.
let qmid = 0.5*v(vddd)[0]
set qmid = "$&qmid"
let q = v(xdut.q)
linearize x1d q
let dt = time[1] - time[0]
let tfirst = 17*390.625n
let nwin = 8
let nph  = 12
let xs = vector(nwin*nph)*0
let ss = vector(nwin*nph)*0
let j = 0
while j < nwin*nph
  let ts = tfirst + floor(j/2)*390.625n + 2n + (j - 2*floor(j/2))*195.3125n
  let ix = floor((ts + 183n)/dt + 0.5)
  let iq = floor((ts + 98n)/dt + 0.5)
  let xs[j] = x1d[ix]
  let ss[j] = 1
  if q[iq] > $qmid
    let ss[j] = -1
  end
  let j = j + 1
end

* ---------------------------------------------------------------- drift of each window
* Each step of x1 from one phase to the next is fitted as
*   dx = Ra sa + Rb sb + m sprev + c(window)
* with sa and sb the decision of a C1a or C1b phase, sprev the decision of
* the phase before (what the reading 6 ns before the phase end has not yet
* settled), and c the drift per phase of the window. The step across a
* code change is left out. The window means are taken out and the three
* shared coefficients solved from their normal equations. On the schematic
* the fit leaves about 10 uV rms per step, about 0.02 LSB in each step.
let mdx = vector(nwin)*0
let msa = vector(nwin)*0
let msb = vector(nwin)*0
let msp = vector(nwin)*0
let w = 0
while w < nwin
  let j = w*nph + 1
  while j < (w + 1)*nph
    let mdx[w] = mdx[w] + (xs[j] - xs[j-1])/(nph - 1)
    let msp[w] = msp[w] + ss[j-1]/(nph - 1)
    if j - 2*floor(j/2) eq 0
      let msb[w] = msb[w] + ss[j]/(nph - 1)
    else
      let msa[w] = msa[w] + ss[j]/(nph - 1)
    end
    let j = j + 1
  end
  let w = w + 1
end

let gaa = 0
let gab = 0
let gap = 0
let gbb = 0
let gbp = 0
let gpp = 0
let haa = 0
let hbb = 0
let hpp = 0
let w = 0
while w < nwin
  let j = w*nph + 1
  while j < (w + 1)*nph
    let ea = 0 - msa[w]
    let eb = ss[j] - msb[w]
    if j - 2*floor(j/2) eq 1
      let ea = ss[j] - msa[w]
      let eb = 0 - msb[w]
    end
    let ep = ss[j-1] - msp[w]
    let ed = xs[j] - xs[j-1] - mdx[w]
    let gaa = gaa + ea*ea
    let gab = gab + ea*eb
    let gap = gap + ea*ep
    let gbb = gbb + eb*eb
    let gbp = gbp + eb*ep
    let gpp = gpp + ep*ep
    let haa = haa + ea*ed
    let hbb = hbb + eb*ed
    let hpp = hpp + ep*ed
    let j = j + 1
  end
  let w = w + 1
end
let det = gaa*(gbb*gpp - gbp*gbp) - gab*(gab*gpp - gbp*gap) + gap*(gab*gbp - gbb*gap)
let ra  = (haa*(gbb*gpp - gbp*gbp) - gab*(hbb*gpp - gbp*hpp) + gap*(hbb*gbp - gbb*hpp))/det
let rb  = (gaa*(hbb*gpp - hpp*gbp) - haa*(gab*gpp - gbp*gap) + gap*(gab*hpp - hbb*gap))/det
let rp  = (gaa*(gbb*hpp - gbp*hbb) - gab*(gab*hpp - hbb*gap) + haa*(gab*gbp - gbb*gap))/det

* input-referred offset of each window
* A DC current I into the summing node is worth I Ts / C1 at the input.
* With Cint1 / C1 = 3 by unit count, a drift c per phase (Ts) of x1 is 3 c.
let off = 3e3*(mdx - ra*msa - rb*msb - rp*msp)
let w = 0
let res = 0
while w < nwin
  let j = w*nph + 1
  while j < (w + 1)*nph
    let sa = 0
    let sb = ss[j]
    if j - 2*floor(j/2) eq 1
      let sa = ss[j]
      let sb = 0
    end
    let e = xs[j] - xs[j-1] - ra*sa - rb*sb - rp*ss[j-1] - off[w]/3e3
    let res = res + e*e/(nwin*(nph - 1))
    let j = j + 1
  end
  let w = w + 1
end

* ---------------------------------------------------------------- figures
* Steps keep their sign, positive where x1 rises as for a positive input.
* They are taken against the mean of the two code-16 windows, which takes
* out a drift that is linear in time over the run.
let off16         = 0.5*(off[0] + off[7])
let step_w16_mv   = off16 - off[1]
let step_w1_mv    = off[2] - off16
let step_w2_mv    = off[3] - off16
let step_w4_mv    = off[4] - off16
let step_w8_mv    = off[5] - off16
let step_half_mv  = off[6] - off16
let span          = step_w1_mv + step_w2_mv + step_w4_mv + step_w8_mv + step_w16_mv
let lsb_mv        = abs(span)/31
let trim_sign     = span/abs(span)
let step_w1_lsb   = step_w1_mv/lsb_mv
let step_w2_lsb   = step_w2_mv/lsb_mv
let step_w4_lsb   = step_w4_mv/lsb_mv
let step_w8_lsb   = step_w8_mv/lsb_mv
let step_w16_lsb  = step_w16_mv/lsb_mv
let step_half_lsb = step_half_mv/lsb_mv
let offset_code16_mv  = off16
let repeat_code16_lsb = (off[7] - off[0])/lsb_mv
let fit_residual_uv   = sqrt(res)*1e6
let ref_step_v        = 0.5*(ra + rb)

echo "trim_sign = $&trim_sign"
echo "lsb_mv = $&lsb_mv"
echo "step_w1_mv = $&step_w1_mv"
echo "step_w2_mv = $&step_w2_mv"
echo "step_w4_mv = $&step_w4_mv"
echo "step_w8_mv = $&step_w8_mv"
echo "step_w16_mv = $&step_w16_mv"
echo "step_half_mv = $&step_half_mv"
echo "step_w1_lsb = $&step_w1_lsb"
echo "step_w2_lsb = $&step_w2_lsb"
echo "step_w4_lsb = $&step_w4_lsb"
echo "step_w8_lsb = $&step_w8_lsb"
echo "step_w16_lsb = $&step_w16_lsb"
echo "step_half_lsb = $&step_half_lsb"
echo "offset_code16_mv = $&offset_code16_mv"
echo "repeat_code16_lsb = $&repeat_code16_lsb"
echo "ref_step_v = $&ref_step_v"
echo "fit_residual_uv = $&fit_residual_uv"
.endc
.end
