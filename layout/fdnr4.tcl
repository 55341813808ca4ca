# SIZES
# Mirrors cells/fdnr4.spice and cells/cccfa.spice. Widths, lengths and finger
# counts are Tcl expressions in the cell parameters k, kw and lz, as in the
# subcircuit; a device of ng fingers is drawn as ng devices of w/ng.

set cccfa_params {
    xcell1 {k 0.9603 kw 2.25 lz 32}
    xcell2 {k 1.8 kw 0.5 lz 16}
}

set cccfa_devices {
    mbna   n ib    ib  sbn   vss {$k*4*2}      2          {2*ceil($k*4/8)}
    mbnb   n sbn   ib  vss   vss {$k*4*2}      2          {2*ceil($k*4/8)}
    mbp1a  n pb    ib  sbp1  vss {$k*4*2}      2          {2*ceil($k*4/8)}
    mbp1b  n sbp1  ib  vss   vss {$k*4*2}      2          {2*ceil($k*4/8)}
    mbpa   p pb    pb  sbp   vdd {$k*8*2}      2          {2*ceil($k*8/8)}
    mbpb   p sbp   pb  vdd   vdd {$k*8*2}      2          {2*ceil($k*8/8)}
    m1a    n vdd   y   s1    n1  {$k*1*2}      3          {2*ceil($k*1/8)}
    m1b    n s1    y   n1    n1  {$k*1*2}      3          {2*ceil($k*1/8)}
    m1sa   n n1    ib  s1s   vss {$k*4*2}      2          {2*ceil($k*4/8)}
    m1sb   n s1s   ib  vss   vss {$k*4*2}      2          {2*ceil($k*4/8)}
    m3a    p vss   y   s3    p1  {$k*6.9*2}    3          {4*ceil($k*6.9/16)}
    m3b    p s3    y   p1    p1  {$k*6.9*2}    3          {4*ceil($k*6.9/16)}
    m3sa   p p1    pb  s3s   vdd {$k*8*2}      2          {2*ceil($k*8/8)}
    m3sb   p s3s   pb  vdd   vdd {$k*8*2}      2          {2*ceil($k*8/8)}
    m2a    n dp    p1  s2    x   {$k*1*2}      3          {2*ceil($k*1/8)}
    m2b    n s2    p1  x     x   {$k*1*2}      3          {2*ceil($k*1/8)}
    m4a    p dn    n1  s4    x   {$k*6.9*2}    3          {4*ceil($k*6.9/16)}
    m4b    p s4    n1  x     x   {$k*6.9*2}    3          {4*ceil($k*6.9/16)}
    mpci   p dp    vcp api   vdd {$k*4}        1          {ceil($k*4/8)}
    mpia   p api   dp  spi   vdd {$k*$lz*0.25} {$lz*0.25} {ceil($k*$lz*0.25/8)}
    mpib   p spi   dp  vdd   vdd {$k*$lz*0.25} {$lz*0.25} {ceil($k*$lz*0.25/8)}
    mpoa   p cp    dp  spo   vdd {$k*$lz*0.25} {$lz*0.25} {ceil($k*$lz*0.25/8)}
    mpob   p spo   dp  vdd   vdd {$k*$lz*0.25} {$lz*0.25} {ceil($k*$lz*0.25/8)}
    mpc    p z     vcp cp    vdd {$k*4}        1          {ceil($k*4/8)}
    mnci   n dn    vcn ani   vss {$k*2}        1          {ceil($k*2/8)}
    mnia   n ani   dn  sni1  vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnib   n sni1  dn  sni2  vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnic   n sni2  dn  sni3  vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnid   n sni3  dn  vss   vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnoa   n cn    dn  sno1  vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnob   n sno1  dn  sno2  vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnoc   n sno2  dn  sno3  vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnod   n sno3  dn  vss   vss {$k*$lz*0.5}  {$lz*0.25} {ceil($k*$lz*0.5/8)}
    mnc    n z     vcn cn    vss {$k*2}        1          {ceil($k*2/8)}
    mcns   p vcn   pb  vdd   vdd {$k*2}        2          {ceil($k*2/8)}
    mcna   n vcn   vcn scn1  vss {$k*0.6}      10         {ceil($k*0.6/8)}
    mcnb   n scn1  vcn scn2  vss {$k*0.6}      10         {ceil($k*0.6/8)}
    mcnc   n scn2  vcn scn3  vss {$k*0.6}      10         {ceil($k*0.6/8)}
    mcnd   n scn3  vcn vss   vss {$k*0.6}      10         {ceil($k*0.6/8)}
    mcps   n vcp   ib  vss   vss {$k*1}        2          {ceil($k*1/8)}
    mcpa   p vcp   vcp scp   vdd {$k*0.6}      8          {ceil($k*0.6/8)}
    mcpb   p scp   vcp vdd   vdd {$k*0.6}      8          {ceil($k*0.6/8)}
    mwbna  n ibw   ibw swbn  vss {$kw*4*2}     2          {2*ceil($kw*4/8)}
    mwbnb  n swbn  ibw vss   vss {$kw*4*2}     2          {2*ceil($kw*4/8)}
    mwbp1a n pbw   ibw swbp1 vss {$kw*4*2}     2          {2*ceil($kw*4/8)}
    mwbp1b n swbp1 ibw vss   vss {$kw*4*2}     2          {2*ceil($kw*4/8)}
    mwbpa  p pbw   pbw swbp  vdd {$kw*8*2}     2          {2*ceil($kw*8/8)}
    mwbpb  p swbp  pbw vdd   vdd {$kw*8*2}     2          {2*ceil($kw*8/8)}
    mw1a   n vdd   z   sw1   n1w {$kw*1*2}     3          {2*ceil($kw*1/8)}
    mw1b   n sw1   z   n1w   n1w {$kw*1*2}     3          {2*ceil($kw*1/8)}
    mw1sa  n n1w   ibw sw1s  vss {$kw*4*2}     2          {2*ceil($kw*4/8)}
    mw1sb  n sw1s  ibw vss   vss {$kw*4*2}     2          {2*ceil($kw*4/8)}
    mw3a   p vss   z   sw3   p1w {$kw*6.9*2}   3          {4*ceil($kw*6.9/16)}
    mw3b   p sw3   z   p1w   p1w {$kw*6.9*2}   3          {4*ceil($kw*6.9/16)}
    mw3sa  p p1w   pbw sw3s  vdd {$kw*8*2}     2          {2*ceil($kw*8/8)}
    mw3sb  p sw3s  pbw vdd   vdd {$kw*8*2}     2          {2*ceil($kw*8/8)}
    mw2a   n vdd   p1w sw2   w   {$kw*1*2}     3          {2*ceil($kw*1/8)}
    mw2b   n sw2   p1w w     w   {$kw*1*2}     3          {2*ceil($kw*1/8)}
    mw4a   p vss   n1w sw4   w   {$kw*6.9*2}   3          {4*ceil($kw*6.9/16)}
    mw4b   p sw4   n1w w     w   {$kw*6.9*2}   3          {4*ceil($kw*6.9/16)}
}

# Ports of the two instances: y x z w ib ibw vdd vss
set cccfa_ports {y x z w ib ibw vdd vss}
set cccfa_nets {
    xcell1 {y1 a z1 w1 ib1 ibw1 vdd vss}
    xcell2 {vcm w1 z2 y1 ib2 ibw2 vdd vss}
}

# Lead resistors (rhigh: plus minus bulk, w, l) and MIM arrays (top, bottom,
# schematic w and l, units a side)
set resistors {
    xrc1 z1 t1 vss 2 10.0
    xrc2 z2 t2 vss 2 10.0
}
set capacitors {
    xc1 t1 vss 182.32 182.32 7
    xc2 t2 vss 182.32 182.32 7
}

set ports {a vcm ib1 ib2 ibw1 ibw2 vdd vss}

# PLACEMENT
# Each cccfa is folded into four bands, listed bottom to top. A band holds an
# NMOS row, a channel of Metal4 tracks and a PMOS row. Cell 1 lies left of the
# centre line and cell 2 right of it, and both lists read left to right, so
# the stages that share y1 and w1 face each other across the centre: cell 1's
# input followers and cell 2's W buffer in band 1, cell 1's W buffer and
# cell 2's X pair in band 2. Each Z node sits in one band with its mirror
# outputs, its W followers and its lead resistor.
# A name in brackets is a dummy of that device's size, tied off to vss or vdd.
# The series halves of the Z mirrors and of the translinear devices sit in
# common-centroid order between dummies (input, output, output, input, and
# for the four-device NMOS mirror the same pattern twice over).
# A group in braces is one follower stack in its own isolated p-well, whose
# net is the devices' bulk; its dummies are tied to that net.
set floorplan {
    xcell1 {
        {n {[mnia] mnia mnoa mnob mnib mnic mnoc mnod mnid [mnid]}
         p {mcns mcpa mcpb [mpia] mpia mpoa mpob mpib [mpib]}}
        {n {m1sa m1sb {[m2a] m2a m2b [m2b]} {[m1a] m1a m1b [m1b]}}
         p {m3sa m3sb [m4a] m4a m3a m3b m4b [m4b]}}
        {n {mw1sa mw1sb mnci mnc xrc1 {[mw1a] mw1a mw1b [mw1b]} {[mw2a] mw2a mw2b [mw2b]}}
         p {mpci mpc [mw3a] mw3a mw4a mw4b mw3b [mw3b]}}
        {n {mcps mbna mbnb mbp1a mbp1b mcna mcnb mcnc mcnd mwbna mwbnb mwbp1a mwbp1b}
         p {mbpa mbpb mwbpa mwbpb mw3sa mw3sb}}
    }
    xcell2 {
        {n {[mnia] mnia mnoa mnob mnib mnic mnoc mnod mnid [mnid] mcna mcnb mcnc mcnd}
         p {[mpia] mpia mpoa mpob mpib [mpib] mcns mcpa mcpb}}
        {n {{[mw2a] mw2a mw2b [mw2b]} {[mw1a] mw1a mw1b [mw1b]} xrc2 mnc mnci mw1sa mw1sb}
         p {[mw3a] mw3a mw4b mw4a mw3b [mw3b] mpc mpci}}
        {n {{[m2a] m2a m2b [m2b]} {[m1a] m1a m1b [m1b]} m1sa m1sb}
         p {[m3a] m3a m4b m4a m3b [m3b] m3sa m3sb}}
        {n {mcps mbna mbnb mbp1a mbp1b mwbna mwbnb mwbp1a mwbp1b}
         p {mbpa mbpb mwbpa mwbpb mw3sa mw3sb}}
    }
}

# GRID AND RULES (um)
set grid 0.005
set gap_n 1.2          ;# guard ring to guard ring in the NMOS row
set gap_p 2.4          ;# between PMOS wells, which sit on different nets
set gap_p_shared 0.0   ;# between PMOS on one bulk net, whose wells merge
set track_pitch 0.8
set track_width 0.3
set strap_width 0.2
set via_size 0.2
set row_margin 1.5     ;# device rows to the nearest track
set lower_gap 1.0      ;# highest NMOS pin to a quiet net's lower track
set mim_margin 8.0     ;# rows and channel to a MIM array
set band_gap 4.0       ;# PMOS row of one band to the NMOS row of the next
set centre_gap 4.0     ;# cell 1's rows to cell 2's
set spine_margin 3.0   ;# rows to the nearest spine
set quiet_nets {w1 y1 z1 z2}
set quiet_keepout 2    ;# free track slots each side of a quiet net's track
set track_end_gap 1.5  ;# between two tracks in one slot

# Isolated p-wells, as layout/isowell.tcl
set well_gap 1.25           ;# between devices in a well, for their Metal2 pads (M2.b)
set tap_width 0.3
set contact_width 0.16
set contact_enclosure 0.07
set metal_overlap 0.05      ;# Metal1 past a contact strip's sides (M1.c1)
set tap_to_diff 0.21
set iso_active_to_nwell 0.62 ;# NW.d1 and NW.f1, HV active inside ThickGateOx
set ring_width 1.05         ;# the isolbox model's ring (aw = (w - 2.1u)(l - 2.1u))
set nbulay_inset 0.4
set nwell_to_tie 0.24       ;# NW.f, substrate tie outside ThickGateOx

set outdir build/layout
if {[info exists env(LAYOUT_DIR)]} {set outdir $env(LAYOUT_DIR)}
file mkdir $outdir
cd $outdir
file delete {*}[glob -nocomplain *.mag]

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

# Rectangle of the given size centred on a point
proc paint_at {layer x y width height} {
    paint_box $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# Reads a generated cell: bounding box of its shapes, the FIXED_BBOX that
# getcell aligns to, every label and every rectangle of the given layers.
proc read_mag {name layers} {
    set file [open $name.mag]
    set scale 0.01
    set layer ""
    set info [dict create rects {} labels {}]
    set xs {}
    set ys {}
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            if {$layer == "checkpaint"} continue
            set r [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
            lappend xs [lindex $r 0] [lindex $r 2]
            lappend ys [lindex $r 1] [lindex $r 3]
            if {[lsearch $layers $layer] >= 0} {dict lappend info rects [list $layer {*}$r]}
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> lt x y text]} {
            dict lappend info labels [list $text [expr {$x*$scale}] [expr {$y*$scale}]]
        } elseif {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict set info fixed [list [expr {$x1*$scale}] [expr {$y1*$scale}] [expr {$x2*$scale}] [expr {$y2*$scale}]]
        }
    }
    close $file
    dict set info bbox [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                            [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
    if {![dict exists $info fixed]} {dict set info fixed [dict get $info bbox]}
    return $info
}

proc label_point {info text} {
    foreach label [dict get $info labels] {
        if {[lindex $label 0] == $text} {return [lrange $label 1 2]}
    }
    error "no label $text"
}

# Centre of the leftmost rectangle of a layer (the left side of a guard ring),
# or with side 1 of the rightmost
proc leftmost {info layer {side -1}} {
    set best ""
    foreach rect [dict get $info rects] {
        if {[lindex $rect 0] != $layer} continue
        if {$best == "" || $side * ([lindex $rect 3] - [lindex $best 3]) > 0} {set best $rect}
    }
    return [list [expr {([lindex $best 1] + [lindex $best 3]) / 2.0}] \
                 [expr {([lindex $best 2] + [lindex $best 4]) / 2.0}]]
}

# DEVICE CELLS
# One generated cell for each kind and size; the pins are the points where
# a strap meets the device: drain, gate (top contact in the NMOS row, bottom
# in the PMOS row), source and the left side of the guard ring. A device in
# an isolated p-well has no ring of its own.
set devcells [dict create]

proc device_cell {kind w l {guard 1}} {
    global devcells
    set prefix [expr {$guard ? $kind : "${kind}i"}]
    set name [string map {. p} "${prefix}_w[format %.3f $w]_l[format %.3f $l]"]
    if {[dict exists $devcells $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    if {$kind == "n"} {
        set type sg13_hv_nmos
        set tap hvpsubdiffcont
        set diff {hvndiff hvndiffc}
    } else {
        set type sg13_hv_pmos
        set tap hvnsubdiffcont
        set diff {hvpdiff hvpdiffc}
    }
    set params [dict merge [sg13g2::${type}_defaults] [list w $w l $l nf 1 m 1 guard $guard]]
    sg13g2::${type}_draw $params
    save $name
    set info [read_mag $name [list $tap]]

    # A narrow device's contact columns hold too little Metal1 for M1.d:
    # widen each one 0.1 um outward, where the gate contact is far
    foreach terminal {D S} {
        lassign [label_point $info $terminal] lx ly
        set side [expr {$lx < 0 ? -1 : 1}]
        paint_box metal1 [expr {$lx + 0.05 * $side}] [expr {$ly - 0.15}] [expr {$lx + 0.25 * $side}] [expr {$ly + 0.15}]
    }
    save $name
    set info [read_mag $name [list $tap {*}$diff]]
    lassign [label_point $info G] gx gy
    if {$kind == "p"} {set gy [expr {-abs($gy)}]}
    lassign [label_point $info D] dx dy
    lassign [label_point $info S] sx sy
    set out_d [expr {$dx < $sx ? -1 : 1}]
    set pins [list D [list $dx $dy $out_d] G [list $gx $gy 0] S [list $sx $sy [expr {-$out_d}]]]
    if {$guard} {
        lappend pins B [list {*}[leftmost $info $tap] 0]
        dict set info ring_right [leftmost $info $tap 1]
    }
    dict set info pins $pins
    dict set info diffusion [extent [dict get $info rects] $diff]
    dict set devcells $name $info
    return $name
}

proc extent {rects layers} {
    set xs {}
    set ys {}
    foreach rect $rects {
        if {[lsearch $layers [lindex $rect 0]] < 0} continue
        lappend xs [lindex $rect 1] [lindex $rect 3]
        lappend ys [lindex $rect 2] [lindex $rect 4]
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                 [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc resistor_cell {w l} {
    global devcells
    set name [string map {. p} "rhigh_w[format %.3f $w]_l[format %.3f $l]"]
    if {[dict exists $devcells $name]} {return $name}
    load $name -silent
    box values 0 0 0 0
    # No guard ring of its own: its pSD would merge with the ring's and fail
    # Rhi.b once nSD is added. The NMOS rings beside it tie the substrate.
    set params [dict merge [sg13g2::rhigh_defaults] [list w $w l $l m 1 nx 1 bar 0 guard 0]]
    sg13g2::rhigh_draw $params
    save $name
    set info [read_mag $name {}]
    lassign [label_point $info R1] x1 y1
    lassign [label_point $info R2] x2 y2
    set offset [expr {$w / 2.0 - 0.3}]
    dict set info pins [list P [list [expr {$x1 + $offset}] $y1 0] \
                             N [list [expr {$x2 - $offset}] $y2 0]]
    dict set devcells $name $info
    return $name
}

# NETLIST OF THE DRAWN DEVICES
# Each entry: instance name, cell, {pin net ...}

proc expand_cell {inst} {
    global cccfa_params cccfa_devices cccfa_ports cccfa_nets floorplan res_devices
    set params [dict get $cccfa_params $inst]
    set k [dict get $params k]
    set kw [dict get $params kw]
    set lz [dict get $params lz]
    set netmap [dict create]
    foreach port $cccfa_ports net [dict get $cccfa_nets $inst] {dict set netmap $port $net}
    set devices [dict create]
    foreach {name kind d g s b w l ng} $cccfa_devices {
        set nets {}
        foreach net [list $d $g $s $b] {
            if {[dict exists $netmap $net]} {
                lappend nets [dict get $netmap $net]
            } else {
                lappend nets "${inst}_$net"
            }
        }
        set ng [expr int($ng)]
        dict set devices $name [list $kind [expr [subst $w]] [expr [subst $l]] $ng $nets]
    }
    set bands {}
    set placed [dict create]
    foreach band [dict get $floorplan $inst] {
        set rows {}
        foreach side {n p} {
            set row {}
            foreach item [dict get $band $side] {
                if {[llength $item] > 1} {
                    set well ""
                    foreach member $item {
                        if {[regexp {^\[} $member]} continue
                        set bulk [lindex [dict get $devices $member] 4 3]
                        if {$well != "" && $bulk != $well} {error "$inst: $item has bulks $well and $bulk"}
                        set well $bulk
                        dict set placed $member 1
                    }
                    set group {}
                    foreach member $item {
                        lappend group {*}[place_items $inst $devices $member $well 0]
                    }
                    lappend row [list well $well $group]
                    continue
                }
                if {[dict exists $res_devices $item]} {
                    lappend row [dict get $res_devices $item]
                    continue
                }
                lappend row {*}[place_items $inst $devices $item "" 1]
                dict set placed $item 1
            }
            lappend rows $row
        }
        lappend bands $rows
    }
    foreach name [dict keys $devices] {
        if {![dict exists $placed $name]} {error "$inst: $name is not placed"}
    }
    return $bands
}

# The fingers of one table entry, or a dummy of its size; a dummy is tied to
# the well net in an isolated p-well, else to its rail
proc place_items {inst devices item well guard} {
    set items {}
    if {[regexp {^\[(\S+)\]$} $item -> ref]} {
        lassign [dict get $devices $ref] kind w l ng
        set tie [expr {$well != "" ? $well : ($kind == "n" ? "vss" : "vdd")}]
        set cell [device_cell $kind [expr {$w / $ng}] $l $guard]
        set pins [list D $tie G $tie S $tie]
        if {$guard} {lappend pins B $tie}
        return [list [list "${inst}_dummy_$ref" $cell $pins]]
    }
    lassign [dict get $devices $item] kind w l ng nets
    lassign $nets d g s b
    set cell [device_cell $kind [expr {$w / $ng}] $l $guard]
    for {set finger 0} {$finger < $ng} {incr finger} {
        set pins [list D $d G $g S $s]
        if {$guard} {lappend pins B $b}
        lappend items [list "${inst}_${item}_$finger" $cell $pins]
    }
    return $items
}

set res_devices [dict create]
foreach {name plus minus bulk w l} $resistors {
    dict set res_devices $name [list $name [resistor_cell $w $l] [list P $plus N $minus]]
}
set cell_bands [dict create]
foreach inst [dict keys $cccfa_params] {
    dict set cell_bands $inst [expand_cell $inst]
}
set band_count [llength [dict get $cell_bands xcell1]]

# Generated MIM array of units x units equal squares of total area w l.
# The generator joins the bottom plates within each column, and a Metal5 bar
# 0.6 um above the plates (M5.f) joins the columns. The top plates are joined
# on TopMetal2, one via on each plate and a strap along each row into a bar
# on either side. TopMetal1 is not used between plates: Magic's MIM.e check
# flags the generator's own TopMetal1 connectors.
proc mim_cell {w l units} {
    global devcells
    set unit [expr {floor(sqrt($w * $l / ($units * $units)) / 0.005 + 0.5) * 0.005}]
    set cell [string map {. p} "cmim_[format %.3f $unit]_x$units"]
    if {[dict exists $devcells $cell]} {return $cell}
    load $cell -silent
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [list w $unit l $unit nx $units ny $units tconnect 0 bconnect 1]]
    save $cell
    set info [read_mag $cell {metal5 mimcapcontact}]
    lassign [dict get $info bbox] bx1 by1 bx2 by2

    set m5_top -1e9
    set m5_left 1e9
    set m5_right -1e9
    foreach rect [dict get $info rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer == "metal5" && $x2 - $x1 > 5.0} {
            set m5_top [expr {max($m5_top, $y2)}]
            set m5_left [expr {min($m5_left, $x1)}]
            set m5_right [expr {max($m5_right, $x2)}]
        }
    }
    set tab_x {}
    set bar_y1 [expr {$m5_top + 0.9}]
    foreach rect [dict get $info rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer == "metal5" && $y2 > $m5_top} {
            lappend tab_x $x1 $x2
            paint_box metal5 $x1 [expr {$y2 - 0.1}] $x2 $bar_y1
        }
    }
    if {$tab_x != {}} {
        paint_box metal5 [tcl::mathfunc::min {*}$tab_x] $bar_y1 [tcl::mathfunc::max {*}$tab_x] [expr {$bar_y1 + 1.0}]
    }

    set rows {}
    foreach rect [dict get $info rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer != "mimcapcontact"} continue
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        paint_at via6 $x $y 2.0 2.0
        if {[lsearch $rows $y] < 0} {lappend rows $y}
    }
    set left [expr {$bx1 - 3.0}]
    set right [expr {$bx2 + 3.0}]
    foreach y $rows {
        paint_box metal7 [expr {$left - 1.5}] [expr {$y - 1.5}] [expr {$right + 1.5}] [expr {$y + 1.5}]
    }
    set low [expr {[tcl::mathfunc::min {*}$rows] - 1.5}]
    set high [expr {[tcl::mathfunc::max {*}$rows] + 1.5}]
    paint_box metal7 [expr {$left - 1.5}] $low [expr {$left + 1.5}] $high
    paint_box metal7 [expr {$right - 1.5}] $low [expr {$right + 1.5}] $high
    save $cell

    set info [read_mag $cell {}]
    dict set info sides [list $left $right $low $high]
    dict set info plate [list $m5_left $m5_right]
    dict set devcells $cell $info
    return $cell
}

foreach {name top bottom w l units} $capacitors {
    mim_cell $w $l $units
}

# Ring of diffusion with a contact strip along its middle; x1 y1 x2 y2 is
# the outer edge of the diffusion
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

# A well tap as tall as a narrow finger is widened to pSD's minimum area (pSD.k)
proc well_tap_width {height} {
    global tap_width
    return [expr {max($tap_width, ceil(0.26 / $height / 0.01) * 0.01)}]
}

# Margins of an isolated p-well from its outer tie to the devices' diffusion
proc well_margins {height} {
    global tap_width nwell_to_tie ring_width iso_active_to_nwell tap_to_diff
    set y [expr {$tap_width + $nwell_to_tie + $ring_width + $iso_active_to_nwell}]
    return [list [expr {$y + [well_tap_width $height] + $tap_to_diff}] $y]
}

# Size of a row element: a device cell, or a well of equal devices
proc element_size {element} {
    global devcells well_gap
    if {[lindex $element 0] == "well"} {
        set items [lindex $element 2]
        lassign [dict get [dict get $devcells [lindex $items 0 1]] diffusion] dx1 dy1 dx2 dy2
        lassign [well_margins [expr {$dy2 - $dy1}]] mx my
        set count [llength $items]
        return [list [expr {2 * $mx + $count * ($dx2 - $dx1) + ($count - 1) * $well_gap}] \
                     [expr {2 * $my + $dy2 - $dy1}]]
    }
    lassign [dict get [dict get $devcells [lindex $element 1]] bbox] bx1 by1 bx2 by2
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

# Places one follower stack in its own isolated p-well with its lower-left
# corner (the outer edge of the substrate tie) at x0 y0, in the NMOS row.
# The p+ taps at the row's ends are joined on Metal1 to the dummies' outer
# columns, which carry the well net. Returns the straps.
set wells {}
proc place_well {net items x0 y0} {
    global devcells well_gap tap_width contact_width contact_enclosure metal_overlap tap_to_diff \
        iso_active_to_nwell ring_width nbulay_inset nwell_to_tie wells
    set cell [lindex $items 0 1]
    set info [dict get $devcells $cell]
    lassign [dict get $info diffusion] dx1 dy1 dx2 dy2
    lassign [dict get $info fixed] fx1 fy1
    lassign [well_margins [expr {$dy2 - $dy1}]] mx my
    set well_tap [well_tap_width [expr {$dy2 - $dy1}]]
    set straps {}
    set columns {}
    set xa [expr {$x0 + $mx}]
    set ya [expr {$y0 + $my}]
    set yb [expr {$ya + $dy2 - $dy1}]
    set x $xa
    foreach device $items {
        lassign $device inst item_cell pins
        if {$item_cell != $cell} {error "$inst: devices of one well differ in size"}
        set cx [expr {$x - $dx1}]
        set cy [expr {$ya - $dy1}]
        box position [snap [expr {$cx + $fx1}]]um [snap [expr {$cy + $fy1}]]um
        getcell $cell
        identify $inst
        foreach {pin pin_net} $pins {
            lassign [dict get [dict get $info pins] $pin] px py side
            lappend straps [list $pin_net [snap [expr {$cx + $px}]] [snap [expr {$cy + $py}]] $pin $side]
            if {$pin != "G"} {lappend columns [snap [expr {$cx + $px}]]}
        }
        set x [expr {$x + $dx2 - $dx1 + $well_gap}]
    }
    set xb [expr {$x - $well_gap}]

    # WELL TAPS
    set inset [expr {($tap_width - $contact_width) / 2.0}]
    set tap_x1 [expr {$xa - $tap_to_diff - $well_tap}]
    set tap_x2 [expr {$xb + $tap_to_diff + $well_tap}]
    foreach {tx side column} [list $tap_x1 1 [tcl::mathfunc::min {*}$columns] \
                                   $tap_x2 -1 [tcl::mathfunc::max {*}$columns]] {
        set inner [expr {$tx + $well_tap * $side}]
        paint_box hvpsd $tx $ya $inner $yb
        paint_box hvpsc [expr {$tx + $inset * $side}] [expr {$ya + $contact_enclosure}] \
            [expr {$inner - $inset * $side}] [expr {$yb - $contact_enclosure}]
        paint_box metal1 [expr {$tx + ($inset - $metal_overlap) * $side}] [expr {$ya + $contact_enclosure}] \
            $column [expr {$yb - $contact_enclosure}]
    }

    # RING AND NBULAY
    set hole_x1 [expr {$tap_x1 - $iso_active_to_nwell}]
    set hole_x2 [expr {$tap_x2 + $iso_active_to_nwell}]
    set hole_y1 [expr {$ya - $iso_active_to_nwell}]
    set hole_y2 [expr {$yb + $iso_active_to_nwell}]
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

    set mid [expr {($ya + $yb) / 2.0}]
    lappend straps [list vdd [snap [expr {$hole_x1 - $ring_in - $tap_width / 2.0}]] [snap $mid] V 0]
    lappend straps [list vss [snap [expr {$tie_x1 + $tap_width / 2.0}]] [snap $mid] V 0]
    lappend wells [list $net [expr {$well_x2 - $well_x1}] [expr {$well_y2 - $well_y1}] \
                       [expr {$hole_x2 - $hole_x1}] [expr {$hole_y2 - $hole_y1}]]
    return $straps
}

# Gap after a row's element. PMOS side by side on one bulk net abut, so
# that their wells merge.
proc gap_after {row index gap} {
    global gap_p gap_p_shared
    if {$gap != $gap_p || $index + 1 >= [llength $row]} {return $gap}
    set bulks {}
    foreach element [lrange $row $index [expr {$index + 1}]] {
        if {[lindex $element 0] == "well" || ![dict exists [lindex $element 2] B]} {return $gap}
        lappend bulks [dict get [lindex $element 2] B]
    }
    if {[lindex $bulks 0] == [lindex $bulks 1]} {return $gap_p_shared}
    return $gap
}

# Places a row with its bottom (NMOS) or top (PMOS) edge on y_edge and
# returns its straps: {net x y_pin}. In a run of PMOS on one well only the
# ring at the end nearer the centre line is strapped (the last with
# centre_right), and each ring is joined on Metal1 to the next.
proc place_row {row x0 y_edge align gap {centre_right 0}} {
    global devcells gap_p_shared
    set straps {}
    set x $x0
    set index -1
    set shared 0
    foreach device $row {
        incr index
        if {[lindex $device 0] == "well"} {
            if {$align != "bottom"} {error "isolated p-wells are drawn in the NMOS row only"}
            lappend straps {*}[place_well [lindex $device 1] [lindex $device 2] $x $y_edge]
            set x [expr {$x + [lindex [element_size $device] 0] + $gap}]
            set shared 0
            continue
        }
        lassign $device inst cell pins
        set info [dict get $devcells $cell]
        lassign [dict get $info bbox] bx1 by1 bx2 by2
        lassign [dict get $info fixed] fx1 fy1
        set cx [expr {$x - $bx1}]
        if {$align == "bottom"} {
            set cy [expr {$y_edge - $by1}]
        } else {
            set cy [expr {$y_edge - $by2}]
        }
        box position [snap [expr {$cx + $fx1}]]um [snap [expr {$cy + $fy1}]]um
        getcell $cell
        identify $inst
        set next_gap [gap_after $row $index $gap]
        set joins_next [expr {$next_gap == $gap_p_shared && $next_gap != $gap}]
        foreach {pin net} $pins {
            lassign [dict get [dict get $info pins] $pin] px py side
            if {$pin == "B" && $shared} {
                # At the lower ring's middle, clear of both rings' corners
                set by [expr {min([lindex $previous 1], $cy + $py)}]
                paint_box metal1 [lindex $previous 0] [expr {$by - 0.15}] [expr {$cx + $px}] [expr {$by + 0.15}]
            }
            if {$pin == "B" && ($centre_right ? $joins_next : $shared)} continue
            lappend straps [list $net [snap [expr {$cx + $px}]] [snap [expr {$cy + $py}]] $pin $side]
        }
        set shared $joins_next
        if {[dict exists $info ring_right]} {
            lassign [dict get $info ring_right] rx ry
            set previous [list [expr {$cx + $rx}] [expr {$cy + $ry}]]
        }
        set x [expr {$x + ($bx2 - $bx1) + $next_gap}]
    }
    return [list $straps [expr {$x - $gap}]]
}

# BANDS
proc row_length {row gap} {
    set length 0
    for {set index 0} {$index < [llength $row]} {incr index} {
        set length [expr {$length + [lindex [element_size [lindex $row $index]] 0] + [gap_after $row $index $gap]}]
    }
    return [expr {$length - $gap}]
}

proc row_height {row} {
    set height 0
    foreach element $row {
        set height [expr {max($height, [lindex [element_size $element] 1])}]
    }
    return $height
}

# Cell 1's rows end at the centre gap, cell 2's start there
proc row_start {inst row gap} {
    global centre_gap
    if {$inst == "xcell1"} {
        return [expr {-$centre_gap / 2.0 - [row_length $row $gap]}]
    }
    return [expr {$centre_gap / 2.0}]
}

proc band_rows {band} {
    global cell_bands gap_n gap_p
    set rows {}
    foreach inst {xcell1 xcell2} {
        lassign [lindex [dict get $cell_bands $inst] $band] nrow prow
        lappend rows [list $inst $nrow $gap_n bottom] [list $inst $prow $gap_p top]
    }
    return $rows
}

# PINS
# Every band is placed once in a scratch cell, never saved, for the x of its
# pins, from which its channel and the spines are routed.
load fdnr4_scratch -silent
set band_pins {}
set band_sides {}
set block_left 0
set block_right 0
for {set band 0} {$band < $band_count} {incr band} {
    set pins [dict create]
    set sides [dict create]
    foreach entry [band_rows $band] {
        lassign $entry inst row gap align
        set x0 [row_start $inst $row $gap]
        lassign [place_row $row $x0 0 $align $gap [expr {$inst == "xcell1"}]] straps xend
        set block_left [expr {min($block_left, $x0)}]
        set block_right [expr {max($block_right, $xend)}]
        foreach strap $straps {
            dict lappend pins [lindex $strap 0] [lindex $strap 1]
            dict lappend sides [lindex $strap 0],$align [lindex $strap 1]
            dict lappend sides [lindex $strap 0],$align,y [lindex $strap 2]
        }
    }
    lappend band_pins $pins
    lappend band_sides $sides
}
set wells {}

# SPINES
# A net in more than one band runs up a Metal5 spine beside the rows: on the
# left if cell 1 uses it, else on the right.
set spine_x [dict create]
set spine_bands [dict create]
set left_count 0
set right_count 0
for {set band 0} {$band < $band_count} {incr band} {
    foreach net [dict keys [lindex $band_pins $band]] {
        dict lappend spine_bands $net $band
    }
}
foreach net [dict keys $spine_bands] {
    if {[llength [dict get $spine_bands $net]] < 2} {
        dict unset spine_bands $net
        continue
    }
    set left 0
    foreach band [dict get $spine_bands $net] {
        foreach x [dict get [lindex $band_pins $band] $net] {
            if {$x < 0} {set left 1}
        }
    }
    if {$left} {
        dict set spine_x $net [snap [expr {$block_left - $spine_margin - $left_count * $track_pitch}]]
        incr left_count
    } else {
        dict set spine_x $net [snap [expr {$block_right + $spine_margin + $right_count * $track_pitch}]]
        incr right_count
    }
}
set rows_left [expr {$block_left - $spine_margin - $left_count * $track_pitch - 1.0}]
set rows_right [expr {$block_right + $spine_margin + $right_count * $track_pitch + 1.0}]

# CHANNELS
# Each band's tracks are packed into slots counted down from its PMOS row.
# A quiet net with pins in both rows gets two tracks, one next to the PMOS
# row and one over the NMOS row just above its highest pin there (the NMOS
# rows hold no Metal4), joined by one of its NMOS straps run on up, so that
# every other strap stays short. Its tracks are packed first and keep the
# slots on either side free over their length, which cuts their coupling
# to the neighbouring tracks to a quarter.
set mim_band [dict create]
set extra_x [dict create]
foreach {name top bottom w l units} $capacitors side {left right} {
    for {set band 0} {$band < $band_count} {incr band} {
        if {[dict exists [lindex $band_pins $band] $top]} {dict set mim_band $name $band}
    }
    set band [dict get $mim_band $name]
    set land [expr {$side == "left" ? $rows_left : $rows_right}]
    set sign [expr {$side == "left" ? -1 : 1}]
    dict lappend extra_x $band,$top [expr {$land + 3.0 * $sign}]
    dict lappend extra_x $band,$bottom [expr {$land + 5.0 * $sign}]
}

proc slot_free {slots slot a b} {
    global track_end_gap
    if {$slot < 0 || ![dict exists $slots $slot]} {return 1}
    foreach span [dict get $slots $slot] {
        lassign $span c d
        if {$a < $d + $track_end_gap && $c < $b + $track_end_gap} {return 0}
    }
    return 1
}

proc pack {slotsName a b keep} {
    upvar $slotsName slots
    for {set slot 0} {1} {incr slot} {
        set free 1
        for {set near [expr {$slot - $keep}]} {$near <= $slot + $keep} {incr near} {
            if {![slot_free $slots $near $a $b]} {set free 0}
        }
        if {$free} break
    }
    for {set near [expr {max(0, $slot - $keep)}]} {$near <= $slot + $keep} {incr near} {
        dict lappend slots $near [list $a $b]
    }
    return $slot
}

proc span {xs} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}]]
}

set track_slot [dict create]
set lower_y [dict create]
set band_slots {}
for {set band 0} {$band < $band_count} {incr band} {
    set sides [lindex $band_sides $band]
    set quiet {}
    set others {}
    dict for {net xs} [lindex $band_pins $band] {
        if {[dict exists $spine_x $net]} {lappend xs [dict get $spine_x $net]}
        if {[dict exists $extra_x $band,$net]} {lappend xs {*}[dict get $extra_x $band,$net]}
        if {[lsearch $quiet_nets $net] >= 0} {
            if {[dict exists $spine_x $net]} {error "quiet net $net spans two bands"}
            lappend quiet $net
        } else {
            lappend others [list $net {*}[span $xs]]
        }
    }
    set upper [dict create]
    set lower [dict create]
    set upper_count 0
    set lower_top 0
    foreach net $quiet {
        set both [expr {[dict exists $sides $net,bottom] && [dict exists $sides $net,top]}]
        if {$both || ![dict exists $sides $net,top]} {
            lassign [span [dict get $sides $net,bottom]] a b
            set y [expr {[tcl::mathfunc::max {*}[dict get $sides $net,bottom,y]] + $lower_gap}]
            set clear [expr {($quiet_keepout + 1) * $track_pitch}]
            foreach other [dict keys $lower] {
                lassign [dict get $lower $other] c d yo
                if {$a < $d + $track_end_gap && $c < $b + $track_end_gap && abs($y - $yo) < $clear} {
                    set y [expr {$yo + $clear}]
                }
            }
            dict set lower $net [list $a $b $y]
            dict set lower_y $band,$net $y
            set lower_top [expr {max($lower_top, $y + $clear)}]
        }
        if {$both || ![dict exists $sides $net,bottom]} {
            lassign [span [dict get [lindex $band_pins $band] $net]] a b
            set slot [pack upper $a $b $quiet_keepout]
            set upper_count [expr {max($upper_count, $slot + $quiet_keepout + 1)}]
            dict set track_slot $band,$net $slot
        }
    }
    foreach entry [lsort -real -index 1 $others] {
        lassign $entry net a b
        set slot [pack upper $a $b 0]
        set upper_count [expr {max($upper_count, $slot + 1)}]
        dict set track_slot $band,$net $slot
    }
    lappend band_slots [list $upper_count $lower_top]
}

# TOP CELL
load fdnr4 -silent
box values 0 0 0 0

# STRAPS
# NMOS row: via1 on a bulk ring, via2 on the pin, metal3 up to the track.
# PMOS row: via1 to via4 stacked on the pin, metal5 down to the track.
set track_x [dict create]
set track_y [dict create]
set hw [expr {$strap_width / 2.0}]
set via $via_size

# The drain and source straps leave 0.45 um outside their contact column on
# a Metal2 pad of minimum area, because a pad along the column would come
# within 0.2 um of the gate contact's Metal2. The bulk strap leaves 0.5 um
# outside the left side of the guard ring.
proc pin_via {x y pin side} {
    global via
    switch $pin {
        B {
            set xs [expr {$x - 0.5}]
            paint_box metal1 [expr {$xs - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.08}] [expr {$y + 0.2}]
            paint_at metal2 $xs $y 0.2 0.8
            paint_at via1 $xs $y $via $via
        }
        G - P - N {
            set xs $x
        }
        V {
            set xs $x
            paint_at metal2 $xs $y 0.2 0.8
            paint_at via1 $xs $y $via $via
        }
        default {
            set xs [expr {$x + 0.45 * $side}]
            paint_box metal2 [expr {min($x - 0.1 * $side, $x + 0.65 * $side)}] [expr {$y - 0.1}] \
                [expr {max($x - 0.1 * $side, $x + 0.65 * $side)}] [expr {$y + 0.1}]
        }
    }
    paint_at via2 $xs $y $via $via
    return $xs
}

# Bands from y = 0 up: NMOS rows, channel, PMOS rows
set y_base 0.0
set well_nets {}
for {set band 0} {$band < $band_count} {incr band} {
    set row_n_top $y_base
    set row_p_height 0
    foreach entry [band_rows $band] {
        lassign $entry inst row gap align
        if {$align == "bottom"} {
            set row_n_top [expr {max($row_n_top, $y_base + [row_height $row])}]
        } else {
            set row_p_height [expr {max($row_p_height, [row_height $row])}]
        }
    }
    lassign [lindex $band_slots $band] upper_count lower_top
    set channel_bottom [expr {max($row_n_top + $row_margin, $y_base + $lower_top)}]
    set channel_top [expr {$channel_bottom + $row_margin + ($upper_count - 1) * $track_pitch}]
    dict for {key slot} $track_slot {
        if {[lindex [split $key ,] 0] != $band} continue
        dict set track_y $key [snap [expr {$channel_top - $row_margin - $slot * $track_pitch}]]
    }
    dict for {key y} $lower_y {
        if {[lindex [split $key ,] 0] != $band} continue
        dict set track_y $key,lower [snap [expr {$y_base + $y}]]
    }
    set joined {}

    foreach entry [band_rows $band] {
        lassign $entry inst row gap align
        set x0 [row_start $inst $row $gap]
        if {$align == "bottom"} {
            lassign [place_row $row $x0 $y_base bottom $gap [expr {$inst == "xcell1"}]] straps
            foreach element $row {
                if {[lindex $element 0] == "well"} {lappend well_nets [lindex $element 1]}
            }
            foreach strap $straps {
                lassign $strap net x y pin side
                set x [pin_via $x $y $pin $side]
                if {[dict exists $track_y $band,$net,lower]} {
                    set ty [dict get $track_y $band,$net,lower]
                    dict lappend track_x $band,$net,lower $x
                    if {[dict exists $track_y $band,$net] && [lsearch $joined $net] < 0} {
                        # The first NMOS strap runs on up to the upper track
                        lappend joined $net
                        set ty [dict get $track_y $band,$net]
                        paint_at via3 $x [dict get $track_y $band,$net,lower] $via $via
                        dict lappend track_x $band,$net $x
                    }
                } else {
                    set ty [dict get $track_y $band,$net]
                    dict lappend track_x $band,$net $x
                }
                paint_box metal3 [expr {$x - $hw}] [expr {$y - 0.15}] [expr {$x + $hw}] [expr {$ty + 0.15}]
                paint_at via3 $x $ty $via $via
            }
        } else {
            lassign [place_row $row $x0 $channel_top bottom $gap [expr {$inst == "xcell1"}]] straps
            foreach strap $straps {
                lassign $strap net x y pin side
                set ty [dict get $track_y $band,$net]
                set x [pin_via $x $y $pin $side]
                paint_at metal3 $x $y 0.2 0.8
                paint_at metal4 $x $y 0.2 0.8
                paint_at via3 $x $y $via $via
                paint_at via4 $x $y $via $via
                paint_box metal5 [expr {$x - $hw}] [expr {$ty - 0.15}] [expr {$x + $hw}] [expr {$y + 0.15}]
                paint_at via4 $x $ty $via $via
                dict lappend track_x $band,$net $x
            }
        }
    }
    set y_base [expr {$channel_top + $row_p_height + $band_gap}]
}

# Spines, with a via onto each band's track
dict for {net x} $spine_x {
    set ys {}
    foreach band [dict get $spine_bands $net] {
        set ty [dict get $track_y $band,$net]
        lappend ys $ty
        dict lappend track_x $band,$net $x
        paint_at via4 $x $ty $via $via
    }
    paint_box metal5 [expr {$x - $track_width / 2.0}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + $track_width / 2.0}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# MIM ARRAYS
# C1 sits left of cell 1 and C2 right of cell 2, each beside the band of its
# lead resistor. The top plate is reached from the TopMetal2 bar on the side
# facing the rows, the bottom plate through a Metal5 stub into the nearest
# unit.
proc mim_array {name top bottom w l units side band} {
    global track_y track_x rows_left rows_right mim_margin devcells
    set cell [mim_cell $w $l $units]
    set info [dict get $devcells $cell]
    lassign [dict get $info bbox] bx1 by1 bx2 by2
    lassign [dict get $info fixed] fx1 fy1
    lassign [dict get $info sides] left right low high
    lassign [dict get $info plate] plate_left plate_right
    set span [expr {$bx2 - $bx1}]
    set ty_top [dict get $track_y $band,$top]
    set ty_bottom [dict get $track_y $band,$bottom]

    if {$side == "right"} {
        set land_top [expr {$rows_right + 3.0}]
        set land_bottom [expr {$rows_right + 5.0}]
        set x0 [expr {$rows_right + $mim_margin}]
        set cx [expr {$x0 - $bx1}]
        set bar_x [expr {$cx + $left}]
    } else {
        set land_top [expr {$rows_left - 3.0}]
        set land_bottom [expr {$rows_left - 5.0}]
        set x0 [expr {$rows_left - $mim_margin - $span}]
        set cx [expr {$x0 - $bx1}]
        set bar_x [expr {$cx + $right}]
    }

    set cy [expr {-$by1}]
    box position [snap [expr {$cx + $fx1}]]um [snap [expr {$cy + $fy1}]]um
    getcell $cell
    identify $name

    # Top plate: TopMetal2 from the side bar to the landing, then down the stack
    paint_box metal7 [expr {$bar_x - 1.5}] [expr {min($ty_top - 1.5, $cy + $low)}] \
        [expr {$bar_x + 1.5}] [expr {$cy + $low + 3.0}]
    paint_box metal7 [expr {min($land_top, $bar_x) - 1.5}] [expr {$ty_top - 1.5}] \
        [expr {max($land_top, $bar_x) + 1.5}] [expr {$ty_top + 1.5}]
    paint_at metal6 $land_top $ty_top 2.4 2.4
    paint_at via6 $land_top $ty_top 2.0 2.0
    paint_at metal5 $land_top $ty_top 1.2 1.2
    paint_at via5 $land_top $ty_top 0.8 0.8
    paint_at via4 $land_top $ty_top 0.2 0.2

    # Bottom plate: Metal5 stub from the landing into the nearest unit
    if {$side == "right"} {
        set edge [expr {$cx + $plate_left + 2.0}]
    } else {
        set edge [expr {$cx + $plate_right - 2.0}]
    }
    paint_box metal5 [expr {$land_bottom - 0.5 * ($side == "right" ? 1 : -1)}] [expr {$ty_bottom - 0.5}] \
        $edge [expr {$ty_bottom + 0.5}]
    paint_at via4 $land_bottom $ty_bottom 0.2 0.2
}

foreach {name top bottom w l units} $capacitors side {left right} {
    mim_array $name $top $bottom $w $l $units $side [dict get $mim_band $name]
}
dict for {key xs} $extra_x {
    dict lappend track_x $key {*}$xs
}

# TRACKS
set hw_track [expr {$track_width / 2.0}]
dict for {key xs} $track_x {
    set ty [dict get $track_y $key]
    set xa [tcl::mathfunc::min {*}$xs]
    set xb [tcl::mathfunc::max {*}$xs]
    paint_box metal4 [expr {$xa - 0.15}] [expr {$ty - $hw_track}] [expr {$xb + 0.15}] [expr {$ty + $hw_track}]
    dict set track_x $key [list $xa $xb]
}

# LABELS
# Ports at the left end of their lowest track, in the subcircuit's order; the
# fdnr's own inner nets are labelled for probes.
proc label_net {net} {
    global track_x track_y band_count
    for {set band 0} {$band < $band_count} {incr band} {
        set key $band,$net
        if {![dict exists $track_y $key]} {set key $band,$net,lower}
        if {![dict exists $track_y $key]} continue
        set ty [dict get $track_y $key]
        set xa [lindex [dict get $track_x $key] 0]
        box values [snap [expr {$xa - 0.1}]]um [snap [expr {$ty - 0.1}]]um [snap [expr {$xa + 0.1}]]um [snap [expr {$ty + 0.1}]]um
        label $net c metal4
        return
    }
    error "no track for $net"
}
set index 1
foreach port $ports {
    label_net $port
    port make $index
    incr index
}
foreach net [lsort -unique [list y1 z1 w1 z2 t1 t2 {*}$well_nets]] {
    if {[lsearch $ports $net] >= 0} continue
    label_net $net
}

# OUTPUT
select top cell
puts "fdnr4 bounding box (um): [box values]"
puts [format "fdnr4 rows (um): %.2f to %.2f, %d bands to y = %.2f" $block_left $block_right $band_count $y_base]
foreach net $quiet_nets {
    dict for {key span} $track_x {
        lassign [split $key ,] band name
        if {$name != $net} continue
        puts [format "fdnr4 track %s band %d: %.2f to %.2f um" $key $band {*}$span]
    }
}
foreach well $wells {
    puts [format "fdnr4 well %s box %.3f x %.3f um, hole %.3f x %.3f um" {*}$well]
}
save fdnr4
gds write fdnr4_magic.gds
quit -noprompt
