# ------------------------------------------------------------------------------
# check.tcl -- Magic DRC, GDS and extraction of integrator1
# ------------------------------------------------------------------------------
# Runs in build/layout. Both checks work on a flat copy with the top cell's
# labels only, as the sign-off flow does. Magic finds no resistor in a cell
# that holds nothing else.

units internal
drc euclidean on
drc style drc(full)
load integrator1
select top cell
expand
gds write integrator1.gds

# ---------------------------------------------------------------- DRC
flatten -dotoplabels integrator1_flat
load integrator1_flat
select top cell
drc check
drc catchup
set count 0
set file [open integrator1.drc w]
foreach {why boxes} [drc listall why] {
    incr count [llength $boxes]
    puts $file "[llength $boxes] $why"
}
close $file
puts "MAGIC DRC $count"

# ---------------------------------------------------------------- extraction
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice -o integrator1.lvs.spice

ext2spice init
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o integrator1.pex.spice

quit -noprompt
