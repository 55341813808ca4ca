# RULES (um)
set grid 0.005
set tap_width 0.3
set contact_width 0.16
set contact_enclosure 0.07
set metal_overlap 0.05      ;# Metal1 past a contact strip's sides (M1.c1)
set tap_to_diff 0.21        ;# p+ tap to the n+ row, as the kit's guard ring
set iso_active_to_nwell 0.62 ;# NW.d1 and NW.f1, HV active inside ThickGateOx
set ring_width 1.05         ;# the isolbox model's ring (aw = (w - 2.1u)(l - 2.1u))
set nbulay_inset 0.4        ;# nBuLay edge inside the ring's outer edge, as the kit's isolbox cell
set nwell_to_tie 0.24       ;# NW.f, substrate tie outside ThickGateOx
set strap_width 0.2

set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)}
file mkdir $outdir
cd $outdir

# HELPERS
proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

# Rectangles of the given layers in a saved cell, in um
proc read_rects {name layers} {
    set file [open $name.mag]
    set scale 0.01
    set layer ""
    set rects {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {[lsearch $layers $layer] >= 0} {
                lappend rects [list $layer [expr {$x1*$scale}] [expr {$y1*$scale}] \
                                   [expr {$x2*$scale}] [expr {$y2*$scale}]]
            }
        }
    }
    close $file
    return $rects
}

proc extent {rects} {
    set xs {}
    set ys {}
    foreach rect $rects {
        lappend xs [lindex $rect 1] [lindex $rect 3]
        lappend ys [lindex $rect 2] [lindex $rect 4]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Ring of diffusion with a contact strip along its middle; x1 y1 x2 y2 is
# the outer edge of the diffusion. Metal1 overlaps the contact strip by
# metal_overlap on both sides.
proc tap_ring {diff contact x1 y1 x2 y2} {
    global tap_width contact_width metal_overlap
    set inset [expr {($tap_width - $contact_width) / 2.0}]
    foreach {type d} [list $diff 0 metal1 [expr {$inset - $metal_overlap}] $contact $inset] {
        set w [expr {$tap_width - 2 * $d}]
        set a1 [expr {$x1 + $d}]
        set b1 [expr {$y1 + $d}]
        set a2 [expr {$x2 - $d}]
        set b2 [expr {$y2 - $d}]
        paint_box $type $a1 $b1 $a2 [expr {$b1 + $w}]
        paint_box $type $a1 [expr {$b2 - $w}] $a2 $b2
        paint_box $type $a1 $b1 [expr {$a1 + $w}] $b2
        paint_box $type [expr {$a2 - $w}] $b1 $a2 $b2
    }
}

proc label_at {name layer x y index} {
    box values [snap [expr {$x - 0.05}]]um [snap [expr {$y - 0.05}]]um \
        [snap [expr {$x + 0.05}]]um [snap [expr {$y + 0.05}]]um
    label $name c $layer
    port make $index
}

# STACK
# m1a over m1b, each 2 um as two fingers of 1 um, l = 3 um, as in cccfa.
# The four fingers share one row: s, m1b, mid, m1a, d, m1a, mid, m1b, s.
file delete -force isowell.mag
load isowell -silent
box values 0 0 0 0
sg13g2::sg13_hv_nmos_draw [dict merge [sg13g2::sg13_hv_nmos_defaults] \
    [list w 1 l 3 nf 4 m 1 guard 0 conn_gates 1 topc 1 botc 0 viagate 0 doports 0]]
save isowell

set columns {}
foreach rect [read_rects isowell hvndiffc] {
    lappend columns [expr {([lindex $rect 1] + [lindex $rect 3]) / 2.0}]
}
set columns [lsort -real $columns]
if {[llength $columns] != 5} {error "expected 5 contact columns, found [llength $columns]"}
lassign [extent [read_rects isowell {hvndiff hvndiffc hvnmos}]] ax1 ay1 ax2 ay2
lassign [extent [read_rects isowell metal2]] - m2y1 - m2y2
lassign [extent [read_rects isowell polycont]] - py1 - py2

# WELL TAPS
# A p+ strip at each end of the row, strapped on Metal1 to the outer
# source columns, ties the isolated p-well to s
set tap_x1 [expr {$ax1 - $tap_to_diff - $tap_width}]
set tap_x2 [expr {$ax2 + $tap_to_diff + $tap_width}]
set inset [expr {($tap_width - $contact_width) / 2.0}]
foreach {x side} [list $tap_x1 1 $tap_x2 -1] {
    set inner [expr {$x + $tap_width * $side}]
    paint_box hvpsd $x $ay1 $inner $ay2
    paint_box hvpsc [expr {$x + $inset * $side}] [expr {$ay1 + $contact_enclosure}] \
        [expr {$inner - $inset * $side}] [expr {$ay2 - $contact_enclosure}]
}
foreach {x column} [list [expr {$tap_x1 + $inset - $metal_overlap}] [lindex $columns 0] \
                         [expr {$tap_x2 - $inset + $metal_overlap}] [lindex $columns 4]] {
    paint_box metal1 $x [expr {$ay1 + $contact_enclosure}] $column [expr {$ay2 - $contact_enclosure}]
}

# STRAPS
# Metal2 below the row joins the two mid columns, and Metal2 above the row
# joins the two s columns over the Metal1 gate strap.
set half [expr {$strap_width / 2.0}]
set low_y [expr {$m2y1 - 0.21}]
set high_y [expr {$m2y2 + 0.21}]
foreach index {1 3} {
    set x [lindex $columns $index]
    paint_box metal2 [expr {$x - $half}] [expr {$low_y - $strap_width}] [expr {$x + $half}] $m2y1
}
paint_box metal2 [expr {[lindex $columns 1] - $half}] [expr {$low_y - $strap_width}] \
    [expr {[lindex $columns 3] + $half}] $low_y
foreach index {0 4} {
    set x [lindex $columns $index]
    paint_box metal2 [expr {$x - $half}] $m2y2 [expr {$x + $half}] [expr {$high_y + $strap_width}]
}
paint_box metal2 [expr {[lindex $columns 0] - $half}] $high_y \
    [expr {[lindex $columns 4] + $half}] [expr {$high_y + $strap_width}]

# ISOLATED WELL
# The hole in the NWell ring is the isolated p-well. nBuLay runs under the
# hole and under the ring up to nbulay_inset from its outer edge.
set hole_x1 [expr {$tap_x1 - $iso_active_to_nwell}]
set hole_x2 [expr {$tap_x2 + $iso_active_to_nwell}]
set hole_y1 [expr {$ay1 - $iso_active_to_nwell}]
set hole_y2 [expr {$ay2 + $iso_active_to_nwell}]
set well_x1 [expr {$hole_x1 - $ring_width}]
set well_x2 [expr {$hole_x2 + $ring_width}]
set well_y1 [expr {$hole_y1 - $ring_width}]
set well_y2 [expr {$hole_y2 + $ring_width}]
paint_box nwell $well_x1 $well_y1 $well_x2 $hole_y1
paint_box nwell $well_x1 $hole_y2 $well_x2 $well_y2
paint_box nwell $well_x1 $well_y1 $hole_x1 $well_y2
paint_box nwell $hole_x2 $well_y1 $well_x2 $well_y2
paint_box dnwell [expr {$well_x1 + $nbulay_inset}] [expr {$well_y1 + $nbulay_inset}] \
    [expr {$well_x2 - $nbulay_inset}] [expr {$well_y2 - $nbulay_inset}]

set ring_in [expr {($ring_width - $tap_width) / 2.0}]
tap_ring nsd nsc [expr {$hole_x1 - $ring_in - $tap_width}] [expr {$hole_y1 - $ring_in - $tap_width}] \
    [expr {$hole_x2 + $ring_in + $tap_width}] [expr {$hole_y2 + $ring_in + $tap_width}]

# SUBSTRATE TIE
set tie_x1 [expr {$well_x1 - $nwell_to_tie - $tap_width}]
set tie_y1 [expr {$well_y1 - $nwell_to_tie - $tap_width}]
set tie_x2 [expr {$well_x2 + $nwell_to_tie + $tap_width}]
set tie_y2 [expr {$well_y2 + $nwell_to_tie + $tap_width}]
tap_ring psd psc $tie_x1 $tie_y1 $tie_x2 $tie_y2

# LABELS
set mid_y [expr {($ay1 + $ay2) / 2.0}]
label_at d metal1 [lindex $columns 2] $mid_y 1
label_at g metal1 [expr {([lindex $columns 1] + [lindex $columns 2]) / 2.0}] [expr {($py1 + $py2) / 2.0}] 2
label_at s metal1 [expr {$tap_x1 + $tap_width / 2.0}] $mid_y 3
label_at vdd metal1 [expr {$hole_x1 - $ring_in - $tap_width / 2.0}] $mid_y 4
label_at vss metal1 [expr {$tie_x1 + $tap_width / 2.0}] $mid_y 5

# OUTPUT
set hole_w [expr {$hole_x2 - $hole_x1}]
set hole_l [expr {$hole_y2 - $hole_y1}]
set box_w [expr {$well_x2 - $well_x1}]
set box_l [expr {$well_y2 - $well_y1}]
puts [format "isowell hole %.3f x %.3f um (%.2f um2), ring outer %.3f x %.3f um (%.2f um2)" \
          $hole_w $hole_l [expr {$hole_w * $hole_l}] $box_w $box_l [expr {$box_w * $box_l}]]
puts [format "isowell cell %.3f x %.3f um" [expr {$tie_x2 - $tie_x1}] [expr {$tie_y2 - $tie_y1}]]
save isowell
gds write isowell_magic.gds
quit -noprompt
