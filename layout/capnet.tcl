# ---------------------------------------------------------------------------
# capnet.tcl  common-centroid MIM array with its dummy ring
# ---------------------------------------------------------------------------
# Coordinates are integers in nanometres from the lower left corner. The
# array is mirrored about the vertical axis at capnet(axis): every unit on
# the left has its twin at the same row on the right, with mirrored wiring.

array set capnet {
    size       14090
    half        7645
    pitch        900
    row_gap     3400
    link_gap    7200
    upper       5925
    lower      -6645
    axis       48880
    active     16395
    dummy      39235
    r2_short    150
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Columns are counted from the axis (-2 and 2 are the dummy columns) and rows
# from the bottom (0 and 6 are dummy rows). A unit faces the channel that
# carries its plates (e or w) and lists its top plate first.
#
# Cint+ (CIP1 at -1/3, CIP2 at 1/5) and Cint- (CIN1 at 1/3, CIN2 at -1/5)
# form a cross-coupled quad, so both have their centroid on the axis at row
# 4, where Coff+ and Coff- sit as mirror images. C2 and C4 (row 1) and C1 and
# C3 (row 2) are mirror pairs, and each chain pair is adjacent in one column.
# A linear gradient therefore moves Cint+ and Cint- equally; across the axis
# it moves a unit and its twin by equal and opposite amounts, along it by the
# same amount. The X block sits above the chain block, so the crossing links
# over row 5 pass no chain trunk.
set capnet_units {
    CIP1  -1 3  w  XP  BP
    COP   -1 4  w  ZP  XP
    CIN2  -1 5  e  XN  BN
    CIN1   1 3  e  XN  BN
    CON    1 4  e  ZN  XN
    CIP2   1 5  w  XP  BP
    C2    -1 1  e  Y2  R2
    C1    -1 2  e  VX  R1
    C4     1 1  w  Y4  R4
    C3     1 2  w  VX  R3
}

# Trunks: centre-channel slots counted from the axis, and outer-channel slots
# counted outward from the active column. VSS shields separate the signal
# trunks, except ZP and XP, whose coupling only adds to Coff.
set capnet_slots {
    Y2 -6  R1 -4  R2 -2  VX 0  R4 2  R3 4  Y4 6
}
set capnet_outer {
    ZP -1 1  XP -1 2  BP -1 4
    ZN  1 1  XN  1 2  BN  1 4
}
set capnet_shields {-7 -5 -3 -1 1 3 5 7}
set capnet_ports {XP XN BP BN ZP ZN R1 R2 R3 R4 Y2 Y4 VX VSS}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------
proc column_x {column} {
    global capnet
    set offset [expr {abs($column) == 1 ? $capnet(active) : $capnet(dummy)}]
    return [expr {$capnet(axis) + ($column < 0 ? -$offset : $offset)}]
}

proc row_y {row} {
    global capnet
    set pitch [expr {2 * $capnet(half) + $capnet(row_gap)}]
    set y [expr {2000 + $capnet(half) + $row * $pitch}]
    if {$row == 6} { incr y [expr {$capnet(link_gap) - $capnet(row_gap)}] }
    return $y
}

proc slot_x {slot} {
    global capnet
    return [expr {$capnet(axis) + $slot * $capnet(pitch)}]
}

# Outer slot 0 is the shield just beyond the stubs of the active column
proc outer_x {side slot} {
    global capnet
    set offset [expr {$capnet(active) + $capnet(half) + 2450 + $slot * $capnet(pitch)}]
    return [expr {$capnet(axis) + $side * $offset}]
}

# A box given across (u) and along (v) the side that a unit faces
proc facing_box {layer x y facing u1 v1 u2 v2} {
    switch $facing {
        e { draw $layer [expr {$x + $u1}] [expr {$y + $v1}] [expr {$x + $u2}] [expr {$y + $v2}] }
        w { draw $layer [expr {$x - $u2}] [expr {$y + $v1}] [expr {$x - $u1}] [expr {$y + $v2}] }
        n { draw $layer [expr {$x + $v1}] [expr {$y + $u1}] [expr {$x + $v2}] [expr {$y + $u2}] }
        s { draw $layer [expr {$x + $v1}] [expr {$y - $u2}] [expr {$x + $v2}] [expr {$y - $u1}] }
    }
}

proc facing_point {x y facing u v} {
    switch $facing {
        e { return [list [expr {$x + $u}] [expr {$y + $v}]] }
        w { return [list [expr {$x - $u}] [expr {$y + $v}]] }
        n { return [list [expr {$x + $v}] [expr {$y + $u}]] }
        s { return [list [expr {$x + $v}] [expr {$y - $u}]] }
    }
}

# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
proc place_unit {name x y} {
    global capnet
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w [expr {$capnet(size) / 1000.0}]
    dict set parameters l [expr {$capnet(size) / 1000.0}]
    dict set parameters doports 0
    set corner [list [um [expr {$x - $capnet(half)}]] [um [expr {$y - $capnet(half)}]]]
    box values {*}$corner {*}$corner
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
}

# The plate stubs of draw_mim, turned to face any side. A tie joins the
# TopMetal1 tab to the bottom plate through its Metal5 island, which puts both
# plates of a dummy on one net. Returns the Metal4 landing of a stub.
proc plate_stub {x y facing kind v} {
    global capnet
    set edge $capnet(half)
    if {$kind eq "bottom"} {
        facing_box m5 $x $y $facing 1000 [expr {$v - 300}] [expr {$edge + 2000}] [expr {$v + 300}]
    } else {
        facing_box m6 $x $y $facing 1000 [expr {$v - 820}] [expr {$edge + 1600}] [expr {$v + 820}]
        facing_box m5 $x $y $facing [expr {$edge + 600}] [expr {$v - 310}] [expr {$edge + 2000}] [expr {$v + 310}]
        draw_via via5 {*}[facing_point $x $y $facing [expr {$edge + 910}] $v] 620
        if {$kind eq "tie"} {
            facing_box m5 $x $y $facing 1000 [expr {$v - 310}] [expr {$edge + 600}] [expr {$v + 310}]
            return {}
        }
    }
    set landing [facing_point $x $y $facing [expr {$edge + 1700}] $v]
    draw_via via4 {*}$landing
    return $landing
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
proc trunk {x y1 y2} {
    set low [expr {max(min($y1, $y2) - 150, 0)}]
    draw m3 [expr {$x - 150}] $low [expr {$x + 150}] [expr {max($y1, $y2) + 150}]
}

# Metal4 from a landing to a trunk, which it reaches through Via3
proc link {landing x} {
    lassign $landing x0 y
    draw m4 [expr {min($x0, $x) - 150}] [expr {$y - 150}] [expr {max($x0, $x) + 150}] [expr {$y + 150}]
    draw_via via3 $x $y
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2}]
    draw $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------
proc draw_capnet {} {
    global capnet capnet_units capnet_slots capnet_outer capnet_shields capnet_ports
    load capnet
    set half $capnet(half)
    set left [column_x -2]
    set right [column_x 2]

    foreach {net slot} $capnet_slots { set trunk_x($net) [slot_x $slot] }
    foreach {net side slot} $capnet_outer { set trunk_x($net) [outer_x $side $slot] }

    # Dummy ring, each tie facing outward
    set index 0
    foreach column {-2 -1 1 2} {
        foreach row {0 1 2 3 4 5 6} {
            if {abs($column) == 1 && $row > 0 && $row < 6} { continue }
            set x [column_x $column]
            set y [row_y $row]
            if {abs($column) == 2} {
                set facing [expr {$column < 0 ? "w" : "e"}]
                set v $capnet(upper)
            } else {
                set facing [expr {$row == 0 ? "s" : "n"}]
                set v 0
            }
            place_unit CD[incr index] $x $y
            plate_stub $x $y $facing tie $v
        }
    }

    # Metal5 of the ring: dummy columns, bottom and top rows
    foreach x [list $left $right] {
        draw m5 [expr {$x - 2000}] [row_y 0] [expr {$x + 2000}] [row_y 6]
    }
    foreach row {0 6} {
        hline m5 [row_y $row] [expr {$left + $half}] [expr {$right - $half}] 2000
    }

    # Fences
    # A VSS fence on Metal5 and TopMetal1 lies in every gap above an active
    # row, because plates 1 um apart coupled 0.8 fF from bottom plate to
    # bottom plate and 0.75 fF between top plates. Every unit then sees the
    # same grounded edges above and below.
    for {set row 0} {$row < 6} {incr row} {
        set y [expr {[row_y $row] + $half + 1700}]
        hline m5 $y $left $right 2000
        hline m6 $y [expr {$left - 1000}] [expr {$right + 1000}] 1640
        foreach x [list $left $right] { draw_via via5 $x $y 620 }
    }

    # Active units
    foreach {name column row facing top bottom} $capnet_units {
        set x [column_x $column]
        set y [row_y $row]
        place_unit $name $x $y
        set stub($name,top) [plate_stub $x $y $facing top $capnet(upper)]
        set stub($name,bottom) [plate_stub $x $y $facing bottom $capnet(lower)]
    }

    # Stubs straight to their trunks
    foreach {name column row facing top bottom} $capnet_units {
        if {$name in {CIN2 CIP2}} { continue }
        foreach plate {top bottom} net [list $top $bottom] {
            link $stub($name,$plate) $trunk_x($net)
            lappend span($net) [lindex $stub($name,$plate) 1]
        }
    }

    # R2 runs on above its stub to just below R1's height, so that both
    # sharing nodes of a chain carry the same capacitance and a share halves
    # exactly. The 150 nm shortfall makes up for R2's longer link; it was set
    # on the extracted netlist, where the two nodes now agree within 0.01 fF.
    set r2_top [expr {[row_y 2] + $capnet(lower) - $capnet(r2_short)}]
    lappend span(R2) $r2_top
    lappend span(R4) $r2_top

    # Crossing links of CIN2 and CIP2 over row 5
    # Each rises on Metal3 in the centre channel and crosses on Metal4 between
    # VSS tracks. Every positive net crosses every negative one once, so both
    # sides carry equal coupling; the negative links run 0.9 um higher and are
    # 1.8 um longer.
    set base [expr {[row_y 5] + $half + 800}]
    set tracks {VSS XP XN VSS BP BN VSS}
    set vss_tracks {}
    for {set index 0} {$index < [llength $tracks]} {incr index} {
        set y [expr {$base + $index * $capnet(pitch)}]
        set net [lindex $tracks $index]
        if {$net eq "VSS"} { lappend vss_tracks $y } else { set track_y($net) $y }
    }
    foreach {name net plate slot} {
        CIN2 XN top -6  CIN2 BN bottom -5  CIP2 XP top 6  CIP2 BP bottom 5
    } {
        set riser [slot_x $slot]
        lassign $stub($name,$plate) - y
        link $stub($name,$plate) $riser
        trunk $riser $y $track_y($net)
        link [list $riser $track_y($net)] $trunk_x($net)
        draw_via via3 $riser $track_y($net)
        lappend span($net) $track_y($net)
    }

    # Signal trunks down to the ports on the bottom edge
    foreach net [array names span] {
        trunk $trunk_x($net) 0 [tcl::mathfunc::max {*}$span($net)]
    }

    # Shields
    # The centre shields and the inner outer shields end in a Metal4 bar over
    # the chain block, the outer shields in the VSS tracks over row 5, and a
    # spine on the axis joins both to the top row of dummies.
    set bar [expr {[row_y 2] + $half + 1700}]
    set inner_left [outer_x -1 0]
    set inner_right [outer_x 1 0]
    set outer_left [outer_x -1 3]
    set outer_right [outer_x 1 3]
    set top_track [tcl::mathfunc::max {*}$vss_tracks]
    set centre [lmap slot $capnet_shields {slot_x $slot}]
    foreach x [list $inner_left $inner_right {*}$centre] { trunk $x 0 $bar }
    foreach x [list $outer_left $outer_right] { trunk $x 0 $top_track }
    hline m4 $bar [expr {$inner_left - 150}] [expr {$inner_right + 150}] 300
    foreach x [list $inner_left $inner_right {*}$centre $capnet(axis)] { draw_via via3 $x $bar }
    foreach y $vss_tracks {
        hline m4 $y [expr {$outer_left - 150}] [expr {$outer_right + 150}] 300
        foreach x [list $outer_left $outer_right $capnet(axis)] { draw_via via3 $x $y }
    }
    set top_row [row_y 6]
    trunk $capnet(axis) $bar [expr {$top_row - 400}]
    draw_via via3 $capnet(axis) [expr {$top_row - 400}]
    draw m4 [expr {$capnet(axis) - 150}] [expr {$top_row - 550}] [expr {$capnet(axis) + 150}] [expr {$top_row + 550}]
    draw_via via4 $capnet(axis) [expr {$top_row + 400}]

    # Ports
    set trunk_x(VSS) [slot_x -1]
    set index 1
    foreach net $capnet_ports {
        set x $trunk_x($net)
        draw_port $net $index metal3 [expr {$x - 150}] 0 [expr {$x + 150}] 300
        incr index
    }
}
