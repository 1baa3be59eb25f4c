* c1_extracted.spice -- C1 halves as an extraction writes them, for the C1 reader
.subckt integrator1 tap bap tan ban tbp bbp tbn bbn sumn outp vssa
X67 sumn outp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X92 tan ban sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X147 tap bap sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X150 tbp bbp sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
X151 tbn bbn sky130_fd_pr__cap_mim_m3_1 l=20 w=22.21
X23 vssa vssa sky130_fd_pr__cap_mim_m3_1 l=22.21 w=22.21
C1 tap vssa 1.5f
.ends
