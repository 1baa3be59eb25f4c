* ota1_margins -- ota1 saturation margins over the bias-current spread
* ------------------------------------------------------------------------------
* ota1_margins.sp -- ota1 Vds - Vdsat by device group, outputs 0.4 V apart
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
vip    inp   0 0.9
vin    inn   0 0.9
xbias  vdda vssa vbp vcasp vcasn vbn vcm_sum bias rscale=1

* ---------------------------------------------------------------- frozen phase 1
vp1e   p1e   0 {vddd}
vp1eb  p1eb  0 0
vp1d   p1d   0 {vddd}
vp1db  p1db  0 0
vp2e   p2e   0 0
vp2eb  p2eb  0 {vddd}
vp2d   p2d   0 0
vp2db  p2db  0 {vddd}
vd1p   d1p   0 {vddd}
vd1pb  d1pb  0 0
vd1n   d1n   0 0
vd2p   d2p   0 0
vd2pb  d2pb  0 {vddd}
vd2n   d2n   0 0
vrst   rst   0 0
vcal   cal   0 0

* ---------------------------------------------------------------- first integrator
xdut   vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+      sump sumn sump sumn outp outn cmfb cal rst
+      p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+      vbp vcasp vcasn vbn integrator1

* outputs held 0.4 V apart at the common mode that sc_cmfb sets, summing nodes
* at vcm_sum as the sampling leaves them. 10 Meg, not 100 Gohm, so that the
* switches' junction leakage moves the summing nodes by less than 1 mV.
bshp   shp   0     v = v(outn) - 0.7 + v(vcm_sum)
rdcp   shp   sump  10Meg
bshn   shn   0     v = v(outp) - 1.1 + v(vcm_sum)
rdcn   shn   sumn  10Meg
bcm    cmref 0     v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
rcm    cmref cmfb  1G

* ---------------------------------------------------------------- device copies
* The extracted netlist renumbers its devices, so each group is read from a
* bench copy of one of its units at the group's terminal voltages.
bt     nt    0  v = v(xdut.xota.tail)
bfp    nfp   0  v = v(xdut.xota.foldp)
bfn    nfn   0  v = v(xdut.xota.foldn)
blp    nlp   0  v = v(xdut.xota.loadp)
bln    nln   0  v = v(xdut.xota.loadn)
bop    nop   0  v = v(outp)
bon    non   0  v = v(outn)
bgp    ngp   0  v = v(sump)
bgn    ngn   0  v = v(sumn)

xtail  nt    vbp    vdda  vdda  sky130_fd_pr__pfet_01v8 w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
xpairp nfn   ngp    nt    nt    sky130_fd_pr__pfet_01v8 w=15  l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xpairn nfp   ngn    nt    nt    sky130_fd_pr__pfet_01v8 w=15  l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58
xsinkp nfp   vbn    vssa  vssa  sky130_fd_pr__nfet_01v8 w=3.9 l=6   ad=1.13 as=1.13 pd=8.38  ps=8.38
xsinkn nfn   vbn    vssa  vssa  sky130_fd_pr__nfet_01v8 w=3.9 l=6   ad=1.13 as=1.13 pd=8.38  ps=8.38
xcmfbp nfp   cmfb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=3.9 l=6   ad=1.13 as=1.13 pd=8.38  ps=8.38
xcmfbn nfn   cmfb   vssa  vssa  sky130_fd_pr__nfet_01v8 w=3.9 l=6   ad=1.13 as=1.13 pd=8.38  ps=8.38
xncasp nop   vcasn  nfp   vssa  sky130_fd_pr__nfet_01v8 w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
xncasn non   vcasn  nfn   vssa  sky130_fd_pr__nfet_01v8 w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
xpcasp nop   vcasp  nlp   vdda  sky130_fd_pr__pfet_01v8 w=24  l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58
xpcasn non   vcasp  nln   vdda  sky130_fd_pr__pfet_01v8 w=24  l=1   ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadp nlp   vbp    vdda  vdda  sky130_fd_pr__pfet_01v8 w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58
xloadn nln   vbp    vdda  vdda  sky130_fd_pr__pfet_01v8 w=12  l=1   ad=3.48 as=3.48 pd=24.58 ps=24.58

.control
set num_threads=1

* ---------------------------------------------------------------- current points
* The bias current moves with the resistor corner and temperature, and the
* bench moves it further by scaling every resistor of the bias: the corner's
* own current, then 0.6 and 1.7 times the 250 uA tail of the design at tt.
* Five secant steps on log current against log scale find each point.
let inom    = 250e-6
let targets = vector(3)
let targets[0] = 0
let targets[1] = 0.6
let targets[2] = 1.7
let worst   = vector(7) + 1
let ratio   = vector(3)
let scale   = 1
let point   = 0
while point < 3
  let step = 0
  let last_scale = 0
  let last_cur   = 0
  let steps = 6
  if point = 0
    let steps = 1
  end
  while step < steps
    alterparam bias rscale = $&scale
    reset
    op
    let cur = 48*abs(@m.xtail.msky130_fd_pr__pfet_01v8[id])
    if point > 0
      let want = targets[point]*inom
      let slope = -1.7
      if step > 0
        if abs(ln(scale) - ln(last_scale)) > 1e-4
          let slope = (ln(cur) - ln(last_cur))/(ln(scale) - ln(last_scale))
        end
      end
      let last_scale = scale
      let last_cur   = cur
      if step < steps - 1 & abs(cur/want - 1) > 1e-3
        let scale = scale*exp((ln(want) - ln(cur))/slope)
      end
    end
    let step = step + 1
  end
  let own   = cur/inom
  let ratio[point] = own
  let vocm  = 0.5*(v(outp) + v(outn))
  let vdiff = v(outp) - v(outn)
  echo "point $&point: tail current $&own of nominal, rscale $&scale, outputs $&vdiff apart at $&vocm"

  * margins by group
  let m = vector(7)
  let m[0] = abs(@m.xtail.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtail.msky130_fd_pr__pfet_01v8[vdsat])
  let a = abs(@m.xpairp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpairp.msky130_fd_pr__pfet_01v8[vdsat])
  let b = abs(@m.xpairn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpairn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[1] = 0.5*(a + b - abs(a - b))
  let a = @m.xsinkp.msky130_fd_pr__nfet_01v8[vds] - @m.xsinkp.msky130_fd_pr__nfet_01v8[vdsat]
  let b = @m.xsinkn.msky130_fd_pr__nfet_01v8[vds] - @m.xsinkn.msky130_fd_pr__nfet_01v8[vdsat]
  let m[2] = 0.5*(a + b - abs(a - b))
  let a = @m.xcmfbp.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfbp.msky130_fd_pr__nfet_01v8[vdsat]
  let b = @m.xcmfbn.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfbn.msky130_fd_pr__nfet_01v8[vdsat]
  let m[3] = 0.5*(a + b - abs(a - b))
  let a = @m.xncasp.msky130_fd_pr__nfet_01v8[vds] - @m.xncasp.msky130_fd_pr__nfet_01v8[vdsat]
  let b = @m.xncasn.msky130_fd_pr__nfet_01v8[vds] - @m.xncasn.msky130_fd_pr__nfet_01v8[vdsat]
  let m[4] = 0.5*(a + b - abs(a - b))
  let a = abs(@m.xpcasp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpcasp.msky130_fd_pr__pfet_01v8[vdsat])
  let b = abs(@m.xpcasn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xpcasn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[5] = 0.5*(a + b - abs(a - b))
  let a = abs(@m.xloadp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xloadp.msky130_fd_pr__pfet_01v8[vdsat])
  let b = abs(@m.xloadn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xloadn.msky130_fd_pr__pfet_01v8[vdsat])
  let m[6] = 0.5*(a + b - abs(a - b))
  print m
  let k = 0
  while k < 7
    if m[k] < worst[k]
      let worst[k] = m[k]
    end
    let k = k + 1
  end
  let point = point + 1
end

* ---------------------------------------------------------------- figures
let low  = ratio[1]
let high = ratio[2]
let own  = ratio[0]
let least = vecmin(worst)
echo "bias_ratio = $&own"
echo "low_ratio = $&low"
echo "high_ratio = $&high"
let tail = worst[0]
echo "margin_tail_v = $&tail"
let pair = worst[1]
echo "margin_pair_v = $&pair"
let sink = worst[2]
echo "margin_sink_v = $&sink"
let sink_cmfb = worst[3]
echo "margin_sink_cmfb_v = $&sink_cmfb"
let ncas = worst[4]
echo "margin_ncas_v = $&ncas"
let pcas = worst[5]
echo "margin_pcas_v = $&pcas"
let load = worst[6]
echo "margin_load_v = $&load"
echo "margin_min_v = $&least"
.endc
.end
