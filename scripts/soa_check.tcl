#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# soa_check.tcl  terminal voltages of every MOS against the kit limit
# ---------------------------------------------------------------------------
# Usage: tclsh scripts/soa_check.tcl --deck DECK --probe NAME
#        [--boosted CELL.NET ...] [--limit V] [--on V]
#        [--header FILE] [--netlist FILE] [--dir DIR]
#
# The kit's SWSOA lines come from every model evaluation, rejected Newton
# iterates included, so the pairs are taken from the node voltages at
# accepted time points instead. A gate on a boosted node may pass the limit
# to the bulk only while its channel is on (VGS or VGD beyond --on in the
# device's own polarity), because the channel then shields the oxide from
# the bulk and leaves it VGS and VGD, which are checked.

set scratch ""

proc fail {message} {
    global scratch
    puts stderr "soa_check: $message"
    if {$scratch ne ""} { file delete -force $scratch }
    exit 1
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------
# The sg13_lv limit of every pair, and the kit's NMOS threshold at 0.13 um
set settings [dict create deck "" probe "" limit 1.6 on 0.5 header "" netlist "" dir ""]
set boosted {}
while {[llength $argv]} {
    set argv [lassign $argv word]
    switch -- $word {
        --deck - --probe - --limit - --on - --header - --netlist - --dir {
            if {![llength $argv]} { fail "$word needs a value" }
            set argv [lassign $argv value]
            dict set settings [string range $word 2 end] $value
        }
        --boosted {
            if {![llength $argv]} { fail "--boosted needs CELL.NET" }
            set argv [lassign $argv value]
            if {![regexp {^([^.\s]+)\.([^.\s]+)$} [string tolower $value] -> cell net]} {
                fail "--boosted takes CELL.NET, not $value"
            }
            dict set boosted "$cell.$net" 0
        }
        default { fail "unknown argument $word" }
    }
}
dict with settings {}
foreach {name value} [list limit $limit on $on] {
    if {![string is double -strict $value] || $value <= 0} { fail "--$name must be a positive number" }
}
if {$deck eq ""} { fail "no --deck given" }
if {$probe eq ""} { fail "no --probe given" }
set probe [string tolower $probe]
foreach {name variable} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST} {
    if {[set $name] eq "" && [info exists ::env($variable)]} { set $name $::env($variable) }
    if {[set $name] eq ""} { fail "no --$name given and $variable unset" }
    if {![file readable [set $name]]} { fail "cannot read [set $name]" }
}
if {![file readable $deck]} { fail "cannot read $deck" }

set root [file dirname [file dirname [file normalize [info script]]]]
if {$dir eq "" && [info exists ::env(SIGNOFF_DIR)]} { set dir $::env(SIGNOFF_DIR) }
if {$dir eq ""} {
    set dir [file join /tmp soa_check.[pid]]
    set scratch $dir
}
file mkdir $dir
set dir [file normalize $dir]

# ---------------------------------------------------------------------------
# Reading SPICE
# ---------------------------------------------------------------------------
# Logical lines of a file, continuations joined and .include files read in
# place, relative to the file that includes them as ngspice does.
proc logical {path depth {inline 1}} {
    global root
    if {$depth > 8} { fail "includes nested too deep at $path" }
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string map [list "\r" "" "\$ROOT" $root] $text] \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} { fail "$path begins with a continuation" }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        if {$inline && [regexp -nocase {^\s*\.inc(lude)?\s+"?([^"\s]+)"?\s*$} $line -> - file]} {
            if {[file pathtype $file] ne "absolute"} { set file [file join [file dirname $path] $file] }
            lappend result {*}[logical $file [expr {$depth + 1}]]
        } else {
            lappend result $line
        }
    }
    return $result
}

# Words of a line with "a = b" joined and braces and quotes kept whole
proc words {line} {
    regsub {\s\$\s.*$} $line "" line
    regsub -all {\s*=\s*} [string tolower $line] = line
    set text ""
    set depth 0
    foreach char [split $line ""] {
        if {$char eq "\{" || $char eq "'"} {
            if {$char eq "'" && $depth} { incr depth -1 } else { incr depth }
        } elseif {$char eq "\}"} {
            incr depth -1
        }
        if {$depth > 0 && [string is space $char]} { continue }
        append text $char
    }
    return [regexp -all -inline {\S+} $text]
}

proc value {text} {
    set scale {meg 1e6 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[gkmunpf])?[a-z]*$} $text -> number unit]} {
        return ""
    }
    if {$unit eq ""} { return $number }
    return [expr {$number * [dict get $scale [string tolower $unit]]}]
}

set netlist_lines [logical $netlist 0]
set deck_lines [logical $deck 0]
set header_lines [logical $header 0 0]
if {![llength $deck_lines]} { fail "$deck is empty" }
set title [lindex $deck_lines 0]
set deck_lines [lrange $deck_lines 1 end]

# ---------------------------------------------------------------------------
# Subcircuits
# ---------------------------------------------------------------------------
set mos_models {sg13_lv_nmos n sg13_lv_pmos p}
set passive_models {cap_cmim cap_rfcmim cparasitic rppd rhigh rsil isolbox ntap1 ptap1
    dantenna dpantenna rparasitic}
set globals {0 gnd}
set top {}
set body [dict create]
set ports [dict create]
set tran ""

foreach {source lines} [list $netlist $netlist_lines $deck $deck_lines] {
    set inside ""
    foreach line $lines {
        set words [words $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} { continue }
        set first [lindex $words 0]
        switch -glob -- $first {
            .control { fail "$source has its own .control block" }
            .lib { fail "$source loads a library of its own: $line" }
            .inc* { fail "$source: unreadable include: $line" }
            .end { break }
            .global { lappend globals {*}[lrange $words 1 end] }
            .subckt {
                if {$inside ne ""} { fail "$source: .subckt inside $inside" }
                set inside [lindex $words 1]
                set names {}
                foreach word [lrange $words 2 end] {
                    if {$word eq "params:" || [string match *=* $word]} { break }
                    lappend names $word
                }
                if {[dict exists $ports $inside]} {
                    set again $inside
                    set inside "$inside (again)"
                    dict set ports $inside $names
                } else {
                    set again ""
                    dict set ports $inside $names
                }
                dict set body $inside {}
            }
            .ends {
                if {$inside eq ""} { fail "$source: .ends without .subckt" }
                # Kit cells can be listed once for each block that uses them.
                if {$again ne ""} {
                    if {[dict get $ports $inside] ne [dict get $ports $again]
                            || [dict get $body $inside] ne [dict get $body $again]} {
                        fail "two different definitions of $again"
                    }
                    dict unset ports $inside
                    dict unset body $inside
                }
                set inside ""
            }
            .tran {
                if {$inside ne ""} { fail "$source: .tran inside $inside" }
                if {$tran ne ""} { fail "$source: more than one .tran" }
                set tran $words
            }
            .* { }
            [xmn]* {
                if {$inside eq ""} { lappend top $words } else { dict lappend body $inside $words }
            }
        }
    }
    if {$inside ne ""} { fail "$source: .subckt $inside has no .ends" }
}
if {[llength $tran] < 3} { fail "$deck has no .tran" }
set tstop [lindex $tran 2]
if {[string index $tstop 0] ne "\{" && [value $tstop] eq ""} { fail "unreadable stop time in: $tran" }

# ---------------------------------------------------------------------------
# Flattening
# ---------------------------------------------------------------------------
set devices {}
set probe_found 0

proc node {net map path} {
    global globals
    if {[dict exists $map $net]} { return [dict get $map $net] }
    if {$net in $globals} { return $net }
    return $path$net
}

proc walk {cell elements map path} {
    global body ports devices mos_models passive_models boosted probe probe_found
    foreach words $elements {
        set name [lindex $words 0]
        if {[string index $name 0] ne "x"} {
            fail "$path$name is a bare device ([string index $name 0] element) that has no kit limit here"
        }
        set nets {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word] || $word eq "params:"} { break }
            lappend nets $word
        }
        if {[llength $nets] < 2} { fail "$path$name has no subcircuit" }
        set model [lindex $nets end]
        set nets [lrange $nets 0 end-1]
        set mapped {}
        foreach net $nets { lappend mapped [node $net $map $path] }

        if {[dict exists $mos_models $model]} {
            if {[llength $nets] != 4} { fail "$path$name: $model needs four nodes" }
            set device [dict create name $path$name type [dict get $mos_models $model] \
                nodes $mapped boosted 0 probe 0]
            if {"$path$name" eq $probe} {
                dict set device probe 1
                set probe_found 1
            }
            set key "$cell.[lindex $nets 1]"
            if {[dict exists $boosted $key]} {
                dict set device boosted 1
                dict incr boosted $key
            }
            lappend devices $device
        } elseif {[dict exists $body $model]} {
            if {[llength [dict get $ports $model]] != [llength $mapped]} {
                fail "$path$name: [llength $mapped] nodes on $model, which has [llength [dict get $ports $model]] ports"
            }
            set inner {}
            foreach port [dict get $ports $model] net $mapped { dict set inner $port $net }
            walk $model [dict get $body $model] $inner "$path$name."
        } elseif {$model in $passive_models} {
            continue
        } elseif {[string match *mos* $model]} {
            fail "$path$name: no limit for $model"
        } else {
            fail "$path$name: cannot resolve $model"
        }
    }
}

walk "" $top {} ""
if {!$probe_found} { fail "no probe device $probe in the run" }
dict for {key count} $boosted {
    if {!$count} { fail "no device is gated by the boosted node $key" }
}
if {[llength $devices] < 2} { fail "no device to check besides the probe" }

# ---------------------------------------------------------------------------
# Control block
# ---------------------------------------------------------------------------
set pairs {gs {1 2} gd {1 0} ds {0 2} db {0 3} sb {2 3} gb {1 3}}
set nodes [dict create]
set differences [dict create]
set results {}

proc wave {a b} {
    global globals nodes
    foreach net [list $a $b] {
        if {$net in {0 gnd}} { continue }
        if {![regexp {^[a-z0-9_][a-z0-9_.]*$} $net]} { fail "node $net cannot be named in an ngspice expression" }
        dict set nodes $net 1
    }
    set groundA [expr {$a in {0 gnd}}]
    set groundB [expr {$b in {0 gnd}}]
    if {$a eq $b || ($groundA && $groundB)} { return "(0*time)" }
    if {$groundB} { return "v($a)" }
    if {$groundA} { return "(0-v($b))" }
    return "(v($a)-v($b))"
}

set lets {}
set printed {}
set index 0
foreach device $devices {
    set terminals [dict get $device nodes]
    foreach {pair order} $pairs {
        lassign [lmap position $order { lindex $terminals $position }] a b
        if {$pair eq "gb" && [dict get $device boosted]} {
            incr index
            set sign [expr {[dict get $device type] eq "n" ? "" : "0-"}]
            set gs [wave [lindex $terminals 1] [lindex $terminals 2]]
            set gd [wave [lindex $terminals 1] [lindex $terminals 0]]
            lappend lets "let soa_on = ((($sign$gs) gt $on) + (($sign$gd) gt $on)) gt 0" \
                "let soa_b${index}_off = vecmax(abs([wave $a $b]) * (1 - soa_on))" \
                "let soa_b${index}_on = vecmax(abs([wave $a $b]) * soa_on)"
            lappend printed soa_b${index}_off soa_b${index}_on
            lappend results [list [dict get $device name] $pair soa_b${index}_off soa_b${index}_on]
            continue
        }
        set expression [wave {*}[lsort [list $a $b]]]
        if {![dict exists $differences $expression]} {
            incr index
            dict set differences $expression soa_p$index
            lappend lets "let soa_p$index = vecmax(abs($expression))"
            lappend printed soa_p$index
        }
        lappend results [list [dict get $device name] $pair [dict get $differences $expression] ""]
    }
}

# Header parameters (corner, --at) replace the deck's own values.
set fixed {}
foreach line $header_lines {
    set words [words $line]
    if {[lindex $words 0] ne ".param"} { continue }
    foreach word [lrange $words 1 end] { lappend fixed [lindex [split $word =] 0] }
}
set body_text {}
foreach line $deck_lines {
    set words [words $line]
    if {[lindex $words 0] eq ".end"} { break }
    if {[lindex $words 0] eq ".param"} {
        set kept {}
        foreach word [lrange $words 1 end] {
            if {[lindex [split $word =] 0] ni $fixed} { lappend kept $word }
        }
        if {![llength $kept]} { continue }
        set line ".param [join $kept]"
    }
    lappend body_text $line
}

# ngspice reads a d_cosim model line in lower case, sim_args included, so an
# image under a path with capitals would not be found and the run would go on
# without its sequencer. Each image is copied into the run folder under a
# lower-case name, as signoff does for the decks it runs itself.
set images 0
set rewritten {}
foreach line $body_text {
    if {[regexp -nocase -indices {sim_args\s*=\s*\[\s*"([^"]+)"} $line -> span]} {
        set image [string range $line {*}$span]
        if {[file pathtype $image] ne "absolute"} { set image [file join $root $image] }
        if {![file readable $image]} { fail "cannot read the d_cosim image $image" }
        set copy cosim[incr images]
        file copy -force $image [file join $dir $copy]
        set line [string replace $line {*}$span ./$copy]
    }
    lappend rewritten $line
}
set body_text $rewritten

set run [file join $dir soa_run.sp]
set log [file join $dir soa_run.log]
set handle [open $run w]
puts $handle "* soa_check: [string trimleft $title {* }]"
puts $handle ".include [file normalize $header]"
puts $handle ".include [file normalize $netlist]"
puts $handle [join $body_text \n]
puts $handle ".csparam soa_tstop = [expr {[string index $tstop 0] eq "\{" ? $tstop : "\{$tstop\}"}]"
puts $handle ".control"
puts $handle "set numdgt=12"
set saved [lsort [dict keys $nodes]]
for {set i 0} {$i < [llength $saved]} {incr i 40} {
    puts $handle "save [join [lmap net [lrange $saved $i [expr {$i + 39}]] { format v(%s) $net }]]"
}
puts $handle "run"
puts $handle "let soa_points = length(time)"
puts $handle "let soa_reached = time\[length(time)-1\]"
puts $handle "print soa_points soa_reached soa_tstop"
puts $handle [join $lets \n]
for {set i 0} {$i < [llength $printed]} {incr i 40} {
    puts $handle "print [join [lrange $printed $i [expr {$i + 39}]]]"
}
puts $handle "echo soa_check_end"
puts $handle "rusage all"
puts $handle "quit"
puts $handle ".endc"
puts $handle ".end"
close $handle

# ---------------------------------------------------------------------------
# Simulation
# ---------------------------------------------------------------------------
set here [pwd]
cd $dir
set status [catch {exec ngspice -b $run >& $log}]
cd $here
if {[catch {open $log} handle]} { fail "ngspice wrote no log" }
set output [read $handle]
close $handle
set where [expr {$scratch eq "" ? ", see $log" : ""}]
set cause ""
regexp -line {^.*(?:[Ee]rror|too small).*$} $output cause
if {$status} { fail "ngspice ended with an error ([string trim $cause])$where" }
if {![regexp -line {^soa_check_end$} $output]} { fail "ngspice stopped before the end of its control block$where" }

set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
set values [dict create]
foreach {- name text} [regexp -all -inline -line "^(?:\\w+\\.)?(soa_\\w+) = (\\S+)\\s*\$" $output] {
    if {![regexp "^$number\$" $text] || [dict exists $values $name]} { fail "unreadable or repeated value: $name = $text" }
    dict set values $name $text
}
foreach name [concat {soa_points soa_reached soa_tstop} $printed] {
    if {![dict exists $values $name]} { fail "ngspice printed no $name$where" }
}
set tstop [dict get $values soa_tstop]
if {[dict get $values soa_reached] < $tstop * (1 - 1e-9)} {
    fail "the run stopped at [dict get $values soa_reached] s of $tstop s$where"
}

# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------
set violations {}
set probed 0.0
set worst 0.0
set worst_boosted 0.0
set worst_where "-"
set boosted_where "-"
set worst_pair [dict create]
foreach {pair -} $pairs { dict set worst_pair $pair 0.0 }
foreach result $results {
    lassign $result device pair name exempt
    set voltage [dict get $values $name]
    if {$device eq $probe} {
        set probed [expr {max($probed, $voltage)}]
        continue
    }
    if {$exempt ne "" && [dict get $values $exempt] > $worst_boosted} {
        set worst_boosted [dict get $values $exempt]
        set boosted_where "$device vgb"
    }
    if {$voltage > $worst} {
        set worst $voltage
        set worst_where "$device v$pair"
    }
    dict set worst_pair $pair [expr {max([dict get $worst_pair $pair], $voltage)}]
    if {$voltage > $limit} { lappend violations [list $device $pair $voltage] }
}
if {$probed <= $limit} { fail "the probe $probe stayed within $limit V (largest pair $probed V): the check is not on" }

foreach violation [lsort -real -decreasing -index 2 $violations] {
    lassign $violation device pair voltage
    puts [format "soa: %-48s v%s %.4f V" $device $pair $voltage]
}
proc figure {name value} {
    puts [format "%-23s = %s" $name $value]
}
# Measures of the deck itself
set measures [dict create]
foreach {- name text} [regexp -all -inline -line "^(\\w+)\\s+=\\s+($number)(?:\\s+at=.*)?\$" $output] {
    if {![string match soa_* $name] && ![dict exists $measures $name]} { dict set measures $name $text }
}
dict for {name text} $measures { figure $name $text }
puts "ngspice: [expr {int([dict get $values soa_points])}] time points, [dict size $nodes] nodes, [llength $devices] devices"
puts "worst: $worst_where, boosted: $boosted_where"
figure soa_devices [expr {[llength $devices] - 1}]
figure soa_boosted_devices [tcl::mathop::+ 0 {*}[dict values $boosted]]
figure soa_probe_v [format %.4f $probed]
foreach {pair -} $pairs {
    figure soa_v${pair}_v [format %.4f [dict get $worst_pair $pair]]
}
figure soa_worst_v [format %.4f $worst]
figure soa_worst_boosted_vgb_v [format %.4f $worst_boosted]
figure soa_violations [llength $violations]
if {$scratch ne ""} { file delete -force $scratch }
