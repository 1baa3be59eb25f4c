* ------------------------------------------------------------------------------
* bias.spice -- beta-multiplier bias currents and references
* ------------------------------------------------------------------------------
.subckt bias vdda vssa vbp vcasp vcasn vbn vcm_sum

* core
XP1   vbp    vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  $ 5 uA unit of every PMOS source
XP2   ngate  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
XN1   ngate  ngate  vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08
XN2   vbp    ngate  ncore   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08  mult=4 m=4
XR1   ncore  vssa   vssa         sky130_fd_pr__res_high_po w=0.69 l=66

* start-up
XRS   nstart vdda   vssa         sky130_fd_pr__res_high_po w=0.35 l=400
XNS1  nstart ngate  vssa   vssa  sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
XNS2  vbp    nstart vssa   vssa  sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* sink gate
* The switched-capacitor CMFB refreshes its caps from vbn, so vbn has its own
* diode and decoupling cap instead of the core node, which would amplify the kicks.
XP6   vbn    vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=2 m=2
XN6   vbn    vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08  mult=2 m=2  $ two folding-sink units
XC6   vbn    vssa          sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF

* NMOS cascode gate
XP3   vcasn  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58
XN3   vcasn  vcasn  ncasn  vssa  sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  $ one cascode unit
XR3   ncasn  vssa   vssa         sky130_fd_pr__res_high_po w=0.69 l=190

* PMOS cascode gate
XR4   vdda   ncasp  vssa         sky130_fd_pr__res_high_po w=0.69 l=118
XP4   vcasp  vcasp  ncasp  vdda  sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58  $ one cascode unit
XN4   vcasp  ngate  vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08

* summing-node common mode
XP5   vcm_sum vbp   vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=5 m=5
XR5   vcm_sum vssa  vssa         sky130_fd_pr__res_high_po w=0.69 l=11

.ends bias
