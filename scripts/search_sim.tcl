#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# search_sim.tcl  offset search against a comparator model
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/search_sim.tcl THRESHOLD DRIFT FLIP
#
# Runs benches/search.sv in Icarus around tests/search/search_tb.sv, whose
# comparator has its bit-7 threshold at word THRESHOLD and its last one at
# THRESHOLD - DRIFT, and prints what the search found.

proc fail {message} {
    puts stderr "search_sim: $message"
    exit 1
}

if {[llength $argv] != 3} { fail "usage: search_sim.tcl THRESHOLD DRIFT FLIP" }
foreach value $argv {
    if {![string is integer -strict $value]} { fail "not an integer: $value" }
}
lassign $argv threshold drift flip
set root [file dirname [file dirname [file normalize [info script]]]]
set image [file join [exec mktemp -d] search_tb.vvp]

if {[catch {exec iverilog -g2012 -s search_tb -P search_tb.THRESHOLD=$threshold -P search_tb.DRIFT=$drift \
        -P search_tb.FLIP=$flip -o $image [file join $root rtl sar_ctrl.sv] [file join $root benches search.sv] \
        [file join $root tests search search_tb.sv]} message]} {
    fail "iverilog: $message"
}
if {[catch {exec vvp -n $image} output]} { fail "vvp: $output" }
file delete -force [file dirname $image]

set found 0
foreach line [split $output \n] {
    if {[regexp {^(\w+) = (-?\d+)$} $line]} {
        puts $line
        incr found
    }
}
if {$found != 6} { fail "the testbench printed $found of its 6 figures" }
