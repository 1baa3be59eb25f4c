* ------------------------------------------------------------------------------
* trim_dac.spice -- 5-bit offset trim DAC, switched-capacitor reference
* ------------------------------------------------------------------------------
.subckt trim_dac vdda vssa vddd vssd vrefp vrefn p1 p1b p2 p2b t4 t3 t2 t1 t0 half outp outn dump

* ------------------------------------------------------------------------------
* Reference charge pump
* ------------------------------------------------------------------------------
* The top plate only sees x and rep (about 0.2 V), so plain NMOS switches
* serve there. The bottom plate swings vrefp to vrefn through TGs.
xcref  top    bot    sky130_fd_pr__cap_mim_m3_1 w=7.15 l=7.15
xsx    top    p2     x      vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsr    top    p1     rep    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspn   bot    p1     vrefp  vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspp   bot    p1b    vrefp  vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsnn   bot    p2     vrefn  vssa sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnp   bot    p2b    vrefn  vdda sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Common-gate pair and replica
* ------------------------------------------------------------------------------
* xmr runs at the density of xma, so rep tracks x within a few mV and the
* charge per cycle stays Cref (vrefp - vrefn) without an amplifier. xpr
* gives xmr the drain voltage of xma.
xma    gp0    vg     x      vssa sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr    dr     vg     rep    vssa sky130_fd_pr__nfet_01v8 w=8    l=4    ad=2.32 as=2.32 pd=16.58 ps=16.58
xpr    dr     dr     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=32 m=32
* sink twice the pump current
xsink  rep    gn     vssa   vssa sky130_fd_pr__nfet_01v8 w=2    l=10   ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
* The leak stack (about 30 nA) keeps the pump from stalling with rep high
* at power-up. It moves rep by only a few mV.
xl1    rep    vg     l1     vssa sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xl2    l1     vg     l2     vssa sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xl3    l2     vg     l3     vssa sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xl4    l3     vg     vssa   vssa sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58

* ripple filter, MOS caps in inversion
xcx    vdda   x      vdda   vdda sky130_fd_pr__pfet_01v8 w=20   l=20   ad=5.8  as=5.8  pd=40.6 ps=40.6
xcr    vdda   rep    vdda   vdda sky130_fd_pr__pfet_01v8 w=20   l=20   ad=5.8  as=5.8  pd=40.6 ps=40.6

* common-gate bias
* W is 0.5 rather than 0.42 because the ss bin for 0.42/20 has a negative
* pclm and aborts the run.
xb1    b1     vssa   vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xb2    b2     vssa   b1     vdda sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xb3    b3     vssa   b2     vdda sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xb4    vg     vssa   b3     vdda sky130_fd_pr__pfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xmg    vg     vg     vssa   vssa sky130_fd_pr__nfet_01v8 w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Mirror master, filter and sink branch
* ------------------------------------------------------------------------------
xp0    gp0    gp0    vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=32 m=32
* The filter needs the PMOS because gp0 starts near vdda before the pump runs.
xrfn   gp0    vdda   gp     vssa sky130_fd_pr__nfet_01v8 w=0.42 l=10   ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfp   gp0    vssa   gp     vdda sky130_fd_pr__pfet_01v8 w=0.42 l=10   ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb    gn     gp0    vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xcg    vdda   gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=10   l=10   ad=2.9  as=2.9  pd=20.6 ps=20.6
xnd    gn     gn     vssa   vssa sky130_fd_pr__nfet_01v8 w=2    l=10   ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Output cells
* ------------------------------------------------------------------------------
* unit 5.1 nA, 1/32 of the pump current
* Copies made with m share one mismatch draw, and mult = m scales that draw
* to the total gate area, as for separately drawn units.
xu4    d4     gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16
xu3    d3     gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=8 m=8
xu2    d2     gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=4 m=4
xu1    d1     gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=2 m=2
xu0    d0     gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58
* half cell, two units in series
xuh1   dh1    gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58
xuh2   dh     gp     dh1    vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58
xuf    df     gp     vdda   vdda sky130_fd_pr__pfet_01v8 w=0.5  l=5    ad=0.15 as=0.15 pd=1.58 ps=1.58 mult=16 m=16

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
xo4    d4     t4     outp   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xo3    d3     t3     outp   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xo2    d2     t2     outp   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xo1    d1     t1     outp   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xo0    d0     t0     outp   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
* The half cell steers against the code bits, so it lowers the density by
* half an LSB and the search rounds instead of truncating.
xoh    dh     half   outn   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
* fixed 16 LSB, switch kept on to match the drop
xof    df     vddd   outn   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

xd4    d4     t4b    dump   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3    d3     t3b    dump   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2    d2     t2b    dump   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1    d1     t1b    dump   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0    d0     t0b    dump   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdh    dh     halfb  dump   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* code inverters
xi4n   t4b    t4     vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi4p   t4b    t4     vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi3n   t3b    t3     vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p   t3b    t3     vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi2n   t2b    t2     vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p   t2b    t2     vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n   t1b    t1     vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p   t1b    t1     vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi0n   t0b    t0     vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p   t0b    t0     vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xihn   halfb  half   vssd   vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xihp   halfb  half   vddd   vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends
