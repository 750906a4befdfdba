# ---------------------------------------------------------------------------
# ota.tcl  folded-cascode OTA rows, capacitors and trunks
# ---------------------------------------------------------------------------
# Matched groups are common-centroid in x: the tail with the vbn mirror, the
# CMFB sinks, and the PMOS sources with their diode. The input pair is a
# cross-coupled quad over rows ota_n3 and ota_n4, which sit under the PMOS
# sources so that the folding nodes stay short. The CMFB switches sit on
# either side of the well boundary, beside their capacitors.
proc ota_plan {} {
    global plan
    set plan(rows) {}

    row ota_n1 n [list \
        [list 10000 [pairs VSS vbn/2000 {tail vbn tail nb1 tail vbn tail}]] \
        {10000 {VSS vbn/2000 nb6}} \
        {2000  {vrn vrc/2000 VSS}} \
        {10000 {vbn IB/1000 IB IB/1000 vbn IB/1000 IB IB/1000 vbn}}]

    row ota_n2 n [list \
        [list 10000 [pairs VSS VCG/2000 {sinkn sinkp sinkp sinkn}]] \
        {10000 {nb1 IB/1000 vbp IB/1000 nb1}} \
        {10000 {nb6 IB/1000 vcp}} \
        {10000 {vrn vrc/1000 vrc}}]

    row ota_n3 n {
        {10000 {foldn GP/1000 tail GN/1000 foldp} VSS}
        {10000 {sinkn gcn/500 ON gcn/500 sinkn}}
        {10000 {sinkp gcp/500 OP gcp/500 sinkp}}
        {10000 {dan dan/2000 VSS dan/2000 gcn}}
        {10000 {dap dap/2000 VSS dap/2000 gcp}}
    }

    row ota_n4 n {
        {10000 {foldp GN/1000 tail GP/1000 foldn} VSS}
        {300   {lsn foldn/500 VDD foldp/500 lsp}}
        {300   {VDD xcp/500 lsr}}
        {10000 {lsn vbn/2000 VSS vbn/2000 lsp}}
        {10000 {lsr vbn/2000 VSS}}
        {10000 {dbn dbn/2000 VSS dbn/2000 gpn}}
        {10000 {dbp dbp/2000 VSS dbp/2000 gpp}}
        {2000  {VCM P1/130 rtp P2/130 OP}}
        {2000  {VCM P1/130 rtn P2/130 ON}}
        {300   {vbn P1/130 rbp P2/130 VCS}}
        {300   {vbn P1/130 rbn P2/130 VCS}}
    }

    row ota_p1 p [list \
        [list 10000 [pairs VDD vbp/1000 {foldn foldp foldp foldn xbp foldn foldp foldp foldn}]] \
        {10000 {foldn gpn/500 ON gpn/500 foldn}} \
        {10000 {foldp gpp/500 OP gpp/500 foldp}} \
        {2000  {VCM P1B/130 rtp P2B/130 OP}} \
        {2000  {VCM P1B/130 rtn P2B/130 ON}}]

    row ota_p2 p {
        {10000 {VDD vbp/1000 tan vbp/1000 VDD vbp/1000 tap vbp/1000 VDD vbp/1000 tbn vbp/1000 VDD vbp/1000 tbp vbp/1000 VDD vbp/1000 vrc}}
        {5000  {gcn sinkn/500 tan vrn/500 dan}}
        {5000  {gcp sinkp/500 tap vrn/500 dap}}
        {5000  {gpn lsn/500 tbn lsr/500 dbn}}
        {5000  {gpp lsp/500 tbp lsr/500 dbp}}
        {10000 {xbp vcp/500 vbp vcp/500 xbp}}
        {10000 {vcp vcp/500 xcp}}
        {2000  {xcp vcp/1000 VDD}}
    }
}

# Capacitors: name, top plate, bottom plate, side (nm) and the row beside it
set ota_caps {
    CBN gpn VDD 11500 ota_n1
    CBP gpp VDD 11500 ota_n2
    CM1 VCS OP  5700 ota_n3
    CM2 VCS ON  5700 ota_n3
    CR1 rbp rtp 5700 ota_n4
    CR2 rbn rtn 5700 ota_n4
    CC1 OP  ON  7000 ota_p1
    CC2 ON  OP  7000 ota_p2
}

set ota_ports {VDD VSS GP GN OP ON VCM IB P1 P1B P2 P2B VCS VCG}

# Trunk order: the folding nodes and the cascode loops first
set ota_priority {
    foldn foldp gcn gcp gpn gpp sinkn sinkp GP GN OP ON tail dan dap dbn dbp
    lsn lsp lsr VCS VCG
}

proc draw_ota {} {
    global plan rule ota_caps ota_ports ota_priority

    load ota
    ota_plan

    # Left to right: capacitors, rails, rows
    # The column is as wide as the 200 fF booster capacitors with their
    # plate straps, 1.2 um clear of the rails.
    set cap_x 6700
    set plan(rows_x) [expr {[add_rails 16250] + 600}]
    place_rows $plan(rows_x)

    set cap_nets {}
    foreach {name top bottom size band} $ota_caps {
        add_unique cap_nets $top
        add_unique cap_nets $bottom
    }
    foreach name $plan(rows) {
        foreach net [concat $plan($name,nets,gate) $plan($name,nets,diff)] {
            incr count($net)
        }
    }
    set nets {}
    foreach net [concat $ota_priority $ota_ports [lsort [array names count]]] {
        if {$net in {VDD VSS} || ![info exists count($net)]} { continue }
        if {$count($net) > 1 || $net in $cap_nets || $net in $ota_ports} { add_unique nets $net }
    }
    set quiet {foldn foldp OP ON GP GN VCS VCG P1 P2 P1B P2B}
    assign_trunks $nets $ota_ports $ota_caps $quiet

    foreach name $plan(rows) {
        pack_tracks $name gate $quiet
        pack_tracks $name diff $quiet
    }
    stack_rows 0

    # Rows, well and wiring
    foreach name $plan(rows) {
        draw_row $name
        draw_tracks $name
    }
    draw nwell [expr {$plan(rows_x) - 600}] $plan(well_bottom) [expr {$plan(right) + 600}] $plan(well_top)

    # Capacitors stacked beside their rows, plates to trunks on Metal4
    set floor 0
    foreach {name top bottom size band} $ota_caps {
        set half [expr {$size / 2 + 600}]
        set y [expr {max($floor, $plan($band,bottom)) + $half}]
        if {$y + $half > $plan($band,top)} { error "$name does not fit beside $band" }
        lassign [draw_mim $name $cap_x $y $size] x_stub upper lower
        foreach net [list $top $bottom] level [list $upper $lower] {
            set x $plan(trunk,$net)
            draw m4 [expr {$x_stub - 150}] [expr {$level - 150}] [expr {$x + 150}] [expr {$level + 150}]
            draw_via via3 $x $level
            lappend plan(span,$net) $level
        }
        set floor [expr {$y + $half + 1600}]
    }

    draw_trunks $ota_ports
}

