# ---------------------------------------------------------------------------
# switches.tcl  analog switch cells between the OTA and the array
# ---------------------------------------------------------------------------
set switch_rail  600
set switch_quiet {A B G}

# ---------------------------------------------------------------------------
# Device plans
# ---------------------------------------------------------------------------
# Dummies take back half of the switch's channel charge on their own side,
# so each is a single finger of half the width with both sides on that pin.
proc swnmos_plan {} {
    row sw_n n {
        {500  {A ONB/130 A}}
        {1000 {A ON/130 B}}
        {500  {B ONB/130 B}}
    }
}

proc swshare_plan {} {
    row share_n n {
        {300 {A ONB/130 A}}
        {600 {A ON/130 B}}
        {300 {B ONB/130 B}}
    }
    row share_p p {
        {600  {A ON/130 A}}
        {1200 {A ONB/130 B}}
        {600  {B ON/130 B}}
    }
}

proc swtee_plan {} {
    row tee_n n {
        {500 {A ON/130 MID ON/130 B}}
        {500 {MID ONB/130 BIAS}}
    }
}

# From the bottom: the ONB delay chain and M7 in the VDD well, the NMOS
# rows, and the boost devices M2 and M3 in a well of their own on TOP. The
# switch row and the TOP row hold every device on G but M8, which sits in
# its isolated p-well beside them (draw_isolated_nmos), so G stays short.
proc boot_plan {width drive held} {
    row boot_vdd p {
        {1000 {GATEP ON/130 VDD}}
        {300  {ONBN ONB/500 VDD ONBN/500 ONBD}}
    }
    row boot_delay n {
        {1000 {BOT ONBD/130 VSS ONBD/1000 VSS}}
        {300  {ONBN ONB/500 VSS ONBN/500 ONBD}}
        {500  {MID ONB/130 VSS}}
    }
    row boot_switch n [list \
        [list $width [list $held G/130 $drive]] \
        [list 300 [list BOT G/500 $drive]] \
        {500 {BOT ON/130 GATEP G/130 BOT}}]
    row boot_top p {
        {500  {VDD G/130 TOP}}
        {1000 {TOP GATEP/130 G}}
    } TOP
}

# ---------------------------------------------------------------------------
# Isolated NMOS
# ---------------------------------------------------------------------------
# M8 in its isolated p-well, drawn as Magic draws the kit's isolbox: nBuLay
# under an NWell ring with its tie on VDD. The tap on MID sits beside the
# source, and the gate goes straight to the ring. nBuLay encloses the
# active areas by 1.24 um (nmosi.b) and the ring overlaps it by 0.65 um
# (nmosi.d), so the box is 4.71 by 4.28 um. MID leaves over the top of the
# ring, 2 um from G, because a Metal4 pair 0.4 um apart put 1.1 fF between
# them. Returns the Metal4 stubs of G and MID and the Metal1 point of the
# ring, as net x y.
proc draw_isolated_nmos {x y} {
    set width  4710
    set height 4280
    set ring   1050
    set tie    525
    set cx [expr {$x + 1640}]
    set cy [expr {$y + 1640}]

    # Wells and ring
    draw dnwell [expr {$x + 400}] [expr {$y + 400}] [expr {$x + $width - 400}] [expr {$y + $height - 400}]
    foreach {x1 y1 x2 y2} [list 0 0 $width $ring  0 [expr {$height - $ring}] $width $height \
                                0 0 $ring $height  [expr {$width - $ring}] 0 $width $height] {
        draw nwell [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
    set left   [expr {$x + $tie}]
    set right  [expr {$x + $width - $tie}]
    set bottom [expr {$y + $tie}]
    set top    [expr {$y + $height - $tie}]
    foreach {x1 y1 x2 y2} [list $left $bottom $right $bottom  $left $top $right $top \
                                $left $bottom $left $top  $right $bottom $right $top] {
        draw nsd [expr {$x1 - 155}] [expr {$y1 - 155}] [expr {$x2 + 155}] [expr {$y2 + 155}]
        draw nsc [expr {$x1 - 80}] [expr {$y1 - 80}] [expr {$x2 + 80}] [expr {$y2 + 80}]
        draw m1  [expr {$x1 - 130}] [expr {$y1 - 130}] [expr {$x2 + 130}] [expr {$y2 + 130}]
    }

    # Tap on MID, then M8 from MID to G
    draw psd [expr {$cx}] [expr {$cy}] [expr {$cx + 300}] [expr {$cy + 1000}]
    draw psc [expr {$cx + 70}] [expr {$cy + 70}] [expr {$cx + 230}] [expr {$cy + 930}]
    draw ndiff [expr {$cx + 600}] [expr {$cy}] [expr {$cx + 1430}] [expr {$cy + 1000}]
    foreach column {750 1280} {
        draw ndc [expr {$cx + $column - 80}] [expr {$cy + 70}] [expr {$cx + $column + 80}] [expr {$cy + 930}]
        draw m1  [expr {$cx + $column - 80}] [expr {$cy + 20}] [expr {$cx + $column + 80}] [expr {$cy + 980}]
    }
    draw m1 [expr {$cx + 70}] [expr {$cy + 20}] [expr {$cx + 230}] [expr {$cy + 1240}]
    draw m1 [expr {$cx + 70}] [expr {$cy + 980}] [expr {$cx + 830}] [expr {$cy + 1240}]

    # Gate on VDD through the ring
    draw poly [expr {$cx + 950}] [expr {$cy - 180}] [expr {$cx + 1080}] [expr {$cy + 1200}]
    draw poly [expr {$cx + 865}] [expr {$cy - 480}] [expr {$cx + 1165}] [expr {$cy - 180}]
    draw pc   [expr {$cx + 935}] [expr {$cy - 410}] [expr {$cx + 1095}] [expr {$cy - 250}]
    draw m1   [expr {$cx + 935}] $bottom [expr {$cx + 1095}] [expr {$cy - 200}]

    # Stacked vias up to Metal4
    set stubs {}
    foreach net {MID G} column {750 1280} level {850 150} {
        set px [expr {$cx + $column}]
        set py [expr {$cy + $level}]
        draw m2 [expr {$px - 150}] [expr {$py - 300}] [expr {$px + 150}] [expr {$py + 300}]
        draw m3 [expr {$px - 150}] [expr {$py - 300}] [expr {$px + 150}] [expr {$py + 300}]
        draw_via via1 $px $py
        draw_via via2 $px $py
        draw_via via3 $px $py
        if {$net eq "MID"} {
            set py $top
            draw m4 [expr {$px - 150}] [expr {$py - 150}] [expr {$px + 150}] [expr {$cy + 1000}]
        }
        lappend stubs $net $px $py
    }
    lappend stubs VDD $right [expr {$y + $height / 2}]
    return $stubs
}

# ---------------------------------------------------------------------------
# Cell frame
# ---------------------------------------------------------------------------
# Rails from x0 rightwards, returning the left edge of the rows
proc add_switch_rails {x0 rails} {
    global plan switch_rail
    set plan(narrow_rails) 1
    set x [expr {$x0 + $switch_rail / 2}]
    foreach rail $rails {
        set plan(trunk,$rail) $x
        set plan(span,$rail) {}
        incr x [expr {$switch_rail + 400}]
    }
    return [expr {$x - $switch_rail / 2}]
}

proc trunk_width {net} {
    global rule switch_rail
    return [expr {$net in {VDD VSS} ? $switch_rail : $rule(wire)}]
}

# Metal4 from a column stub at x y to the trunk of net
proc join_stub {net x y} {
    global plan
    set trunk $plan(trunk,$net)
    draw m4 [expr {$x - 150}] [expr {$y - 150}] [expr {$trunk + 150}] [expr {$y + 150}]
    draw_via via3 $trunk $y
    lappend plan(span,$net) $y
}

# Trunks of top pins run to the top edge, those of the other pins to y = 0
proc draw_switch_trunks {top bottom order} {
    global plan
    foreach key [array names plan -glob span,*] {
        set net [string range $key 5 end]
        if {$plan($key) eq ""} { continue }
        set half [expr {[trunk_width $net] / 2}]
        set x $plan(trunk,$net)
        set y1 [expr {[tcl::mathfunc::min {*}$plan($key)] - 150}]
        set y2 [expr {[tcl::mathfunc::max {*}$plan($key)] + 150}]
        if {$net in $top} { set y2 $plan(top) }
        if {$net in $bottom} { set y1 0 }
        draw m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
    set index 1
    foreach net $order {
        set half [expr {[trunk_width $net] / 2}]
        set x $plan(trunk,$net)
        if {$net in $top} {
            draw_port $net $index metal3 [expr {$x - $half}] [expr {$plan(top) - 300}] [expr {$x + $half}] $plan(top)
        } else {
            draw_port $net $index metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 300
        }
        incr index
    }
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
# Pins are labelled in the schematic's order. A column left of the rails
# holds the boot capacitor and M8 where asked.
proc draw_switch {name order top priority plan_script {column 0}} {
    global plan switch_quiet
    array unset plan
    set plan(rows) {}
    load $name
    eval $plan_script

    set bottom [lsearch -all -inline -not -regexp $order {^(A|B)$}]
    set rails [lsearch -all -inline -regexp $order {^(VDD|VSS)$}]
    # The column is as wide as CB with its plate straps
    set column_nets [expr {$column ? {TOP BOT G MID} : {}}]
    set column_right [expr {$column ? 11300 : 0}]
    set rails_x [expr {$column ? $column_right + 600 : 0}]
    set plan(rows_x) [expr {[add_switch_rails $rails_x $rails] + 400}]
    place_rows $plan(rows_x)

    # Trunks: the column's nets keep their slots over the whole cell, and a
    # well on its own net takes its trunk over its row
    foreach row_name $plan(rows) {
        foreach net [concat $plan($row_name,nets,gate) $plan($row_name,nets,diff)] {
            incr count($net)
        }
        set rail $plan($row_name,rail)
        if {$rail ni {VDD VSS}} {
            foreach entry $plan($row_name,columns) {
                lassign $entry x net
                if {$net eq $rail} { lappend plan($row_name,uses,diff,$rail) $x }
            }
        }
    }
    set nets {}
    foreach net [concat $priority $order $column_nets [lsort [array names count]]] {
        if {$net in {VDD VSS}} { continue }
        if {$net in $order || $net in $column_nets || ([info exists count($net)] && $count($net) > 1)} {
            add_unique nets $net
        }
    }
    set reserve {}
    foreach net $column_nets {
        lappend reserve column $net $net 0 [lindex $plan(rows) 0] column $net $net 0 [lindex $plan(rows) end]
    }
    assign_trunks $nets $top $reserve $switch_quiet $bottom 0

    foreach row_name $plan(rows) {
        pack_tracks $row_name gate $switch_quiet
        pack_tracks $row_name diff $switch_quiet
    }
    stack_rows 0

    # Rows and their wells
    foreach row_name $plan(rows) {
        draw_row $row_name
        draw_tracks $row_name
        if {$plan($row_name,type) eq "p"} {
            draw nwell [expr {$plan(rows_x) - 600}] [expr {$plan($row_name,bottom) - 500}] \
                [expr {$plan($row_name,end) + 600}] [expr {$plan($row_name,top) + 400}]
        }
    }

    # M8 at the top of the column beside G's rows, the boot capacitor below
    if {$column} {
        set iso_y [expr {$plan(top) - 4280 - 300}]
        set cap_y [expr {$iso_y - 1000 - 4650}]
        if {$cap_y < 4650} { error "$name: the column does not fit beside the rows" }
        lassign [draw_mim CB 4650 $cap_y 8100] x_stub upper lower
        join_stub TOP $x_stub $upper
        join_stub BOT $x_stub $lower
        foreach {net x y} [draw_isolated_nmos [expr {$column_right - 4710}] $iso_y] {
            if {$net eq "VDD"} {
                set rail $plan(trunk,VDD)
                draw m1 [expr {$x - 130}] [expr {$y - 150}] [expr {$rail + 150}] [expr {$y + 150}]
                draw m2 [expr {$rail - 300}] [expr {$y - 150}] [expr {$rail + 300}] [expr {$y + 150}]
                draw_via via1 $rail $y
                draw_via via2 $rail $y
                lappend plan(span,VDD) $y
            } else {
                join_stub $net $x $y
            }
        }
    }

    draw_switch_trunks $top $bottom $order
    select top cell
    puts "$name: [box values]"
}

proc draw_switches {output} {
    set cells {
        swnmos  {A B ON ONB VSS}      {swnmos_plan}             0
        swshare {A B ON ONB VDD VSS}  {swshare_plan}            0
        swtee   {A B ON ONB BIAS VSS} {swtee_plan}              0
        swboot  {A B ON ONB VDD VSS}  {boot_plan 2000 A B}      1
        swref   {A B ON ONB VDD VSS}  {boot_plan 500 A B}       1
        swgate  {A B ON ONB VDD VSS}  {boot_plan 1000 B A}      1
    }
    foreach {name order plan_script column} $cells {
        draw_switch $name $order {A B} {G A B} $plan_script $column
        gds write [file join $output $name.gds]
    }
}
