* ------------------------------------------------------------------------------
* ota1.spice -- first-integrator folded-cascode OTA
* ------------------------------------------------------------------------------
.subckt ota1 vdda vssa inp inn outp outn cmfb vbp vcasp vcasn vbn

* tail, 240 uA
XPT   tail   vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=48 m=48

* input pair, n-well on the common source
XPA   foldn  inp    tail   tail  sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=10 m=10  $ 50 um^2, flicker
XPB   foldp  inn    tail   tail  sky130_fd_pr__pfet_01v8 w=10   l=0.5 ad=2.9   as=2.9   pd=20.58 ps=20.58 mult=10 m=10

* folding sinks, 150 uA each
XNSP  foldp  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08  mult=20 m=20  $ 157 um^2 with the cmfb part
XNCP  foldp  cmfb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08  mult=10 m=10
XNSN  foldn  vbn    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08  mult=20 m=20
XNCN  foldn  cmfb   vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.25 l=4.2 ad=0.36  as=0.36  pd=3.08  ps=3.08  mult=10 m=10

* NMOS cascodes, 30 uA
XNKP  outp   vcasn  foldp  vssa  sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=6 m=6
XNKN  outn   vcasn  foldn  vssa  sky130_fd_pr__nfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=6 m=6

* PMOS cascoded loads, 30 uA
XPKP  outp   vcasp  loadp  vdda  sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=6 m=6
XPLP  loadp  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=6 m=6
XPKN  outn   vcasp  loadn  vdda  sky130_fd_pr__pfet_01v8 w=8    l=1   ad=2.32  as=2.32  pd=16.58 ps=16.58 mult=6 m=6
XPLN  loadn  vbp    vdda   vdda  sky130_fd_pr__pfet_01v8 w=4    l=1   ad=1.16  as=1.16  pd=8.58  ps=8.58  mult=6 m=6

.ends ota1
