#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# soa_count.tcl  devices outside the safe operating area in a log
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/soa_count.tcl [--probe NAME] [--boosted NAME ...] [LOG]
#        (default LOG $SIGNOFF_DIR/run.log)
#
# With SWSOA = 1 the kit's PSP103 prints a line for every evaluation that
# passes a *_max limit, Newton iterations included, so devices are counted
# once for each limit they pass. The bench places a probe device that passes
# its limits for a moment: its lines prove that the check was on, and they
# are not counted. VGB is accepted on a device whose gate is a bootstrapped
# gate node (--boosted), because its channel is on whenever that gate is
# lifted above VDD; every other limit counts on those devices too. A NAME is
# one or more instance names joined by dots (xms, xinp.xms), and matches a
# device whose path holds them whole.

proc fail {message} {
    puts stderr "soa_count: $message"
    exit 1
}

set probe xsoaprobe
set boosted {}
set log ""
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        --probe {
            if {![llength $argv]} { fail "--probe needs a name" }
            set argv [lassign $argv probe]
        }
        --boosted {
            if {![llength $argv]} { fail "--boosted needs a name" }
            set argv [lassign $argv name]
            lappend boosted [string tolower $name]
        }
        default {
            if {$log ne ""} { fail "usage: soa_count.tcl [--probe NAME] [--boosted NAME ...] [LOG]" }
            set log $word
        }
    }
}
if {$log eq ""} {
    if {![info exists ::env(SIGNOFF_DIR)]} { fail "no log given and SIGNOFF_DIR unset" }
    set log [file join $::env(SIGNOFF_DIR) run.log]
}
if {[catch {open $log} handle]} { fail "cannot read $log" }

proc holds {instance name} {
    expr {[string first ".[string tolower $name]." ".$instance."] >= 0}
}

# Limit lines
set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
set pattern "^OSDI\\(debug\\) (\\S+): \\S+: (V\[a-z\]{2})=($number) has exceeded V\[a-z\]{2}_max=($number)\\s*\$"
set lines 0
set probed 0
set worst 0.0
set devices [dict create]
while {[gets $handle line] >= 0} {
    if {![string match "OSDI(debug)*exceeded*" $line]} { continue }
    if {![regexp -nocase $pattern $line -> instance quantity value limit]} {
        fail "unreadable limit line: $line"
    }
    set instance [string tolower $instance]
    set quantity [string tolower $quantity]
    incr lines
    if {[holds $instance $probe]} {
        incr probed
        continue
    }
    if {$quantity eq "vgb"} {
        set accepted 0
        foreach name $boosted {
            if {[holds $instance $name]} { set accepted 1 }
        }
        if {$accepted} { continue }
    }
    set key "$instance $quantity"
    if {![dict exists $devices $key] || abs($value) > [dict get $devices $key]} {
        dict set devices $key [expr {abs($value)}]
    }
    if {abs($value) > $worst} { set worst [expr {abs($value)}] }
}
close $handle
if {!$probed} { fail "no line from the probe device $probe: the check was not on" }

# Report
dict for {key value} $devices {
    puts [format "soa: %-60s %s %.3f V" [lindex $key 0] [lindex $key 1] $value]
}
puts "soa_limit_lines = $lines"
puts "soa_violations = [dict size $devices]"
puts [format "soa_worst_v = %.4f" $worst]
