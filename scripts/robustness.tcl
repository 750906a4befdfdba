#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# robustness.tcl  stops and code errors of many converter runs
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/robustness.tcl FOLDER
#
# FOLDER is the --out folder of `signoff sim ... adc_robust`; every
# spec/*/*/run.log under it is one run. A run that ngspice ended with
# 'timestep too small' is a stop; any other run without its codes fails
# the whole count, because a crash must not pass as a stop or a finish.

proc fail {message} {
    puts stderr "robustness: $message"
    exit 1
}

if {[llength $argv] != 1} { fail "usage: robustness.tcl FOLDER" }
set folder [lindex $argv 0]
if {![file isdirectory $folder]} { fail "no folder $folder" }
set script [file join [file dirname [file normalize [info script]]] code_error.tcl]

set logs [lsort [glob -nocomplain -directory $folder -type f spec/*/*/run.log]]
if {![llength $logs]} { fail "no run.log under $folder/spec" }

set runs 0
set stops 0
set conversions 0
set worst -1
puts [format "%-28s %-10s %8s %s" run status "worst" codes]
foreach log $logs {
    set run [file tail [file dirname $log]]
    incr runs
    set handle [open $log]
    set text [read $handle]
    close $handle

    if {[regexp -line {^.*[Tt]imestep too small; time = (\S+),} $text -> when]} {
        incr stops
        puts [format "%-28s %-10s %8s stopped at %s s" $run stop - $when]
        continue
    }
    if {[catch {exec tclsh $script --table $log 2>@1} report]} {
        fail "$log: [lindex [split $report \n] end]"
    }
    set codes {}
    foreach line [split $report \n] {
        if {[regexp {^\d+\s+\S+\s+(\d+)\s+\S+\s+\S+$} $line -> code]} {
            lappend codes $code
            incr conversions
        }
    }
    if {![regexp -line {^max_error_lsb = (\S+)$} $report -> error]} {
        fail "$log: no max_error_lsb"
    }
    if {$error > $worst} { set worst $error }
    puts [format "%-28s %-10s %8.3f %s" $run finished $error [join $codes " "]]
}

puts "runs = $runs"
puts "stops = $stops"
puts "conversions = $conversions"
if {$worst >= 0} { puts [format "max_error_lsb = %.4f" $worst] }
