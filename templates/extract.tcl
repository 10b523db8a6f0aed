# ----------------------------------------------------------------------
# extract.tcl  Magic RC extraction of one kit cell
# ----------------------------------------------------------------------

gds read {GDS}
load {CELL}
select top cell

# extraction with resistance
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# netlist with parasitic R and C
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice
quit -noprompt
