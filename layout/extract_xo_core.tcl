# Magic writes an .ext file for every cell into the working folder, so work inside build/pex.
file mkdir build/pex
cd build/pex
gds read ../gds/xo_core.gds
load xo_core
select top cell

# FLAT EXTRACTION
# Every finger stays a device of its own here; spawn-kick merge joins the parallel ones.
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o xo_core.flat.spice
quit -noprompt
