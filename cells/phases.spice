* ------------------------------------------------------------------------------
* phases.spice -- switch phases, comparator clock and DAC gating
* ------------------------------------------------------------------------------
* Each phase and its complement come from one split stage: a two-inverter true
* path and a slower single inverter, locked together by a weak cross-coupled
* pair so that the final buffers cross within about 0.1 ns. The delayed phases
* pass through an RC of about 1 ns (res_high_po and MIM), which tracks the
* corners better than an inverter chain. The final buffers (3 and 6 um) are
* sized for about 200 fF of switch gates, the gating outputs for 50 fF.

.subckt phases vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db latch d1p d1pb d1n d2p d2pb d2n

* phase 1 early
XE1I1N   e1s     phi1    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE1I1P   e1s     phi1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XE1I2N   e1t     e1s     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XE1I2P   e1t     e1s     vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XE1I3N   e1c     phi1    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE1I3P   e1c     phi1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XE1K1N   e1c     e1t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE1K1P   e1c     e1t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE1K2N   e1t     e1c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE1K2P   e1t     e1c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE1F1N   p1e     e1c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XE1F1P   p1e     e1c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58
XE1F2N   p1eb    e1t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XE1F2P   p1eb    e1t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58

* phase 1 delayed
XD1IN    dly1a   phi1    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XD1IP    dly1a   phi1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XR1D     dly1a   dly1r   vssd          sky130_fd_pr__res_high_po w=0.35 l=10
XC1D     dly1r   vssd                  sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XD1ON    dly1    dly1r   vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XD1OP    dly1    dly1r   vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XL1I1N   l1s     dly1    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL1I1P   l1s     dly1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XL1I2N   l1t     l1s     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XL1I2P   l1t     l1s     vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XL1I3N   l1c     dly1    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL1I3P   l1c     dly1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XL1K1N   l1c     l1t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL1K1P   l1c     l1t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL1K2N   l1t     l1c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL1K2P   l1t     l1c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL1F1N   p1d     l1c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XL1F1P   p1d     l1c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58
XL1F2N   p1db    l1t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XL1F2P   p1db    l1t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58

* phase 1 reference gating
XG1PNA   g1p     dly1    g1pm    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG1PNB   g1pm    q       vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG1PPA   g1p     dly1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG1PPB   g1p     q       vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR1I1N   r1s     g1p     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1I1P   r1s     g1p     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR1I2N   r1t     r1s     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1I2P   r1t     r1s     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR1I3N   r1c     g1p     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1I3P   r1c     g1p     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR1K1N   r1c     r1t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1K1P   r1c     r1t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1K2N   r1t     r1c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1K2P   r1t     r1c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR1F1N   d1pb    r1c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XR1F1P   d1pb    r1c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XR1F2N   d1p     r1t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XR1F2P   d1p     r1t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XG1NNA   g1n     dly1    g1nm    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG1NNB   g1nm    qb      vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG1NPA   g1n     dly1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG1NPB   g1n     qb      vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR1NN    d1n     g1n     vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XR1NP    d1n     g1n     vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

* phase 2 early
XE2I1N   e2s     phi2    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE2I1P   e2s     phi2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XE2I2N   e2t     e2s     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XE2I2P   e2t     e2s     vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XE2I3N   e2c     phi2    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE2I3P   e2c     phi2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XE2K1N   e2c     e2t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE2K1P   e2c     e2t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE2K2N   e2t     e2c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE2K2P   e2t     e2c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XE2F1N   p2e     e2c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XE2F1P   p2e     e2c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58
XE2F2N   p2eb    e2t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XE2F2P   p2eb    e2t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58

* phase 2 delayed
XD2IN    dly2a   phi2    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XD2IP    dly2a   phi2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XR2D     dly2a   dly2r   vssd          sky130_fd_pr__res_high_po w=0.35 l=10
XC2D     dly2r   vssd                  sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XD2ON    dly2    dly2r   vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XD2OP    dly2    dly2r   vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XL2I1N   l2s     dly2    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL2I1P   l2s     dly2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XL2I2N   l2t     l2s     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XL2I2P   l2t     l2s     vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XL2I3N   l2c     dly2    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL2I3P   l2c     dly2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XL2K1N   l2c     l2t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL2K1P   l2c     l2t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL2K2N   l2t     l2c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL2K2P   l2t     l2c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XL2F1N   p2d     l2c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XL2F1P   p2d     l2c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58
XL2F2N   p2db    l2t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=3     l=0.15  ad=0.87   as=0.87   pd=6.58  ps=6.58
XL2F2P   p2db    l2t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=6     l=0.15  ad=1.74   as=1.74   pd=12.58 ps=12.58

* phase 2 reference gating
XG2PNA   g2p     dly2    g2pm    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG2PNB   g2pm    q       vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG2PPA   g2p     dly2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG2PPB   g2p     q       vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR2I1N   r2s     g2p     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2I1P   r2s     g2p     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR2I2N   r2t     r2s     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2I2P   r2t     r2s     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR2I3N   r2c     g2p     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2I3P   r2c     g2p     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR2K1N   r2c     r2t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2K1P   r2c     r2t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2K2N   r2t     r2c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2K2P   r2t     r2c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XR2F1N   d2pb    r2c     vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XR2F1P   d2pb    r2c     vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XR2F2N   d2p     r2t     vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XR2F2P   d2p     r2t     vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58
XG2NNA   g2n     dly2    g2nm    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG2NNB   g2nm    qb      vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG2NPA   g2n     dly2    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XG2NPB   g2n     qb      vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XR2NN    d2n     g2n     vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XR2NP    d2n     g2n     vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

* comparator clock
* latch starts after the delayed phases fall, so a new decision reaches the
* DAC gating only after the reference switches have opened. Started from the
* early phases it changed q 0.6 ns before d1p and d1n fell. The phi1/phi2 NOR
* ends latch before the next phase rises, so it is high only in the gap.
XLENA    gape    p1d     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XLENB    gape    p2d     vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XLEPA    lem     p1d     vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XLEPB    gape    p2d     lem     vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XLPNA    gapi    phi1    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XLPNB    gapi    phi2    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
XLPPA    lpm     phi1    vddd    vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XLPPB    gapi    phi2    lpm     vddd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15  ad=0.487  as=0.487  pd=3.94  ps=3.94
XLNNA    latchb  gape    lnm     vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XLNNB    lnm     gapi    vssd    vssd  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XLNPA    latchb  gape    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XLNPB    latchb  gapi    vddd    vddd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
XLI2N    latch   latchb  vssd    vssd  sky130_fd_pr__nfet_01v8 w=1     l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XLI2P    latch   latchb  vddd    vddd  sky130_fd_pr__pfet_01v8 w=2     l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

.ends phases
