set cell isowell
if {[info exists env(CELL)]} {set cell $env(CELL)}
set outdir build/extract
if {[info exists env(EXTRACT_DIR)]} {set outdir $env(EXTRACT_DIR)}
set gds [file normalize build/gds/$cell.gds]
file mkdir $outdir
cd $outdir

# The cell is flattened first. Extracted in its subcell, a transistor gets
# that subcell's own substrate node as its bulk, never the isolated p-well
# drawn around it in the top cell.
drc off
gds read $gds
load $cell
flatten -dotoplabels ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o ${cell}_lvs.spice

ext2spice cthresh 0
ext2spice -o $cell.spice
quit -noprompt
