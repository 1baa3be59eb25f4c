* ------------------------------------------------------------------------------
* becnotch.spice -- modulator top level
* ------------------------------------------------------------------------------
.subckt becnotch vdda vssa vddd vssd inp inn vrefp vrefn phi1 phi2 rst
+ cal_short trim_half trim4 trim3 trim2 trim1 trim0 bit1 bit2

xbias   vdda vssa vbp vcasp vcasn vbn vcm_sum bias

xphases vddd vssd phi1 phi2 q qb p1e p1eb p1d p1db p2e p2eb p2d p2db
+       latch d1p d1pb d1n d2p d2pb d2n phases

* summing nodes and OTA gates are joined here
xint    vdda vssa vddd vssd inp inn vrefp vrefn vcm vcm_sum vbn
+       s1p s1n s1p s1n x1p x1n cmfb1 cal_short rst
+       p1e p1eb p1d p1db p2e p2eb p2d p2db d1p d1pb d1n d2p d2pb d2n
+       vbp vcasp vcasn vbn integrator1

xres    vdda vssa vddd vssd x1p x1n vcm vcm_sum vbn
+       s2p s2n s2p s2n x2p x2n cmfb2 rst
+       p1e p1eb p1d p1db p2e p2eb p2d p2db
+       vbp vcasp vcasn vbn resonator

xcmp    vdda vssa vddd vssd x2p x2n latch p1e p2e q qb bit1 bit2 comparator

* current into s1p raises x1, so codes above 16 add a positive input offset
xtrim   vdda vssa vddd vssd vrefp vrefn p1e p1eb p2e p2eb
+       trim4 trim3 trim2 trim1 trim0 trim_half s1p s1n tdump trim_dac

* dump node returns the unused trim current to ground
xmdump  tdump tdump vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends becnotch
