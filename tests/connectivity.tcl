# connectivity.tcl: design review R7's own check on the whole loop's netlist.
# Every net of leeway_pll must reach two or more pins (a port of leeway_pll
# counts as one), so that no clock, bias or enable dangles; and every block
# instance must give its subcircuit exactly as many nodes as that subcircuit
# has ports. Reads spice/leeway_pll.spice and the block files of spice/.
# Prints "nets = N", "instances = M" and exits non-zero on a fault.

set root [file normalize [file join [file dirname [info script]] ..]]

# Lines of a SPICE file with continuations joined and comments dropped.
proc spice_lines {path} {
    set f [open $path]
    set out {}
    foreach l [split [read $f] \n] {
        set l [string trimright [regsub {\s;.*$} $l ""]]
        if {[string match {\**} $l] || $l eq ""} continue
        if {[string match {+*} $l]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else {
            lappend out $l
        }
    }
    return $out
}

# Ports of every subcircuit in spice/.
set ports [dict create]
foreach file [glob [file join $root spice *.spice]] {
    foreach l [spice_lines $file] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> name rest]} {
            dict set ports $name [lsearch -all -inline -not -regexp $rest {=}]
        }
    }
}

set pins [dict create]
proc pin {net} { dict incr ::pins $net }
set faults 0
set inside 0
set ninst 0
foreach l [spice_lines [file join $root spice leeway_pll.spice]] {
    if {[regexp -nocase {^\.subckt\s+leeway_pll\s+(.*)$} $l -> rest]} {
        set inside 1
        foreach p $rest { pin $p }
        continue
    }
    if {!$inside} continue
    if {[regexp -nocase {^\.ends} $l]} break
    if {[string match -nocase {.model*} $l]} continue
    set tok [regexp -all -inline {\S+} $l]
    switch -glob -- [string tolower [lindex $tok 0]] {
        x* {
            incr ninst
            set sub [lindex $tok end]
            set nodes [lrange $tok 1 end-1]
            if {![dict exists $ports $sub]} {
                puts "FAULT: [lindex $tok 0] uses $sub, which no file of spice/ defines"
                incr faults
                continue
            }
            set want [llength [dict get $ports $sub]]
            if {[llength $nodes] != $want} {
                puts "FAULT: [lindex $tok 0] gives $sub [llength $nodes] nodes, it has $want ports"
                incr faults
            }
            foreach n $nodes { pin $n }
        }
        a* {
            incr ninst
            # XSPICE: every node inside the brackets, and any scalar node
            foreach n [lrange $tok 1 end-1] { pin [string trim $n {[]}] }
        }
        default {
            puts "FAULT: line not understood in leeway_pll: $l"
            incr faults
        }
    }
}
dict for {net n} $pins {
    if {$net eq ""} continue
    if {$n < 2} {
        puts "FAULT: net $net of leeway_pll reaches only $n pin"
        incr faults
    }
}
puts "nets = [dict size $pins]"
puts "instances = $ninst"
puts "faults = $faults"
exit [expr {$faults ? 1 : 0}]
