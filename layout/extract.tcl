# ---------------------------------------------------------------------------------------
# extract.tcl  capacitance extraction of the drawn stack
# ---------------------------------------------------------------------------------------

crashbackups stop
drc off
gds read build/layout/stack.gds
load stack
flatten stack_flat
load stack_flat
select top cell
expand

extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
# every wiring capacitance stays
ext2spice cthresh 0
# Parallel devices are merged, as netgen merges them for LVS: the 600 input fingers become
# 12 devices with m = 50, which keeps the whole-circuit runs near the schematic's time.
ext2spice merge aggressive
ext2spice -o build/layout/stack_magic.spice

# Magic writes the .ext file into the folder it runs in
file rename -force stack_flat.ext build/layout/stack_flat.ext
quit -noprompt
