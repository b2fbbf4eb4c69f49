# check_figures.tcl: reads "name = number" lines from a run's output and holds
# each named figure to a maximum. A missing or unparsed figure fails.
# Usage: tclsh tests/check_figures.tcl FILE NAME MAX [NAME MAX ...]
lassign $argv file
set f [open $file]
set text [read $f]
close $f
set bad 0
foreach {name max} [lrange $argv 1 end] {
    if {![regexp -line "^$name = (\\S+)\$" $text -> v] || ![string is double -strict $v]} {
        puts "FAIL: no figure $name in $file"
        incr bad
    } elseif {$v > $max} {
        puts "FAIL: $name = $v, above $max"
        incr bad
    } else {
        puts "ok: $name = $v (at most $max)"
    }
}
exit [expr {$bad ? 1 : 0}]
