* ------------------------------------------------------------------------------
* comparator.spice -- preamp, StrongARM latch and decision latches
* ------------------------------------------------------------------------------
* The StrongARM and the latches run from vddd so that their switching current
* stays off the analog supply. The preamplifier alone draws from vdda.

.subckt comparator vdda vssa vddd vssd inp inn latch p1e p2e q qb bit1 bit2

* ------------------------------------------------------------------------------
* preamplifier
* ------------------------------------------------------------------------------

* local bias, about 18 uA
XRB     vdda    nbias   vssa            sky130_fd_pr__res_high_po w=0.35 l=56
XMB     nbias   nbias   vssa    vssa    sky130_fd_pr__nfet_01v8 w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* tail, 4x the bias
* At ss_cold the pair leaves the tail only 0.09 V, so it sits at the triode
* edge and the current drops to about 50 uA. Gain and speed still hold.
XMT     tail    nbias   vssa    vssa    sky130_fd_pr__nfet_01v8 w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* input pair, weak inversion, about 20 fF at the gate
XM1     an      inp     tail    vssa    sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XM2     ap      inn     tail    vssa    sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* loads, 16 kohm
XRL1    vdda    an      vssa            sky130_fd_pr__res_high_po w=0.35 l=16.2
XRL2    vdda    ap      vssa            sky130_fd_pr__res_high_po w=0.35 l=16.2

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------

* clocked tail and input pair
XS0     sat     latch   vssd    vssd    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XS1     x1      ap      sat     vssd    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XS2     x2      an      sat     vssd    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* cross-coupled pair
XS3     o1      o2      x1      vssd    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS4     o2      o1      x2      vssd    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS5     o1      o2      vddd    vddd    sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XS6     o2      o1      vddd    vddd    sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset while latch is low
XS7     o1      latch   vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XS8     o2      latch   vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XS9     x1      latch   vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XS10    x2      latch   vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ------------------------------------------------------------------------------
* SR latch, o1 falls for inp above inn
* ------------------------------------------------------------------------------

* Inverters isolate o1 and o2 from the latch. Driving the gates directly loaded
* them by an amount that depends on the held state and gave several mV of
* hysteresis.
XIS1N   set     o1      vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XIS1P   set     o1      vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XIS2N   reset   o2      vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XIS2P   reset   o2      vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* NOR pair
XQNA    q       reset   vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XQNB    q       qb      vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XQPA    qm      reset   vddd    vddd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQPB    q       qb      qm      vddd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQBNA   qb      set     vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XQBNB   qb      q       vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XQBPA   qbm     set     vddd    vddd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XQBPB   qb      q       qbm     vddd    sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* ------------------------------------------------------------------------------
* holding latches
* ------------------------------------------------------------------------------

* bit1, transparent while p2e is high
XH1IN   en2b    p2e     vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH1IP   en2b    p2e     vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XH1TN   q       p2e     h1      vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH1TP   q       en2b    h1      vddd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH1AN   h1b     h1      vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH1AP   h1b     h1      vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XH1ON   bit1    h1b     vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XH1OP   bit1    h1b     vddd    vddd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XH1FN   bit1    en2b    h1      vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH1FP   bit1    p2e     h1      vddd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* bit2, transparent while p1e is high
XH2IN   en1b    p1e     vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH2IP   en1b    p1e     vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XH2TN   q       p1e     h2      vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH2TP   q       en1b    h2      vddd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH2AN   h2b     h2      vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH2AP   h2b     h2      vddd    vddd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XH2ON   bit2    h2b     vssd    vssd    sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26
XH2OP   bit2    h2b     vddd    vddd    sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XH2FN   bit2    en1b    h2      vssd    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XH2FP   bit2    p1e     h2      vddd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* wire loads, estimated
* ------------------------------------------------------------------------------
* Without them the regenerating nodes carry only junction and gate charge, and
* at trtol = 3 ngspice let a decision follow the previous one for inputs up
* to 26 mV at ss_cold.
cwo1    o1      vssd    3f
cwo2    o2      vssd    3f
cwx1    x1      vssd    2f
cwx2    x2      vssd    2f
cwap    ap      vssa    5f
cwan    an      vssa    5f

.ends comparator
