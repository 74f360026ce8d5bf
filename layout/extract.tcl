# Magic extraction of a flattened cell

# read $GDS, flatten cell $CELL, write $OUT with wiring capacitance
crashbackups stop
drc off
gds read $::env(GDS)
load $::env(CELL)
flatten flat
load flat
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o $::env(OUT)
quit -noprompt
