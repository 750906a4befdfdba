# ---------------------------------------------------------------------------
# core.tcl  placement and wiring of the drawn core
# ---------------------------------------------------------------------------
# Coordinates are integers in nanometres. x = 0 is the axis of the capacitor
# array, about which the positive half (left) and the negative half (right)
# are mirrored, and y = 0 is the bottom edge of the core.

array set core {
    cell_gap      1500
    boot_gap      2000
    axis_gap      2500
    corridor_pitch 1500
    clearance     1000
    row_space      600
    pin_space      300
    rail          2000
    vref_track    2000
    vref_strap    3000
    ring_inset    1000
    ring_width    1000
    ring_margin   4000
    ota_gap       4000
    exit_pitch     900
    gate_pitch    1800
    bias_gap      5000
    row_end       3000
}

# ---------------------------------------------------------------------------
# Cells and instances
# ---------------------------------------------------------------------------
set core_cell_pins {
    ota     {VDD VSS GP GN OP ON VCM IB P1 P1B P2 P2B VCS VCG}
    capnet  {XP XN BP BN ZP ZN R1 R2 R3 R4 Y2 Y4 VX VSS}
    swboot  {A B ON ONB VDD VSS}
    swref   {A B ON ONB VDD VSS}
    swgate  {A B ON ONB VDD VSS}
    swnmos  {A B ON ONB VSS}
    swshare {A B ON ONB VDD VSS}
    swtee   {A B ON ONB BIAS VSS}
}

# Pin nets of every instance, as in the schematic of the core
set core_instances {
    xota   ota     {VDD VDD VSS VSS GP ZN GN ZP OP OP ON ON VCM VCM IB IB P1 P1 P1B P1B P2 P2 P2B P2B VCS VC VCG VC}
    xcaps  capnet  {XP XP XN XN BP BP BN BN ZP ZP ZN ZN R1 R1 R2 R2 R3 R3 R4 R4 Y2 Y2 Y4 Y4 VX VX VSS VSS}
    xinp   swboot  {A INP  B BP ON IN ONB INB VDD VDD VSS VSS}
    xinn   swboot  {A INN  B BN ON IN ONB INB VDD VDD VSS VSS}
    xflp   swboot  {A OP   B BP ON FL ONB FLB VDD VDD VSS VSS}
    xfln   swboot  {A ON   B BN ON FL ONB FLB VDD VDD VSS VSS}
    xrstp  swnmos  {A XP   B VX ON XR ONB XRB VSS VSS}
    xrstn  swnmos  {A XN   B VX ON XR ONB XRB VSS VSS}
    xazp   swgate  {A ZP   B OP ON AZ ONB AZB VDD VDD VSS VSS}
    xazn   swgate  {A ZN   B ON ON AZ ONB AZB VDD VDD VSS VSS}
    xpre1  swtee   {A R1   B VSS ON PR ONB PRB BIAS VX VSS VSS}
    xshr12 swshare {A R2   B R1 ON SH ONB SHB VDD VDD VSS VSS}
    xref2  swref   {A VREF B R2 ON RF ONB RFB VDD VDD VSS VSS}
    xpre3  swref   {A VREF B R3 ON PR ONB PRB VDD VDD VSS VSS}
    xshr34 swshare {A R4   B R3 ON SH ONB SHB VDD VDD VSS VSS}
    xref4  swref   {A VSS  B R4 ON RF ONB RFB VDD VDD VSS VSS}
    xrest2 swnmos  {A Y2   B VX ON RS ONB RSB VSS VSS}
    xrest4 swnmos  {A Y4   B VX ON RS ONB RSB VSS VSS}
    xst2   swnmos  {A Y2   B XP ON ST ONB STB VSS VSS}
    xst4   swnmos  {A Y4   B XN ON ST ONB STB VSS VSS}
    xcr2   swnmos  {A Y2   B XN ON CR ONB CRB VSS VSS}
    xcr4   swnmos  {A Y4   B XP ON CR ONB CRB VSS VSS}
}

# The switch row, from the axis outward: each slot holds the left instance
# and its mirrored twin on the right (- for an empty place). A corridor takes
# nets from the array's channel down to the OTA's, left net first.
set core_row {
    {gap      axis_gap}
    {slot     xrest2 xrest4}
    {gap      cell_gap}
    {slot     xpre1  -}
    {gap      cell_gap}
    {slot     xshr12 xshr34}
    {gap      boot_gap}
    {slot     xst2   xst4}
    {gap      cell_gap}
    {slot     xcr4   xcr2}
    {gap      cell_gap}
    {slot     xrstp  xrstn}
    {gap      boot_gap}
    {slot     xref2  xref4}
    {gap      cell_gap}
    {slot     -      xpre3}
    {corridor ZP ZN OP ON}
    {slot     xazp   xazn}
    {gap      boot_gap}
    {slot     xflp   xfln}
    {gap      boot_gap}
    {slot     xinp   xinn}
}

# R1's track runs on to x = -60 um, past its last stub, so that R1 carries
# the wiring capacitance of R2, whose reference switch lies farther out
set core_balance {R1 -60000}

set core_ports {
    VDD VSS VREF INP INN VCM VX IB P1 P1B P2 P2B
    IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB OP ON
}
set core_gates {IN INB FL FLB XR XRB AZ AZB PR PRB SH SHB RF RFB RS RSB ST STB CR CRB}

proc nm {value} {
    return [expr {round($value * 1000)}]
}

# Port boxes and bounding box of a drawn cell, read back from its labels
proc read_cell {cell names} {
    global cell_pin cell_box
    load $cell
    select top cell
    set cell_box($cell) [lmap value [box values] {nm $value}]
    foreach name $names {
        box values 0 0 0 0
        findlabel $name
        set found [lmap value [box values] {nm $value}]
        lassign $found x1 y1 x2 y2
        if {$x2 - $x1 > 2100 || $x2 - $x1 < 300} { error "$cell: no port $name" }
        set cell_pin($cell,$name) $found
    }
}

# An instance placed with its bounding box from x1 (nm) and its bottom at y,
# mirrored left to right when flip is set
proc place_instance {name x1 y flip} {
    global core_cells cell_box inst
    set cell $core_cells($name)
    lassign $cell_box($cell) bx1 by1 bx2 by2
    if {$flip} {
        set origin [expr {$x1 + $bx2}]
    } else {
        set origin [expr {$x1 - $bx1}]
    }
    set inst($name) [list $cell $origin [expr {$y - $by1}] $flip]
}

# A pin of a placed instance: net, centre, half width and edge (y)
proc instance_pin {name pin} {
    global inst cell_pin cell_box core_pin_net
    lassign $inst($name) cell origin base flip
    lassign $cell_pin($cell,$pin) x1 y1 x2 y2
    if {$flip} {
        set centre [expr {$origin - ($x1 + $x2) / 2}]
    } else {
        set centre [expr {$origin + ($x1 + $x2) / 2}]
    }
    lassign $cell_box($cell) - by1 - by2
    set edge [expr {$y2 >= $by2 - 10 ? $base + $by2 : $base + $by1}]
    return [list $core_pin_net($name,$pin) $centre [expr {($x2 - $x1) / 2}] $edge]
}

# ---------------------------------------------------------------------------
# Channel routing
# ---------------------------------------------------------------------------
# A channel has pins on its top side (stubs that come down into it) and its
# bottom side (stubs that come up), given as {net x half y}. Nets run on
# Metal4 tracks and reach their pins on Metal3. A top pin and a bottom pin of
# two nets that face each other put the top net's track above the other.
# Bands fill from the top down, one after another, and extra points only
# stretch a track. Tracks of two groups that overlap never lie on
# neighbouring rows, unless one is a rail.
proc plan_channel {name top bottom extra widths bands groups} {
    global channel core
    set nets {}
    foreach side {top bottom extra} {
        foreach pin [set $side] {
            lassign $pin net x half
            add_unique nets $net
            lappend xs($net) [expr {$x - $half}] [expr {$x + $half}]
        }
    }

    # Order between nets whose stubs meet
    foreach net $nets { set above($net) {} }
    foreach upper $top {
        lassign $upper net_a xa ha
        foreach lower $bottom {
            lassign $lower net_b xb hb
            if {$net_a eq $net_b} { continue }
            if {abs($xa - $xb) < $ha + $hb + $core(pin_space)} {
                add_unique above($net_b) $net_a
            }
        }
    }

    set band_of {}
    foreach net $nets {
        set band [expr {[llength $bands] - 1}]
        for {set index 0} {$index < [llength $bands]} {incr index} {
            if {$net in [lindex $bands $index]} { set band $index; break }
        }
        dict set band_of $net $band
        set group($net) other
        foreach {group_name members} $groups {
            if {$net in $members} { set group($net) $group_name }
        }
        set width($net) 300
        if {[dict exists $widths $net]} { set width($net) [dict get $widths $net] }
        set left($net) [tcl::mathfunc::min {*}$xs($net)]
        set right($net) [tcl::mathfunc::max {*}$xs($net)]
    }

    # Rows from the top
    set rows {}
    set placed {}
    set band 0
    set previous {}
    while {[llength $placed] < [llength $nets]} {
        set waiting [lsort -command [list compare_left [array get left]] \
            [lmap net $nets {expr {$net ni $placed && [dict get $band_of $net] == $band ? $net : [continue]}}]]
        if {$waiting eq ""} { incr band; continue }
        set row {}
        foreach net $waiting {
            set ready 1
            foreach other $above($net) {
                if {$other ni $placed} { set ready 0 }
            }
            if {!$ready} { continue }
            set fits 1
            foreach other $row {
                set space $core(row_space)
                if {$left($net) < $right($other) + $space && $left($other) < $right($net) + $space} { set fits 0 }
            }
            foreach other $previous {
                if {$group($net) eq $group($other) || "rail" in [list $group($net) $group($other)]} { continue }
                if {$left($net) < $right($other) && $left($other) < $right($net)} { set fits 0 }
            }
            if {$fits} { lappend row $net }
        }
        if {$row eq ""} {
            if {$previous eq ""} { error "$name: no order for [join $waiting]" }
            lappend rows {}
            set previous {}
            continue
        }
        lappend rows $row
        lappend placed {*}$row
        set previous $row
    }

    # Row heights
    set height $core(clearance)
    set offsets {}
    foreach row $rows {
        set row_width 300
        foreach net $row { set row_width [expr {max($row_width, $width($net))}] }
        lappend offsets [expr {$height + $row_width / 2}]
        incr height [expr {$row_width + $core(row_space)}]
    }
    incr height [expr {$core(clearance) - $core(row_space)}]

    set channel($name,rows) $rows
    set channel($name,offsets) $offsets
    set channel($name,height) $height
    foreach net $nets {
        set channel($name,span,$net) [list $left($net) $right($net)]
        set channel($name,width,$net) $width($net)
    }
    set channel($name,nets) $nets
    return $height
}

proc compare_left {lefts a b} {
    set la [dict get $lefts $a]
    set lb [dict get $lefts $b]
    return [expr {$la < $lb ? -1 : ($la > $lb ? 1 : [string compare $a $b])}]
}

# Tracks, stubs and vias of a planned channel whose top edge is at y_top
proc draw_channel {name y_top top bottom} {
    global channel
    foreach row $channel($name,rows) offset $channel($name,offsets) {
        foreach net $row { set track($net) [expr {$y_top - $offset}] }
    }

    # A net whose pins all share one column runs straight through
    set straight {}
    foreach net $channel($name,nets) {
        lassign $channel($name,span,$net) x1 x2
        set half [expr {$channel($name,width,$net) / 2}]
        set y $track($net)
        set channel($name,track,$net) $y
        set columns {}
        foreach pin [concat $top $bottom] {
            if {[lindex $pin 0] eq $net} { add_unique columns [lindex $pin 1] }
        }
        if {[llength $columns] == 1 && $x2 - $x1 <= 2 * $half} {
            lappend straight $net
            continue
        }
        draw m4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach side {top bottom} {
        foreach pin [set $side] {
            lassign $pin net x half edge
            set y $track($net)
            set wide [expr {$channel($name,width,$net) / 2}]
            if {$side eq "top"} {
                draw m3 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] $edge
            } else {
                draw m3 [expr {$x - $half}] $edge [expr {$x + $half}] [expr {$y + $wide}]
            }
            if {$net ni $straight} {
                draw via3 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Frame
# ---------------------------------------------------------------------------
# Substrate tie ring on VSS, on Metal1 and Metal2
proc draw_ring {x1 y1 x2 y2} {
    global core
    set width $core(ring_width)
    set bottom [list $x1 $y1 $x2 [expr {$y1 + $width}]]
    set top    [list $x1 [expr {$y2 - $width}] $x2 $y2]
    set left   [list $x1 $y1 [expr {$x1 + $width}] $y2]
    set right  [list [expr {$x2 - $width}] $y1 $x2 $y2]
    foreach side [list $bottom $top $left $right] {
        lassign $side a b c d
        draw psd $a $b $c $d
        draw m1 $a $b $c $d
        draw m2 $a $b $c $d
        draw psc [expr {$a + 200}] [expr {$b + 200}] [expr {$c - 200}] [expr {$d - 200}]
    }
    foreach side [list $bottom $top] {
        lassign $side a b c d
        draw via1 [expr {$a + 1200}] [expr {$b + 250}] [expr {$c - 1200}] [expr {$d - 250}]
    }
}

# Metal4 down to the ring's Metal2 at x y
proc drop_to_ring {x y size} {
    foreach layer {via3 m3 via2} { draw_via $layer $x $y $size }
}


# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
proc draw_core {} {
    global core core_cell_pins core_instances core_row core_ports core_gates
    global core_cells core_pin_net cell_box cell_pin inst channel

    foreach {cell names} $core_cell_pins { read_cell $cell $names }
    foreach {name cell nets} $core_instances {
        set core_cells($name) $cell
        foreach {pin net} $nets { set core_pin_net($name,$pin) $net }
    }
    load sar_core

    # Switch row in x
    # The array's VSS and VX ports lead straight down the axis.
    set axis [centre capnet VX]
    set corridors [list VSS [expr {[centre capnet VSS] - $axis}] VX 0]
    set slots {}
    set cursor 0
    set row_height 0
    foreach item $core_row {
        set arguments [lassign $item kind]
        switch $kind {
            gap {
                incr cursor $core([lindex $arguments 0])
            }
            slot {
                set width 0
                foreach name $arguments {
                    if {$name eq "-"} { continue }
                    lassign $cell_box($core_cells($name)) bx1 by1 bx2 by2
                    set width [expr {max($width, $bx2 - $bx1)}]
                    set row_height [expr {max($row_height, $by2 - $by1)}]
                }
                lappend slots {*}$arguments $cursor
                incr cursor $width
            }
            corridor {
                foreach {left right} $arguments {
                    incr cursor $core(corridor_pitch)
                    lappend corridors $left [expr {-$cursor}] $right $cursor
                }
                incr cursor $core(corridor_pitch)
            }
        }
    }
    set row_half $cursor

    # Exits to the bottom edge
    # The OTA's clocks and bias leave left of it, the switch gates and VX
    # beyond the right end of the row, where no stub comes down, and the
    # outputs straight down from their corridors.
    set exits {}
    set ota_centre [expr {([centre ota GN] + [centre ota GP]) / 2}]
    set ota_left [expr {$ota_centre - [lindex $cell_box(ota) 2]}]
    set x [expr {$ota_left - $core(ota_gap)}]
    foreach net {VCM P1 IB P1B P2 P2B} {
        lappend exits $net $x 150
        incr x -$core(exit_pitch)
    }
    foreach {net x} $corridors {
        if {$net in {OP ON}} { lappend exits $net $x 150 }
    }
    set x [expr {$row_half + $core(row_end)}]
    lappend exits VX $x 150
    incr x $core(bias_gap)
    foreach net $core_gates {
        lappend exits $net $x 150
        incr x $core(gate_pitch)
    }
    incr x $core(rail)
    lappend exits VDD $x [expr {$core(rail) / 2}]
    set vss_port [expr {$x + 2 * $core(rail)}]
    lappend exits VSS $vss_port [expr {$core(rail) / 2}]
    set half_width [expr {max($row_half, $vss_port + $core(rail) / 2) + $core(ring_margin)}]
    set ring_x [expr {$half_width - $core(ring_inset) - $core(ring_width) / 2}]

    # Vertical stack from the bottom: ring, OTA, OTA channel, switch row,
    # array channel, array, ring. The channels are planned on the x of every
    # pin first, which sets their heights.
    set ota_y [expr {$core(ring_inset) + $core(ring_width) + $core(ota_gap)}]
    set ota_top [expr {$ota_y + [lindex $cell_box(ota) 3] - [lindex $cell_box(ota) 1]}]
    switch_row $slots 0 $row_height
    place_instance xota [expr {$ota_centre - [lindex $cell_box(ota) 2]}] 0 1
    place_instance xcaps [expr {-[centre capnet VX] + [lindex $cell_box(capnet) 0]}] 0 0
    lassign [channel_pins $slots $corridors $exits $ota_centre $ota_y 0 0 0] top2 bottom2 top1 bottom1 extra1
    set extra2 [list [list VSS -$ring_x 500] [list VSS $ring_x 500]]
    set bands2 [list $core_gates {VSS} {VX} {VDD} {ZP ZN OP ON VC} {P1 P1B P2 P2B IB VCM}]
    set groups2 [list rail {VSS VDD} bias {VX IB VCM} gate_in {ZP ZN} out {OP ON} vc {VC} \
        clock {P1 P1B P2 P2B}]
    foreach net $core_gates { lappend groups2 $net $net }
    set height2 [plan_channel ota_channel $top2 $bottom2 $extra2 \
        [list VDD $core(rail) VSS $core(rail)] $bands2 $groups2]
    set groups1 [list r1 R1 r2 R2 r3 R3 r4 R4 plate {Y2 Y4} reference {VREF} bias {VX} \
        rail {VSS} summing {XP XN ZP ZN} driven {BP BN OP ON INP INN}]
    set height1 [plan_channel array_channel $top1 $bottom1 $extra1 \
        [list VREF $core(vref_track)] {{}} $groups1]

    set channel2_top [expr {$ota_top + $height2}]
    set row_top [expr {$channel2_top + $row_height}]
    set array_y [expr {$row_top + $height1}]
    set array_top [expr {$array_y + [lindex $cell_box(capnet) 3]}]
    set core_top [expr {$array_top + $core(ring_margin)}]

    # Instances
    switch_row $slots $row_top $row_height
    place_instance xota [expr {$ota_centre - [lindex $cell_box(ota) 2]}] $ota_y 1
    place_instance xcaps [expr {-[centre capnet VX] + [lindex $cell_box(capnet) 0]}] $array_y 0
    foreach name [lsort [array names inst]] {
        lassign $inst($name) cell origin base flip
        set orientation [expr {$flip ? "h" : ""}]
        getcell $cell {*}$orientation child 0 0 parent [um $origin] [um $base]
        identify $name
    }

    # Wiring
    lassign [channel_pins $slots $corridors $exits $ota_centre $ota_y \
        $channel2_top $row_top $core_top] top2 bottom2 top1 bottom1 extra1
    draw_channel ota_channel $channel2_top $top2 $bottom2
    draw_channel array_channel $array_y $top1 $bottom1
    foreach {net x} $corridors {
        draw m3 [expr {$x - 150}] $channel2_top [expr {$x + 150}] $row_top
    }

    # Ring, joined by the VSS rail at both ends and by its port
    set ring_y1 $core(ring_inset)
    set ring_y2 [expr {$core_top - $core(ring_inset)}]
    set ring_edge [expr {$half_width - $core(ring_inset)}]
    draw_ring -$ring_edge $ring_y1 $ring_edge $ring_y2
    set rail_y $channel(ota_channel,track,VSS)
    foreach x [list -$ring_x $ring_x] { drop_to_ring $x $rail_y 800 }
    draw via2 [expr {$vss_port - 800}] [expr {$ring_y1 + 200}] [expr {$vss_port + 800}] [expr {$ring_y1 + 800}]

    # Reference from the top edge on TopMetal2, landing on its track
    set track $channel(array_channel,track,VREF)
    draw m5 -1300 [expr {$track - 500}] 1300 [expr {$track + 500}]
    draw via4 -1100 [expr {$track - 300}] -500 [expr {$track + 300}]
    draw_via via5 600 $track 620
    draw m6 -1500 [expr {$track - 700}] 1500 [expr {$track + 4200}]
    draw via6 -1000 [expr {$track + 1800}] 1000 [expr {$track + 3800}]
    set strap [expr {$core(vref_strap) / 2}]
    draw m7 -$strap [expr {$track + 1500}] $strap $core_top

    # Ports
    set index 1
    foreach net $core_ports {
        if {$net eq "VREF"} {
            draw_port $net $index metal7 -$strap [expr {$core_top - 300}] $strap $core_top
        } elseif {$net in {INP INN}} {
            set x [lindex [instance_pin [expr {$net eq "INP" ? "xinp" : "xinn"}] A] 1]
            draw_port $net $index metal3 [expr {$x - 150}] [expr {$core_top - 300}] [expr {$x + 150}] $core_top
        } else {
            set found 0
            foreach {exit x half} $exits {
                if {$exit eq $net} {
                    draw_port $net $index metal3 [expr {$x - $half}] 0 [expr {$x + $half}] 300
                    set found 1
                }
            }
            if {!$found} { error "port $net has no exit" }
        }
        incr index
    }

    select top cell
    puts "sar_core: [box values]"
}

proc centre {cell pin} {
    global cell_pin
    lassign $cell_pin($cell,$pin) x1 - x2
    return [expr {($x1 + $x2) / 2}]
}

# Left and right instances of every slot, tops aligned at row_top
proc switch_row {slots row_top row_height} {
    global core_cells cell_box
    foreach {left right inner} $slots {
        foreach name [list $left $right] flip {0 1} {
            if {$name eq "-"} { continue }
            lassign $cell_box($core_cells($name)) bx1 by1 bx2 by2
            set width [expr {$bx2 - $bx1}]
            set x1 [expr {$flip ? $inner : -$inner - $width}]
            place_instance $name $x1 [expr {$row_top - ($by2 - $by1)}] $flip
        }
    }
}

# Pins of both channels, as {net x half edge}
proc channel_pins {slots corridors exits ota_centre ota_y channel2_top row_top core_top} {
    global core_cell_pins inst
    set top2 {}
    set bottom2 {}
    set top1 {}
    set bottom1 {}
    set extra1 {}
    foreach {left right inner} $slots {
        foreach name [list $left $right] {
            if {$name eq "-"} { continue }
            set cell [lindex $inst($name) 0]
            foreach pin [dict get $core_cell_pins $cell] {
                set entry [instance_pin $name $pin]
                if {$pin in {A B}} {
                    lappend bottom1 $entry
                } else {
                    lappend top2 $entry
                }
            }
        }
    }
    foreach {net x} $corridors {
        lappend bottom1 [list $net $x 150 $row_top]
        lappend top2 [list $net $x 150 $channel2_top]
    }
    foreach pin [dict get $core_cell_pins ota] {
        lappend bottom2 [instance_pin xota $pin]
    }
    foreach {net x half} $exits {
        lappend bottom2 [list $net $x $half 0]
    }
    foreach pin [dict get $core_cell_pins capnet] {
        lappend top1 [instance_pin xcaps $pin]
    }
    foreach name {xinp xinn} net {INP INN} {
        lappend top1 [list $net [lindex [instance_pin $name A] 1] 150 $core_top]
    }
    lappend extra1 [list VREF 0 1300]
    foreach {net length} $::core_balance {
        lappend extra1 [list $net $length 150]
    }
    return [list $top2 $bottom2 $top1 $bottom1 $extra1]
}
