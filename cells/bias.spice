* ------------------------------------------------------------------------------
* bias.spice -- beta-multiplier bias currents and references
* ------------------------------------------------------------------------------
* rscale scales every resistor's length. It is 1 in the design; the margins
* bench sets it to move the bias current over 0.6 to 1.7 times its nominal
* value as the resistor corner and temperature do.
.subckt bias vdda vssa vbp vcasp vcasn vbn vcm_sum rscale=1

* core
* vbp, XN2's drain, falls to 0.40 V at 1.62 V, and XN2 needs XN1's overdrive
* there. At W/L 0.3 it left saturation at 85 C with low resistors, and the core
* current then followed vdda into every vbp and vbn source, so the N side is wide.
XP1   vbp    vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58  $ 5 uA unit of every PMOS source
XP2   ngate  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58
XN1   ngate  ngate  vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.75 l=4.2 ad=1.09  as=1.09  pd=8.08  ps=8.08   $ W/L 0.89 for XN2's headroom
XN2   vbp    ngate  ncore  vssa  sky130_fd_pr__nfet_01v8 w=3.75 l=4.2 ad=1.09  as=1.09  pd=8.08  ps=8.08  mult=4 m=4
XR1   ncore  vssa   vssa         sky130_fd_pr__res_high_po w=0.69 l={36.5*rscale}  $ same current at tt as 66 squares at W/L 0.3

* start-up
XRS   nstart vdda   vssa         sky130_fd_pr__res_high_po w=0.35 l={400*rscale}
XNS1  nstart ngate  vssa   vssa  sky130_fd_pr__nfet_01v8 w=2    l=1   ad=0.58  as=0.58  pd=4.58  ps=4.58
XNS2  vbp    nstart vssa   vssa  sky130_fd_pr__nfet_01v8 w=1    l=1   ad=0.29  as=0.29  pd=2.58  ps=2.58

* sink gate
* The switched-capacitor CMFB refreshes its caps from vbn, so vbn has its own
* diode and decoupling cap instead of the core node, which would amplify the kicks.
XP6   vbn    vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58  mult=2 m=2
XN6   vbn    vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38   mult=2 m=2  $ two folding-sink units
XC6   vbn    vssa          sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF

* NMOS cascode gate
* vcasn - Vgs of a cascode unit = 5 uA x R3 is the folding sinks' Vds. R3 splits
* the low output's 0.7 V between the sinks and the cascodes, so that both keep
* 50 mV over the current's spread (65 mV on the cascodes, 78 mV on the sinks).
XP3   vcasn  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58
XN3   vcasn  vcasn  ncasn  vssa  sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58  $ one cascode unit
XR3   ncasn  vssa   vssa         sky130_fd_pr__res_high_po w=0.69 l={140*rscale}

* PMOS cascode gate
* 5 uA x R4 is the PMOS loads' Vds; R4 splits the high output's headroom between
* the loads and their cascodes in the same way (113 and 66 mV at the worst
* corners with the outputs 0.4 V apart).
XR4   vdda   ncasp  vssa         sky130_fd_pr__res_high_po w=0.69 l={115*rscale}  $ for XN4 at W/L 0.89
XP4   vcasp  vcasp  ncasp  vdda  sky130_fd_pr__pfet_01v8 w=24   l=1   ad=6.96  as=6.96  pd=48.58 ps=48.58  $ one cascode unit
XN4   vcasp  ngate  vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.75 l=4.2 ad=1.09  as=1.09  pd=8.08  ps=8.08   $ copy of XN1

* summing-node common mode
XP5   vcm_sum vbp   vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58  mult=5 m=5
XR5   vcm_sum vssa  vssa         sky130_fd_pr__res_high_po w=0.69 l={11*rscale}

.ends bias
