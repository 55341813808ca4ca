set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)}
set cell fdnr4
if {[info exists env(CELL)]} {set cell $env(CELL)}
cd $outdir
load $cell
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "DRC: $why ([llength $boxes])"
    foreach b [lrange $boxes 0 2] {puts "    at $b"}
    incr count [llength $boxes]
}
puts "magic_drc_errors = $count"
quit -noprompt
