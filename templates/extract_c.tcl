# ----------------------------------------------------------------------
# extract_c.tcl  Magic C-only extraction of one kit cell
# ----------------------------------------------------------------------

gds read {GDS}
load {CELL}
select top cell

# extraction without resistance, the capacitance reference
extract all

# netlist with parasitic C
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
