# Carrune LNA core merged extraction

# Find the output folder
if {[info exists env(LAYOUT_OUT)]} {
    cd $env(LAYOUT_OUT)
}
crashbackups stop

# Read the written GDS and flatten it
# A hierarchical extraction puts a whole shared diffusion on one finger, which
# the M= multiplier would then count again, so the netlist comes from a flat copy.
gds read lna_core.gds
cellname rename lna_core lna_core_cells
load lna_core_cells
select top cell
flatten lna_core
load lna_core
select top cell

# Extract capacitance, with parallel fingers merged into M=
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice merge aggressive
ext2spice -o lna_core_merged.spice
puts "extract: wrote lna_core_merged.spice"
quit -noprompt
