# test_samples.tcl: reading the model's logic outputs (VCD) and samples

source [file join [file dirname [info script]] .. .. model model.tcl]

set failures 0
proc check {cond what} {
    global failures
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr failures }
}
# sim::fail exits; here it must raise instead
proc sim::fail {msg} { error $msg }

set dir [file join [pwd] build tests-model]
file mkdir $dir
proc vcd {name body} {
    global dir
    set f [open [file join $dir $name] w]
    puts $f "\$date x \$end\n\$timescale 1 ps \$end"
    puts $f "\$var wire 1 ! d_lock \$end\n\$var wire 1 \" d_fb0 \$end\n\$enddefinitions \$end"
    puts $f $body
    close $f
    return [file join $dir $name]
}

# lock rises at 5000 ps, fb0 toggles at 3000 and 7000 ps
set v [vcd a.vcd "\$dumpvars\n0!\n0\"\n\$end\n#3000\n1\"\n#5000\n1!\n#7000\n0\""]
set r [model::read_vcd $v {2000 4000 6000 8000}]
check {[dict get $r lock] eq {0 0 1 1}} "lock read 0 0 1 1 (got [dict get $r lock])"
check {[dict get $r fb0] eq {0 1 1 0}} "fb0 read 0 1 1 0 (got [dict get $r fb0])"
# a change exactly at a read time is not seen until after it
set r [model::read_vcd $v {3000 5000}]
check {[dict get $r fb0] eq {1 1}} "a read at a change's time sees the level after it"
# unknown level, garbled time and unknown id fail
set v [vcd b.vcd "\$dumpvars\nx!\n0\"\n\$end\n#3000\n1\""]
check {[catch {model::read_vcd $v {2000}}]} "an unknown level at a read fails"
set v [vcd c.vcd "\$dumpvars\n0!\n0\"\n\$end\n#30a0\n1\""]
check {[catch {model::read_vcd $v {4000}}]} "a garbled time fails"
set v [vcd d.vcd "\$dumpvars\n0!\n0\"\n\$end\n#3000\n1#"]
check {[catch {model::read_vcd $v {4000}}]} "an unknown signal fails"

# the sample file: x at REF edges, f 4 ns after
proc samples {name rows} {
    global dir
    set f [open [file join $dir $name] w]
    puts $f " time v(x) v(fghz)"
    foreach r $rows { puts $f " $r" }
    close $f
    return [file join $dir $name]
}
set rows {}
for {set k 0} {$k < 3} {incr k} {
    lappend rows "[model::edge $k] [expr {100.0 + $k}] 4.0"
    lappend rows "[expr {[model::edge $k] + 4e-9}] -5 4.001"
}
set s [samples s.txt $rows]
# every output of the logic, FINE 37 from 6 ns on
set f [open [file join $dir e.vcd] w]
puts $f "\$timescale 1 ps \$end"
set i 0
foreach n [model::out_names] { puts $f "\$var wire 1 s$i d_$n \$end"; incr i }
puts $f "\$enddefinitions \$end\n\$dumpvars"
for {set j 0} {$j < $i} {incr j} { puts $f "0s$j" }
puts $f "\$end\n#6000"
foreach n {fb0 fb2 fu0 fu1} { puts $f "1s[lsearch [model::out_names] $n]" }
close $f
set v [file join $dir e.vcd]
check {![catch {model::read_samples $s $v 3 $dir} r]} "a good sample file reads"
check {[dict get $r xall] eq {100.0 101.0 102.0}} "x at the edges (got [dict get $r xall])"
check {[dict get $r fine] eq {0 37 37}} "FINE from its binary and unary cells (got [dict get $r fine])"
check {[catch {model::read_samples $s [vcd f.vcd "\$dumpvars\n0!\n0\"\n\$end"] 3 $dir}]} "a VCD without every output fails"
set bad [lreplace $rows 2 2 "[model::edge 1] abc 4.0"]
check {[catch {model::read_samples [samples t.txt $bad] $v 3 $dir}]} "a non-number in the samples fails"
check {[catch {model::read_samples [samples u.txt [lrange $rows 0 3]] $v 3 $dir}]} "a missing cycle fails"
set late [lreplace $rows 2 2 "[expr {[model::edge 1] + 1e-9}] 101.0 4.0"]
check {[catch {model::read_samples [samples w.txt $late] $v 3 $dir}]} "a row off its REF edge fails"
check {[catch {model::read_samples [file join $dir none.txt] $v 3 $dir}]} "a missing file fails"

puts "failures = $failures"
exit [expr {$failures > 0}]
