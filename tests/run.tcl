#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl  known-answer tests of the measurement scripts
# ---------------------------------------------------------------------------
# Each folder tests/cases/TOOL holds CASE.expect files for scripts/TOOL.tcl,
# or for scripts/TOOL.py run by $PYTHON_EXE: either the figure lines that
# must be printed, or the word fail, for an input that the script must
# refuse. The input is CASE.log, or the arguments in CASE.args (paths from
# the project root, globs expanded). A figure that is not a number, such as
# none, must be printed exactly.

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0
set tolerance 1e-3

proc number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc figures {text} {
    set found {}
    foreach {match name value} [regexp -all -inline -line {^(\w+)\s*=\s*(\S+)\s*$} $text] {
        dict set found $name $value
    }
    return $found
}

foreach folder [lsort [glob -nocomplain -type d [file join $root tests cases *]]] {
    set tool [file tail $folder]
    set script [file join $root scripts $tool.tcl]
    set interpreter tclsh
    if {![file exists $script] && [file exists [file join $root scripts $tool.py]]} {
        set script [file join $root scripts $tool.py]
        if {![info exists ::env(PYTHON_EXE)]} {
            puts "FAIL $tool: PYTHON_EXE unset for scripts/$tool.py"
            incr failed
            continue
        }
        set interpreter $::env(PYTHON_EXE)
    }
    if {![file exists $script]} {
        puts "FAIL $tool: no scripts/$tool.tcl"
        incr failed
        continue
    }
    foreach expect [lsort [glob -nocomplain [file join $folder *.expect]]] {
        set case [file rootname [file tail $expect]]
        set input [file rootname $expect].log
        set handle [open $expect]
        set wanted [string trim [read $handle]]
        close $handle

        if {[file exists [file rootname $expect].args]} {
            set handle [open [file rootname $expect].args]
            set arguments {}
            foreach word [string trim [read $handle]] {
                if {[string match {*[*?]*} $word]} {
                    lappend arguments {*}[lsort [glob -nocomplain -directory $root $word]]
                } elseif {[file exists [file join $root $word]]} {
                    lappend arguments [file join $root $word]
                } else {
                    lappend arguments $word
                }
            }
            close $handle
        } else {
            set arguments [list $input]
        }
        set status [catch {exec $interpreter $script {*}$arguments 2>@1} output]
        set verdict ""
        if {$wanted eq "fail"} {
            if {!$status} { set verdict "accepted a bad input" }
        } elseif {$status} {
            set verdict "failed: [lindex [split $output \n] 0]"
        } else {
            set got [figures $output]
            dict for {name value} [figures $wanted] {
                if {![dict exists $got $name]} {
                    set verdict "printed no $name"
                    continue
                }
                set found [dict get $got $name]
                if {!([number $found] && [number $value])} {
                    if {$found ne $value} { set verdict "$name = $found, expected $value" }
                } elseif {abs($found - $value) > $tolerance * max(1.0, abs($value))} {
                    set verdict "$name = $found, expected $value"
                }
            }
        }
        if {$verdict eq ""} {
            incr passed
            puts "pass $tool/$case"
        } else {
            incr failed
            puts "FAIL $tool/$case: $verdict"
        }
    }
}
if {!($passed + $failed)} {
    puts "FAIL no test cases found"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
