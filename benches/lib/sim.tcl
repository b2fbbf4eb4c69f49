# sim.tcl: how every Leeway-clockgen bench runs ngspice.
#
# A bench runs inside `signoff sim` or `signoff run`, which give the corner's
# model header ($SIGNOFF_HEADER), the cells under test ($SIGNOFF_NETLIST), a
# run folder ($SIGNOFF_DIR) and a start-up file ($SPICE_USERINIT_DIR). A
# designer may also run a block bench alone (CORNER=tt tclsh benches/X.tcl):
# the header is then written here from the corner table of the specification's
# limits file, and the cells are read from spice/.
#
# Every failure is loud: a non-zero ngspice exit, an ngspice error line, a
# failed .meas or a missing figure ends the bench with a message that names the
# run folder. Nothing is reused from an earlier run.

namespace eval sim {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit  [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    # Scheduling priority (nice) of this bench's ngspice runs. The sign-off
    # starts all its runs at once (the Makefile's SIGNOFF_JOBS); every bench
    # but the whole loop runs at the lowest priority, so that the whole-loop
    # run, the longest, keeps a core from the start while the short runs
    # share the others. The figures do not depend on it.
    variable nice 19
    # echoed by a deck before a transient that takes a pending pause
    variable held "taking the pause of a stop condition met on the last point"
}

proc sim::fail {msg} {
    puts stderr "BENCH FAILED: $msg"
    exit 1
}

# The corner's name, supply and temperature.
proc sim::corner {} {
    if {[info exists ::env(SIGNOFF_CORNER)]} { return $::env(SIGNOFF_CORNER) }
    if {[info exists ::env(CORNER)]} { return $::env(CORNER) }
    return tt
}

# Read one corner of the specification's corner table (limits file).
proc sim::corner_table {name} {
    variable root
    set f [open [file join $root signoff leeway.limits.toml]]
    set text [read $f]
    close $f
    foreach block [lrange [regexp -all -inline -indices {\[\[corner\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set stop [string first "\n\[" $rest]
        if {$stop >= 0} { set rest [string range $rest 0 $stop] }
        set c {}
        foreach line [split $rest \n] {
            if {[regexp {^\s*(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> k v]} { dict set c $k $v }
        }
        if {[dict exists $c name] && [dict get $c name] eq $name} { return $c }
    }
    sim::fail "corner '$name' is not in the specification's corner table"
}

# Outside signoff, VDD and TEMP_C move a corner's supply and temperature to a
# crossing of the specification's ranges (make crossings); the process and
# passives stay the corner's.
proc sim::vdd {} {
    if {[info exists ::env(SIGNOFF_VDD)]} { return $::env(SIGNOFF_VDD) }
    if {[info exists ::env(VDD)]} { return [sim::crossing VDD 1.14 1.26] }
    return [dict get [sim::corner_table [sim::corner]] vdd]
}

proc sim::temp {} {
    if {[info exists ::env(SIGNOFF_TEMP)]} { return $::env(SIGNOFF_TEMP) }
    if {[info exists ::env(TEMP_C)]} { return [sim::crossing TEMP_C -40 125] }
    return [dict get [sim::corner_table [sim::corner]] temp]
}

proc sim::crossing {name lo hi} {
    set v $::env($name)
    if {![string is double -strict $v] || $v < $lo || $v > $hi} {
        sim::fail "$name=$v is outside the specification's range $lo ... $hi"
    }
    return $v
}

# The run's corner as a folder name: the corner, and its crossing if any.
proc sim::where {} {
    set w [sim::corner]
    if {![info exists ::env(SIGNOFF_DIR)] && ([info exists ::env(VDD)] || [info exists ::env(TEMP_C)])} {
        append w _[sim::vdd]v_[sim::temp]c
    }
    return $w
}

# The run folder of this bench (one folder a run; emptied first).
proc sim::rundir {name} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set d [file join $::env(SIGNOFF_DIR) $name]
    } else {
        set d [file join $root build run "$name-[sim::where]"]
    }
    file delete -force $d
    file mkdir $d
    return $d
}

# The model header of the corner. Under signoff: its own. Alone: the same
# .lib sections, written from the corner table (no mismatch).
proc sim::header {dir} {
    variable kit
    if {[info exists ::env(SIGNOFF_HEADER)]} { return $::env(SIGNOFF_HEADER) }
    set c [sim::corner_table [sim::corner]]
    set p [dict get $c process]
    set rc typ
    if {[dict exists $c res]} { set rc [dict get $c res] }
    set m [file join $kit models]
    set h [file join $dir header.spice]
    set f [open $h w]
    puts $f "* [sim::where] (written by benches/lib/sim.tcl for a run outside signoff)"
    puts $f ".lib $m/cornerMOSlv.lib mos_$p"
    puts $f ".lib $m/cornerMOShv.lib mos_$p"
    puts $f ".lib $m/cornerRES.lib res_$rc"
    puts $f ".lib $m/cornerCAP.lib cap_$rc"
    puts $f ".lib $m/cornerHBT.lib hbt_$rc"
    puts $f ".lib $m/cornerDIO.lib dio_$p"
    puts $f ".temp [sim::temp]"
    puts $f ".param vdd=[sim::vdd]"
    close $f
    return $h
}

# The netlist of the cells. Under signoff: the one it gives (schematic or
# extracted). Alone: the block files of spice/.
proc sim::netlist {dir cells} {
    variable root
    if {[info exists ::env(SIGNOFF_NETLIST)]} { return $::env(SIGNOFF_NETLIST) }
    set n [file join $dir "cells-[join $cells -].spice"]
    set f [open $n w]
    foreach c $cells {
        set g [open [file join $root spice $c.spice]]
        puts $f [read $g]
        close $g
    }
    close $f
    return $n
}

# A project file, by its path from the project's root.
proc sim::path {rel} {
    variable root
    return [file join $root $rel]
}

# The start-up file: under signoff it is given; alone, write the kit's OSDI
# lines and one thread beside the deck.
proc sim::spiceinit {dir} {
    variable kit
    if {[info exists ::env(SPICE_USERINIT_DIR)]} { return }
    set f [open [file join $dir .spiceinit] w]
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    puts $f "set norefvalue"
    puts $f "set numdgt=10"
    foreach o {psp103 psp103_nqs r3_cmc mosvar} {
        puts $f "osdi [file join $kit osdi $o.osdi]"
    }
    close $f
}

# Whether line n (from 1) of a log is ngspice's report of a transient halted
# by a `stop when` condition: either the condition is reported met just
# before it, or the deck echoed sim::held just before starting the transient
# (one meant to take a pause left pending), and the transient is reported
# interrupted just after. Such a halt can be reported under another error's
# text (too many iterations), though the points up to it are accepted.
proc sim::paused {lines n} {
    variable held
    if {![string match "doAnalyses: *" [string trim [lindex $lines [expr {$n - 1}]]]]} { return 0 }
    if {![regexp {simulation interrupted} [join [lrange $lines $n [expr {$n + 2}]]]]} { return 0 }
    if {[regexp {condition met: stop} [join [lrange $lines [expr {$n - 4}] [expr {$n - 2}]]]]} { return 1 }
    for {set i [expr {$n - 2}]} {$i >= 0} {incr i -1} {
        if {[string match "Doing analysis at TEMP*" [lindex $lines $i]]} {
            return [expr {[string first $held [join [lrange $lines [expr {$i - 6}] $i]]] >= 0}]
        }
    }
    return 0
}

# Write a deck, run ngspice on it in its folder, and return the log.
# maxpoints: the most time points the run may take (its cost, by count).
# retry_options: .options lines that replace the deck's own when its
# operating point fails, for one more run (the TDC's latches).
proc sim::run {dir deckname text {maxpoints 0} {retry_options ""}} {
    sim::spiceinit $dir
    lassign [sim::ngspice $dir $deckname $text] rc out err deck log
    if {$retry_options ne "" && [regexp {operating point could not be simulated|Transient op failed} $out]} {
        set again [regsub -all -line {^\.options .*$} $text $retry_options]
        if {$again eq $text} { sim::fail "$deck has no .options line to replace for its retry" }
        set first [file rootname $log].first.log
        file rename -force $log $first
        puts stderr "# $deck: operating point failed (log $first), run again with '$retry_options'"
        lassign [sim::ngspice $dir $deckname $again] rc out err deck log
    }
    if {$rc} { sim::fail "ngspice exited with an error on $deck (log $log): $err" }
    set lines [split $out \n]
    set n 0
    foreach line $lines {
        incr n
        if {[sim::paused $lines $n]} continue
        if {[regexp -nocase {^\s*error|failed!|doAnalyses: |simulation\(s\) aborted|timestep too small} $line]} {
            sim::fail "ngspice reported '$line' in $log"
        }
    }
    if {$maxpoints > 0} {
        set pts [sim::points $out $log]
        if {$pts > $maxpoints} {
            sim::fail "$deck took $pts time points, more than its limit of $maxpoints ($log)"
        }
    }
    return $out
}

# One ngspice run of a deck: {exit-code log-text message deck log}.
proc sim::ngspice {dir deckname text} {
    variable nice
    set deck [file join $dir $deckname]
    set f [open $deck w]
    puts $f $text
    close $f
    set log [file join $dir [file rootname $deckname].log]
    set cmd [list ngspice -b $deck]
    if {$nice > 0} { set cmd [linsert $cmd 0 nice -n $nice] }
    set rc [catch {exec {*}$cmd >& $log} err]
    set g [open $log]
    set out [read $g]
    close $g
    return [list $rc $out $err $deck $log]
}

# Accepted time points of the last transient, from `rusage all`.
proc sim::points {out log} {
    if {![regexp {Transient timepoints\s*=\s*(\d+)} $out -> n]} {
        sim::fail "no 'Transient timepoints' line in $log: put 'rusage all' after the tran"
    }
    return $n
}

# One figure printed by a deck as 'name = number' (meas or print): the last
# line under that name. Missing or unparsed: the bench fails. (A failed .meas
# keeps its old value, so sim::run has already failed the run on it.)
proc sim::value {out name {where ""}} {
    set found {}
    foreach line [split $out \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> v]} { lappend found $v }
    }
    if {[llength $found] == 0} { sim::fail "no value for '$name' in the log $where" }
    set v [lindex $found end]
    if {![string is double -strict $v]} { sim::fail "'$name = $v' is not a number in the log $where" }
    return $v
}

# Print a figure as the sign-off reads it: name = number, in the row's unit.
proc sim::figure {name value {fmt %.4g}} {
    puts "$name = [format $fmt $value]"
    flush stdout
}
