# ---------------------------------------------------------------------------
# common.tcl  rules, painting and row machinery of the drawn core
# ---------------------------------------------------------------------------
# Coordinates are integers in nanometres on the 5 nm grid.

# ---------------------------------------------------------------------------
# Rules and pitches (nm)
# ---------------------------------------------------------------------------
array set rule {
    cont         160
    gate_cont    120
    diff_cont     70
    end_column   350
    mid_column   400
    field_poly   100
    poly_end     200
    gate_pad     300
    segment_gap  600
    wire         300
    wire_space   300
    short_run    600
    track        600
    gate_track0  700
    diff_track0  500
    power_wire  2000
    row_gap     1000
}

# ---------------------------------------------------------------------------
# Painting
# ---------------------------------------------------------------------------
proc um {value} {
    return [format %.3fum [expr {$value / 1000.0}]]
}

proc draw {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc draw_via {layer x y {size 300}} {
    set half [expr {$size / 2}]
    draw $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw_port {name index layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc add_unique {listname value} {
    upvar $listname values
    if {[lsearch -exact $values $value] < 0} { lappend values $value }
}

# ---------------------------------------------------------------------------
# Row plan
# ---------------------------------------------------------------------------
# Each row has its gate contacts and a channel of Metal2 gate tracks below
# the diffusion, and a channel of Metal2 drain and source tracks above it,
# topped by a substrate or well tie that carries the row's rail.
#
# A segment is one diffusion: {width {net gate net gate ... net} ?dummy?},
# where a gate is NET/LENGTH. Neighbouring fingers share the column between
# them. A row whose tie is not on its rail (a well on its own net) names
# that net last.
proc row {name type segments {rail ""}} {
    global plan
    lappend plan(rows) $name
    set plan($name,type) $type
    set plan($name,segments) $segments
    if {$rail eq ""} { set rail [rail_of $type] }
    set plan($name,rail) $rail
}

# Pairs of fingers around each drain, sources on the rail, and one dummy at
# each end whose gate and both sides sit on the rail.
proc pairs {rail gate drains} {
    set length [lindex [split $gate /] 1]
    set dummy $rail/$length
    set items [list $rail $dummy $rail]
    foreach drain $drains {
        lappend items $gate $drain $gate $rail
    }
    lappend items $dummy $rail
    return $items
}

proc rail_of {type} {
    return [expr {$type eq "n" ? "VSS" : "VDD"}]
}

# Column centres and gates of one segment starting at x. A dummy net adds a
# poly line beyond each end of the diffusion, tied to that net.
proc walk {x items dummy} {
    global rule
    set columns {}
    set gates {}
    set last [expr {[llength $items] - 1}]
    set end_length [lindex [split [lindex $items 1] /] 1]
    if {$dummy ne ""} {
        lappend gates [list [expr {$x + $end_length / 2}] $dummy $end_length $x]
        incr x [expr {$end_length + $rule(field_poly)}]
    }
    set start $x
    set index 0
    foreach item $items {
        if {$index % 2 == 0} {
            if {$index == 0} {
                lappend columns [list [expr {$x + $rule(diff_cont) + $rule(cont) / 2}] $item]
                incr x $rule(end_column)
            } elseif {$index == $last} {
                lappend columns [list [expr {$x + $rule(gate_cont) + $rule(cont) / 2}] $item]
                incr x $rule(end_column)
            } else {
                lappend columns [list [expr {$x + $rule(mid_column) / 2}] $item]
                incr x $rule(mid_column)
            }
        } else {
            lassign [split $item /] net length
            lappend gates [list [expr {$x + $length / 2}] $net $length $x]
            incr x $length
        }
        incr index
    }
    set stop $x
    if {$dummy ne ""} {
        incr x $rule(field_poly)
        lappend gates [list [expr {$x + $end_length / 2}] $dummy $end_length $x]
        incr x $end_length
    }
    return [list $columns $gates $start $stop $x]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
# Channel ordinals run up the cell: gate channel, diffusion channel and tie
# of row i are 3i, 3i+1 and 3i+2.
proc place_rows {x0} {
    global plan rule
    set plan(right) $x0
    set index 0
    foreach name $plan(rows) {
        set rail $plan($name,rail)
        set x $x0
        set plan($name,index) $index
        set plan($name,height) 0
        set plan($name,columns) {}
        set plan($name,gates) {}
        set plan($name,diff) {}
        set plan($name,nets,gate) {}
        set plan($name,nets,diff) {}
        foreach segment $plan($name,segments) {
            lassign $segment width items dummy
            lassign [walk $x $items $dummy] columns gates start stop x_end
            lappend plan($name,diff) [list $start $stop $width]
            foreach column $columns {
                lassign $column cx net
                lappend plan($name,columns) [list $cx $net $width]
                if {$net ne $rail} {
                    add_unique plan($name,nets,diff) $net
                    lappend plan($name,uses,diff,$net) $cx
                }
            }
            foreach gate $gates {
                lappend plan($name,gates) [list {*}$gate $width]
                set net [lindex $gate 1]
                add_unique plan($name,nets,gate) $net
                lappend plan($name,uses,gate,$net) [lindex $gate 0]
            }
            if {$width > $plan($name,height)} { set plan($name,height) $width }
            set x [expr {$x_end + $rule(segment_gap)}]
        }
        set plan($name,end) [expr {$x - $rule(segment_gap)}]
        if {$plan($name,end) > $plan(right)} { set plan(right) $plan($name,end) }
        incr index
    }
    set plan(top_ordinal) [expr {3 * $index}]
}

# ---------------------------------------------------------------------------
# Trunks
# ---------------------------------------------------------------------------
# Every net used in more than one channel, or at a port or a capacitor, gets
# a Metal3 trunk. Nets are taken in the order given, and each goes to the free
# slot nearest the mean of its devices; two trunks share a slot only if their
# channel spans do not meet. Trunks with meeting spans keep one free slot
# between them (spare), and two beside a quiet net, because trunks run
# parallel for tens of microns: at the bare Metal3 spacing the folding nodes
# and the booster loops coupled 8 to 10 fF each. Bottom nets reach the
# bottom edge.
proc assign_trunks {nets ports caps quiet {bottom {}} {spare 1}} {
    global plan rule
    foreach net $nets {
        set span {}
        set xs {}
        foreach name $plan(rows) {
            set index $plan($name,index)
            foreach kind {gate diff} offset {0 1} {
                if {[info exists plan($name,uses,$kind,$net)]} {
                    lappend span [expr {3 * $index + $offset}]
                    lappend xs {*}$plan($name,uses,$kind,$net)
                }
            }
        }
        foreach {cap top bottom size band} $caps {
            if {$net eq $top || $net eq $bottom} {
                lappend span [expr {3 * $plan($band,index)}] [expr {3 * $plan($band,index) + 2}]
            }
        }
        if {$net in $ports} { lappend span $plan(top_ordinal) }
        if {$net in $bottom} { lappend span -1 }
        set low [tcl::mathfunc::min {*}$span]
        set high [tcl::mathfunc::max {*}$span]
        set mean [expr {[tcl::mathfunc::round [expr {double([::tcl::mathop::+ {*}$xs]) / [llength $xs]}]]}]

        set best ""
        for {set slot 0} {$slot < 400} {incr slot} {
            set x [expr {$plan(rows_x) + $rule(wire) / 2 + $rule(track) * $slot}]
            set free 1
            foreach other [array names plan -glob slot,*] {
                lassign [split $other ,] - other_slot other_net
                set keep [expr {($net in $quiet || $other_net in $quiet) ? 2 : $spare}]
                if {abs($other_slot - $slot) > $keep} { continue }
                lassign $plan($other) other_low other_high
                if {$low <= $other_high && $other_low <= $high} { set free 0; break }
            }
            if {$free && ($best eq "" || abs($x - $mean) < abs($best - $mean))} {
                set best $x
                set best_slot $slot
            }
        }
        set plan(slot,$best_slot,$net) [list $low $high]
        set plan(trunk,$net) $best
        set plan(span,$net) {}
    }
}

proc add_rails {x0} {
    global plan rule
    set plan(trunk,VDD) [expr {$x0 + $rule(power_wire) / 2}]
    set plan(trunk,VSS) [expr {$x0 + $rule(power_wire) * 3 / 2 + 600}]
    set plan(span,VDD) {}
    set plan(span,VSS) {}
    return [expr {$x0 + 2 * $rule(power_wire) + 600}]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# Each channel net runs between its devices and its trunk, at least 0.6 um
# to clear the Metal2 minimum area. Runs that do not overlap share a track,
# the longest first, nearest the diffusion. Two quiet runs never lie on
# neighbouring tracks where they overlap.
proc pack_tracks {name kind quiet} {
    global plan rule
    set runs {}
    foreach net $plan($name,nets,$kind) {
        set xs $plan($name,uses,$kind,$net)
        if {[info exists plan(trunk,$net)]} { lappend xs $plan(trunk,$net) }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $rule(wire) / 2}]
        set x2 [expr {max([tcl::mathfunc::max {*}$xs] + $rule(wire) / 2, $x1 + $rule(short_run))}]
        set plan($name,run,$kind,$net) [list $x1 $x2]
        lappend runs [list $net $x1 $x2 [expr {$x2 - $x1}]]
    }
    set tracks {}
    foreach run [lsort -integer -decreasing -index 3 $runs] {
        lassign $run net x1 x2
        set is_quiet [expr {$net in $quiet}]
        for {set track 0} {1} {incr track} {
            if {$track == [llength $tracks]} { lappend tracks {} }
            set fits 1
            foreach neighbour [list [expr {$track - 1}] $track [expr {$track + 1}]] {
                foreach taken [lindex $tracks $neighbour] {
                    lassign $taken t1 t2 taken_quiet
                    if {$neighbour != $track && !($is_quiet && $taken_quiet)} { continue }
                    if {$x1 < $t2 + $rule(wire_space) && $t1 < $x2 + $rule(wire_space)} { set fits 0 }
                }
            }
            if {$fits} { break }
        }
        lset tracks $track [concat [lindex $tracks $track] [list [list $x1 $x2 $is_quiet]]]
        set plan($name,track,$kind,$net) $track
    }
    set plan($name,tracks,$kind) [llength $tracks]
}

# Row heights from the bottom up; a gap separates the NMOS rows from the well
proc stack_rows {y0} {
    global plan rule
    set y $y0
    set previous n
    foreach name $plan(rows) {
        if {$plan($name,type) ne $previous} {
            incr y $rule(row_gap)
            set plan(well_bottom) [expr {$y - $rule(row_gap) / 2}]
            set previous $plan($name,type)
        }
        set plan($name,bottom) $y
        set gate_tracks [expr {max($plan($name,tracks,gate) - 1, 0)}]
        set diff_tracks [expr {max($plan($name,tracks,diff) - 1, 0)}]
        set base [expr {$y + 450 + $rule(gate_track0) + $rule(track) * $gate_tracks}]
        set top [expr {$base + $plan($name,height)}]
        set plan($name,y) $base
        set plan($name,gate_y0) [expr {$base - $rule(gate_track0)}]
        set plan($name,diff_y0) [expr {$top + $rule(diff_track0)}]
        set plan($name,tie) [expr {$top + $rule(diff_track0) + $rule(track) * $diff_tracks + 750}]
        set y [expr {$plan($name,tie) + 200}]
        set plan($name,top) $y
    }
    set plan(well_top) [expr {$y + 400}]
    set plan(top) [expr {$plan(well_top) + 500}]
}

proc track_y {name kind net} {
    global plan rule
    set track $plan($name,track,$kind,$net)
    if {$kind eq "gate"} {
        return [expr {$plan($name,gate_y0) - $rule(track) * $track}]
    }
    return [expr {$plan($name,diff_y0) + $rule(track) * $track}]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
proc draw_row {name} {
    global plan rule
    set type $plan($name,type)
    set rail $plan($name,rail)
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set diff_contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set base $plan($name,y)
    set half [expr {$rule(cont) / 2}]

    foreach strip $plan($name,diff) {
        lassign $strip x1 x2 width
        draw $diff $x1 $base $x2 [expr {$base + $width}]
    }

    # Gates, contacted below the diffusion
    foreach gate $plan($name,gates) {
        lassign $gate x net length left width
        set top [expr {$base + $width + $rule(poly_end)}]
        if {$length >= $rule(gate_pad)} {
            draw poly $left [expr {$base - 480}] [expr {$left + $length}] $top
        } else {
            draw poly $left [expr {$base - 180}] [expr {$left + $length}] $top
            draw poly [expr {$x - 150}] [expr {$base - 480}] [expr {$x + 150}] [expr {$base - 180}]
        }
        set track [track_y $name gate $net]
        draw m1 [expr {$x - $half}] [expr {$track - 150}] [expr {$x + $half}] [expr {$base - 200}]
        draw pc [expr {$x - $half}] [expr {$base - 410}] [expr {$x + $half}] [expr {$base - 250}]
        draw_via via1 $x $track
    }

    # Drain and source columns; rail columns run on to the tie
    foreach column $plan($name,columns) {
        lassign $column x net width
        if {$net eq $rail} {
            set reach $plan($name,tie)
        } else {
            set track [track_y $name diff $net]
            set reach [expr {$track + 150}]
        }
        draw m1 [expr {$x - $half}] [expr {$base + 20}] [expr {$x + $half}] $reach
        draw $diff_contact [expr {$x - $half}] [expr {$base + $rule(diff_cont)}] \
            [expr {$x + $half}] [expr {$base + $width - $rule(diff_cont)}]
        if {$net ne $rail} { draw_via via1 $x $track }
    }

    # Substrate or well tie
    set tie $plan($name,tie)
    set x1 $plan(rows_x)
    set x2 $plan($name,end)
    set tap [expr {$type eq "n" ? "psd" : "nsd"}]
    set tap_contact [expr {$type eq "n" ? "psc" : "nsc"}]
    draw $tap $x1 [expr {$tie - 200}] $x2 [expr {$tie + 200}]
    draw $tap_contact [expr {$x1 + 100}] [expr {$tie - 80}] [expr {$x2 - 100}] [expr {$tie + 80}]
}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------
# A cap_cmim from the kit's generator, centred at x y, with a Metal4 stub for
# each plate on its right: the top plate through TopMetal1 and TopVia1, the
# bottom plate from a Metal5 tab. Returns the stub end and heights, top plate
# first.
proc draw_mim {name x y size} {
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w [expr {$size / 1000.0}]
    dict set parameters l [expr {$size / 1000.0}]
    dict set parameters doports 0
    set half [expr {$size / 2 + 600}]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x - $half}]] [um [expr {$y - $half}]]
    magic::gencell sg13g2::cap_cmim $name {*}$parameters

    set edge [expr {$x + $half}]
    set upper [expr {$y + $size / 2 - 1120}]
    set lower [expr {$y - $half + 1000}]

    draw m6 [expr {$x + 1000}] [expr {$upper - 820}] [expr {$edge + 1600}] [expr {$upper + 820}]
    draw m5 [expr {$edge + 600}] [expr {$upper - 310}] [expr {$edge + 2000}] [expr {$upper + 310}]
    draw_via via5 [expr {$edge + 910}] $upper 620
    draw_via via4 [expr {$edge + 1700}] $upper

    draw m5 [expr {$x + 1000}] [expr {$lower - 300}] [expr {$edge + 2000}] [expr {$lower + 300}]
    draw_via via4 [expr {$edge + 1700}] $lower
    return [list [expr {$edge + 1550}] $upper $lower]
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------
proc draw_tracks {name} {
    global plan rule
    foreach kind {gate diff} {
        foreach net $plan($name,nets,$kind) {
            set y [track_y $name $kind $net]
            lassign $plan($name,run,$kind,$net) x1 x2
            draw m2 $x1 [expr {$y - 150}] $x2 [expr {$y + 150}]
            if {[info exists plan(trunk,$net)]} {
                draw_via via2 $plan(trunk,$net) $y
                lappend plan(span,$net) $y
            }
        }
    }

    # The tie strip joins the rail trunk through Metal2 beside it
    set rail $plan($name,rail)
    set x $plan(trunk,$rail)
    set y $plan($name,tie)
    if {[info exists plan(narrow_rails)]} {
        join_tie $name $x $y
    } else {
        draw m1 [expr {$x - 1000}] [expr {$y - 130}] [expr {$plan($name,end) - 50}] [expr {$y + 130}]
        draw m2 [expr {$x - 650}] [expr {$y - 150}] [expr {$x + 650}] [expr {$y + 150}]
        draw_via via1 [expr {$x - 500}] $y
        draw_via via2 [expr {$x + 500}] $y
    }
    lappend plan(span,$rail) $y
}

# A trunk no wider than a track takes the tie through stacked vias
proc join_tie {name x y} {
    global plan
    set x1 [expr {min($x - 150, $plan(rows_x) + 50)}]
    set x2 [expr {max($x + 150, $plan($name,end) - 50)}]
    draw m1 $x1 [expr {$y - 130}] $x2 [expr {$y + 130}]
    draw m2 [expr {$x - 300}] [expr {$y - 150}] [expr {$x + 300}] [expr {$y + 150}]
    draw_via via1 $x $y
    draw_via via2 $x $y
}

proc draw_trunks {ports} {
    global plan rule
    foreach key [array names plan -glob span,*] {
        set net [string range $key 5 end]
        if {$plan($key) eq ""} { continue }
        set width [expr {$net in {VDD VSS} ? $rule(power_wire) : $rule(wire)}]
        set x $plan(trunk,$net)
        set y1 [expr {[tcl::mathfunc::min {*}$plan($key)] - 150}]
        set y2 [expr {[tcl::mathfunc::max {*}$plan($key)] + 150}]
        if {$net in $ports} { set y2 $plan(top) }
        draw m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    }
    set index 1
    foreach net $ports {
        set width [expr {$net in {VDD VSS} ? $rule(power_wire) : $rule(wire)}]
        set x $plan(trunk,$net)
        draw_port $net $index metal3 [expr {$x - $width / 2}] [expr {$plan(top) - 300}] \
            [expr {$x + $width / 2}] $plan(top)
        incr index
    }
}

