#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# logic_spice.tcl  gate-level Verilog to a kit-cell SPICE subcircuit
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/logic_spice.tcl RTL.sv NETLIST.v CELLS.spice OUT.spice
#
# Pins are joined by name against the kit's own .subckt lines, so the port
# order of every instance is the transistor netlist's, not a guess. The
# subcircuit takes its port order from the RTL header, vectors most
# significant bit first as declared, because synthesis may reorder the
# netlist's header (Yosys 0.69 moves keep to second place) and the benches
# instance sar_ctrl by position.

proc fail {message} {
    puts stderr "logic_spice: $message"
    exit 1
}

proc node {name} {
    set name [string trim [string map {\\ ""} $name]]
    return [string map {[ "" ] ""} $name]
}

proc slurp {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

if {[llength $argv] != 4} { fail "usage: logic_spice.tcl RTL.sv NETLIST.v CELLS.spice OUT.spice" }
lassign $argv rtl source library target

# RTL port order
set text [slurp $rtl]
regsub -all {//[^\n]*} $text "" text
regsub -all {/\*.*?\*/} $text "" text
if {![regexp {module\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;} $text -> rtl_module header]} {
    fail "$rtl: no module header"
}
set order {}
foreach declaration [split $header ,] {
    set declaration [string trim $declaration]
    if {![regexp {^(?:(?:input|output|inout)\s+)?(?:(?:logic|wire|reg)\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(\w+)$} \
            $declaration -> high low name]} {
        fail "$rtl: cannot read port declaration '$declaration'"
    }
    if {$high eq ""} {
        lappend order $name
    } else {
        set step [expr {$high >= $low ? -1 : 1}]
        for {set bit $high} {$bit != $low + $step} {incr bit $step} { lappend order $name$bit }
    }
}

# Kit port lists
foreach line [split [slurp $library] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        set ports([string tolower $cell]) [string trim $pins]
    }
}

set text [slurp $source]
regsub -all {/\*.*?\*/} $text "" text

# Module ports against the RTL's
if {![regexp {module\s+(\w+)\s*\(([^;]*)\);} $text -> module portlist]} {
    fail "$source: no module header"
}
if {$module ne $rtl_module} { fail "$source holds $module, $rtl holds $rtl_module" }
set netlist_ports {}
foreach port [split $portlist ,] { lappend netlist_ports [node $port] }
if {[lsort $netlist_ports] ne [lsort $order]} {
    fail "$source ports {$netlist_ports} differ from the RTL's {$order}"
}
if {[regexp {\massign\M} $text]} { fail "$source: assign statements are not netlisted" }

# Instances
set lines {}
set count 0
foreach {whole cell name body} [regexp -all -inline {(sg13g2_\w+)\s+(\S+)\s*\(([^;]*)\)\s*;} $text] {
    set key [string tolower $cell]
    if {![info exists ports($key)]} { fail "$cell is not in $library" }
    set pins {}
    foreach {match pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^)]*?)\s*\)} $body] {
        dict set pins $pin [node $net]
    }
    set nodes {}
    foreach port $ports($key) {
        switch -- $port {
            VDD { lappend nodes VDD }
            VSS { lappend nodes VSS }
            default {
                if {[dict exists $pins $port]} {
                    lappend nodes [dict get $pins $port]
                } else {
                    lappend nodes "open_[incr count]"
                }
            }
        }
    }
    lappend lines "x[string trim [node $name] _] $nodes $cell"
}
if {![llength $lines]} { fail "$source: no kit cells found" }

file mkdir [file dirname $target]
set out [open $target w]
puts $out "* $module on sg13g2 standard cells"
puts $out "* Written by scripts/logic_spice.tcl from [file tail $source]; not edited by hand."
puts $out ".subckt $module $order VDD VSS"
puts $out [join $lines \n]
puts $out ".ends $module"
close $out
puts "cells = [llength $lines]"
puts "ports = [join $order ,]"
