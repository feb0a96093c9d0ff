# Magic writes an .ext file for every cell into the working folder, so work inside build/pex.
file mkdir build/pex
cd build/pex
gds read ../gds/xo_core.gds
load xo_core

# FLAT COPY
# Wire resistance is extracted on a flat copy of the cell.
flatten xo_core_flat
load xo_core_flat
select top cell

# EXTRACTION WITH WIRE RESISTANCE
# Every finger stays a device of its own here; spawn-kick merge joins the parallel ones
# and ties the pieces of net at their terminals.
extract do local
extresist simplify off
extract all
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o xo_core.flat.spice
quit -noprompt
