# Known answers for the measurement procs of benches/lib/noise.tcl.
# Usage: tclsh tests/noise/test_noise_lib.tcl (exits non-zero on a failure)

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root benches lib noise.tcl]

set failures 0
proc check {cond what} {
    if {[uplevel 1 [list expr $cond]]} {
        puts "ok: $what"
    } else {
        puts "FAIL: $what"
        incr ::failures
    }
}

# A raw file as ngspice writes it (binary, real): time and the given vectors.
proc write_raw {path names rows {flags real}} {
    set f [open $path wb]
    set head "Title: test\nDate: none\nPlotname: Transient Analysis\nFlags: $flags\n"
    append head "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: [llength $rows]\nVariables:\n\t0\ttime\ttime\n"
    set i 1
    foreach n $names { append head "\t$i\tv($n)\tvoltage\n"; incr i }
    append head "Binary:\n"
    puts -nonewline $f $head
    foreach row $rows { puts -nonewline $f [binary format d* $row] }
    close $f
}

# A bench step that must fail: run it in a child tclsh.
proc fails {script} {
    set path [file join $::tmp child.tcl]
    set f [open $path w]
    puts $f "source [list [file join $::root benches lib noise.tcl]]"
    puts $f $script
    close $f
    set rc [catch {exec tclsh $path 2>@1} out]
    return [expr {$rc != 0 && [string match "*BENCH FAILED*" $out]}]
}

set tmp [file join $root build noise-test]
file delete -force $tmp
file mkdir $tmp

# crossings of a sine: rising at 0, T, 2T; falling at T/2, 3T/2
set period 250e-12
set time {}
set v {}
for {set i 0} {$i <= 750} {incr i} {
    set t [expr {($i - 10) * 1e-12 + 0.37e-12}]
    lappend time $t
    lappend v [expr {sin(2 * 3.141592653589793 * $t / $period)}]
}
set rise [noise::crossings $time $v 0 rise]
set fall [noise::crossings $time $v 0 fall]
check {[llength $rise] == 3 && [llength $fall] == 3} "three rising and three falling crossings"
check {abs([lindex $rise 1] - $period) < 5e-15} "rising crossing at T within 5 fs ([lindex $rise 1])"
check {abs([lindex $fall 0] - $period / 2) < 5e-15} "falling crossing at T/2 within 5 fs ([lindex $fall 0])"
check {[llength [noise::crossings $time $v 0 both]] == 6} "both edges together"

# raw file: values back, and a row between points interpolated
set rows {}
for {set i 0} {$i <= 10} {incr i} {
    set t [expr {$i * 1e-12}]
    lappend rows [list $t [expr {0.1 * $i}] [expr {1.2 - 0.1 * $i}]]
}
write_raw [file join $tmp good.raw] {a x.b} $rows
set raw [noise::read_raw [file join $tmp good.raw]]
check {[dict get $raw names] eq {time a x.b}} "names read, v() taken off"
check {abs([lindex [noise::vector $raw x.b] 4] - 0.8) < 1e-12} "a vector's value"
set row [noise::row_at $raw 2.5e-12]
check {abs([dict get $row a] - 0.25) < 1e-12 && abs([dict get $row x.b] - 0.95) < 1e-12} "row between two points"

# a chain: b falls 20 ps after a rises; each edge a 10 ps ramp
set rows {}
for {set i 0} {$i <= 100} {incr i} {
    set t [expr {$i * 1e-12}]
    set a [expr {$t < 30e-12 ? 0.0 : ($t > 40e-12 ? 1.2 : 1.2 * ($t - 30e-12) / 10e-12)}]
    set b [expr {$t < 50e-12 ? 1.2 : ($t > 60e-12 ? 0.0 : 1.2 - 1.2 * ($t - 50e-12) / 10e-12)}]
    lappend rows [list $t $a $b]
}
write_raw [file join $tmp chain.raw] {a b} $rows
set edges [noise::chain_edges [noise::read_raw [file join $tmp chain.raw]] {a b} fall first]
lassign [lindex $edges 0] na ta wa
lassign [lindex $edges 1] nb tb wb
check {$na eq "a" && abs($ta - 35e-12) < 1e-15} "first node's edge at 35 ps ($ta)"
check {$nb eq "b" && abs($tb - 55e-12) < 1e-15} "last node's falling edge at 55 ps ($tb)"
check {abs($wa - 4e-12) < 1e-15 && abs($wb - 4e-12) < 1e-15} "window from 10 % of the swing: 4 ps ($wa, $wb)"
check {[fails "noise::chain_edges \[noise::read_raw [list [file join $tmp chain.raw]]\] {a b} rise first"]} "no rising edge of the last node: fails"

# garbled and missing inputs fail loudly
set f [open [file join $tmp garbled.raw] wb]
puts -nonewline $f "Title: test\nNo. Variables: 3\nNo. Points: 11\nFlags: real\nVariables:\n\t0\ttime\ttime\nBinary:\n[binary format d* {1 2 3}]"
close $f
check {[fails "noise::read_raw [list [file join $tmp garbled.raw]]"]} "short raw file: fails"
write_raw [file join $tmp complex.raw] {a x.b} $rows complex
check {[fails "noise::read_raw [list [file join $tmp complex.raw]]"]} "complex raw file: fails"
check {[fails "noise::read_raw [list [file join $tmp absent.raw]]"]} "missing raw file: fails"
check {[fails "noise::vector \[noise::read_raw [list [file join $tmp good.raw]]\] c"]} "missing vector: fails"
check {[fails "noise::row_at \[noise::read_raw [list [file join $tmp good.raw]]\] 20e-12"]} "time outside the window: fails"

# instances connect by port name, continuation lines read; an unnamed port fails
set f [open [file join $tmp cells.spice] w]
puts $f ".subckt blk vdd vss a\n+ b w=1u\nR1 a b 1k\n.ends blk"
close $f
check {[noise::ports [file join $tmp cells.spice] blk] eq {vdd vss a b}} "ports across a continuation line, parameters left out"
check {[noise::instance [file join $tmp cells.spice] blk X1 {vdd vdd vss 0 a n1 b n2 c n3}] eq "X1 vdd 0 n1 n2 blk"} "instance by port name"
check {[fails "noise::instance [list [file join $tmp cells.spice]] blk X1 {vdd vdd vss 0 a n1}"]} "a port left unconnected: fails"

file delete -force $tmp
puts "failures = $failures"
exit [expr {$failures ? 1 : 0}]
