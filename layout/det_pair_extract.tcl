# Carrune detector pair merged extraction

# Find the output folder
if {[info exists env(LAYOUT_OUT)]} {
    cd $env(LAYOUT_OUT)
}
crashbackups stop

# Read the written GDS and flatten it
# A hierarchical extraction puts a whole shared diffusion on one finger, which
# the M= multiplier would then count again, so the netlist comes from a flat copy.
gds read det_pair.gds
cellname rename det_pair det_pair_cells
load det_pair_cells
select top cell
flatten det_pair
load det_pair
select top cell

# Extract capacitance, with parallel fingers and tap units merged into M=
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o det_pair_merged.spice
puts "extract: wrote det_pair_merged.spice"
quit -noprompt
