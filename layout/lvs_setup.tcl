# ------------------------------------------------------------------------------
# lvs_setup.tcl -- netgen setup for integrator1, the kit's plus one equate
# ------------------------------------------------------------------------------
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Magic extracts the 0.35 um high-resistance poly under its width-coded name,
# which carries no w, so w is left out of the comparison.
equate classes "-circuit1 sky130_fd_pr__res_high_po_0p35" "-circuit2 sky130_fd_pr__res_high_po"
property "-circuit2 sky130_fd_pr__res_high_po" delete w
