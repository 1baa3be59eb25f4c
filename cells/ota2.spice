* ------------------------------------------------------------------------------
* ota2.spice -- resonator folded-cascode OTA
* ------------------------------------------------------------------------------
* The units are those of ota1 and the bias, so that vbp, vbn and the cascode
* gates set the same currents and headroom here.
.subckt ota2 vdda vssa inp inn outp outn cmfb vbp vcasp vcasn vbn

* tail, 160 uA
XPT   tail   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=32 m=32

* input pair, n-well on the common source
XPA   foldn  inp    tail   tail  sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=7 m=7
XPB   foldp  inn    tail   tail  sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=7 m=7

* folding sinks, 100 uA each
XNSP  foldp  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=13 m=13
XNCP  foldp  cmfb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=7 m=7
XNSN  foldn  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=13 m=13
XNCN  foldn  cmfb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=3.9  l=6   ad=1.13  as=1.13  pd=8.38  ps=8.38  mult=7 m=7

* NMOS cascodes, 20 uA
XNKP  outp   vcasn  foldp  vssa  sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=4 m=4
XNKN  outn   vcasn  foldn  vssa  sky130_fd_pr__nfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=4 m=4

* PMOS cascoded loads, 20 uA
XPKP  outp   vcasp  loadp  vdda  sky130_fd_pr__pfet_01v8 w=24   l=1   ad=6.96  as=6.96  pd=48.58 ps=48.58 mult=4 m=4
XPLP  loadp  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=4 m=4
XPKN  outn   vcasp  loadn  vdda  sky130_fd_pr__pfet_01v8 w=24   l=1   ad=6.96  as=6.96  pd=48.58 ps=48.58 mult=4 m=4
XPLN  loadn  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=12   l=1   ad=3.48  as=3.48  pd=24.58 ps=24.58 mult=4 m=4

.ends ota2
