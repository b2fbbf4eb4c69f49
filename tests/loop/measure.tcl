# Known-answer tests of the whole loop's measurements (benches/lib/loopdeck.tcl).

source [file join [file dirname [info script]] .. .. benches lib loopdeck.tcl]

set failures 0
set checks 0

proc check {name got want {tol 1e-9}} {
    global failures checks
    incr checks
    if {[string is double -strict $want]} {
        set ok [expr {[string is double -strict $got] && abs($got - $want) <= $tol}]
    } else {
        set ok [expr {$got eq $want}]
    }
    if {$ok} {
        puts "ok    $name: $got"
    } else {
        puts "FAIL  $name: got $got, want $want"
        incr failures
    }
}

proc must_fail {name script} {
    global failures checks
    incr checks
    if {[catch {uplevel 1 $script} msg]} {
        puts "ok    $name fails: $msg"
    } else {
        puts "FAIL  $name: no error, returned $msg"
        incr failures
    }
}

# sampled waveforms
proc sine {f t0 t1 dt {phase 0.0}} {
    set ts {}
    set vs {}
    set n [expr {int(round(($t1 - $t0) / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$t0 + $i * $dt}]
        lappend ts $t
        lappend vs [expr {sin(2 * acos(-1) * $f * $t + $phase)}]
    }
    return [list $ts $vs]
}

# crossings
lassign [sine 1e9 0 3e-9 7e-12 0.3] ts vs
set up [loopdeck::crossings $ts $vs 0 rise]
set down [loopdeck::crossings $ts $vs 0 fall]
set shift [expr {0.3 / (2 * acos(-1)) * 1e-9}]
check "rising crossings of a 1 GHz sine" [llength $up] 3
check "first rise at (1 - 0.3/2pi) ns" [lindex $up 0] [expr {1e-9 - $shift}] 2e-13
check "first fall at (0.5 - 0.3/2pi) ns" [lindex $down 0] [expr {0.5e-9 - $shift}] 2e-13
check "crossing at a level" [lindex [loopdeck::crossings {0 1 2} {0 1 2} 1.5 rise] 0] 1.5
must_fail "crossings with unequal lists" { loopdeck::crossings {0 1 2} {0 1} 0 rise }
must_fail "crossings with a time running back" { loopdeck::crossings {0 2 1} {-1 1 -1} 0 rise }
must_fail "crossings with an unknown sense" { loopdeck::crossings {0 1} {0 1} 0 up }

# interpolation
check "value between points" [loopdeck::at {0 1 3} {0 2 6} 2.0] 4.0
must_fail "value outside the waveform" { loopdeck::at {0 1 3} {0 2 6} 4.0 }

# DCO cycles in each REF cycle: a tank at 4.0 GHz advances 32 in every 8 ns
set edges {}
for {set k 0} {$k <= 10} {incr k} { lappend edges [expr {1.01e-9 + $k * 8e-9}] }
proc tank {f} {
    lassign [sine $f 0 84e-9 5e-12 0.1] ts vs
    return [loopdeck::crossings $ts $vs 0 rise]
}
set c [loopdeck::cycles $edges [tank 4.0e9]]
check "cycles counted" [llength $c] 10
check "cycles in the first REF cycle at 4.0 GHz" [lindex $c 0] 32.0 1e-3
check "count error at 4.0 GHz" [loopdeck::count_err $c 32] 0
check "cycles at 4.125 GHz" [lindex [loopdeck::cycles $edges [tank 4.125e9]] 3] 33.0 1e-3
check "count error at 4.125 GHz (33 a cycle)" [loopdeck::count_err [loopdeck::cycles $edges [tank 4.125e9]] 32] 1
check "count error at half the frequency" [loopdeck::count_err [loopdeck::cycles $edges [tank 2.0e9]] 32] 16
# a crossing 1 ps either side of every REF edge, in turn: still 32
set cr {}
for {set k 0} {$k < 11 * 32 + 8} {incr k} { lappend cr [expr {0.5e-9 + $k * 250e-12}] }
set wobbly {}
foreach t $edges k {0 1 2 3 4 5 6 7 8 9 10} { lappend wobbly [expr {$t - 0.01e-9 + (($k % 2) ? 1e-12 : -1e-12)}] }
check "crossings beside the REF edges" [loopdeck::count_err [loopdeck::cycles $wobbly $cr] 32] 0
check "largest error, worst last" [loopdeck::count_err {32.1 31.2 32.0 34.9} 32] 3
check "largest error, worst first" [loopdeck::count_err {34.9 32.0 31.2 32.1} 32] 3
must_fail "count error of no cycles" { loopdeck::count_err {} 32 }
must_fail "count error of a garbled count" { loopdeck::count_err {32 3x2} 32 }
must_fail "cycles with edges out of order" { loopdeck::cycles {2e-9 1e-9} $cr }
must_fail "cycles with an edge past the tank's crossings" { loopdeck::cycles {1e-9 200e-9} $cr }

# correction signs
set e {2.1 1.6 0.9 -0.7 0.1}
set c {18.0 13.0 7.5 -5.9 0.0}
set r [loopdeck::wrong_sign $e $c 0.5]
check "right signs: wrong" [dict get $r wrong] 0
check "right signs: judged (|e| >= 0.5)" [dict get $r judged] 4
set r [loopdeck::wrong_sign $e [lmap x $c {expr {-$x}}] 0.5]
check "swapped sign: wrong" [dict get $r wrong] 4
set r [loopdeck::wrong_sign $e {18.0 -1.0 7.5 -5.9 0.0} 0.5]
check "one wrong, second cycle" [dict get $r cycles] 2
set r [loopdeck::wrong_sign [lreverse $e] {0.0 -5.9 7.5 -1.0 18.0} 0.5]
check "one wrong, fourth cycle" [dict get $r cycles] 4
set r [loopdeck::wrong_sign {1.5 -2.0} {0.0 0.0} 0.5]
check "no correction at all is wrong" [dict get $r wrong] 2
must_fail "signs with unequal lists" { loopdeck::wrong_sign {1 2} {1} 0.5 }
must_fail "signs with no judged cycle" { loopdeck::wrong_sign {0.1 -0.2} {1 -1} 0.5 }
must_fail "signs with a garbled error" { loopdeck::wrong_sign {1.0 x} {1 1} 0.5 }

# step response against the model
set t {-11.0 -21.0 -29.0 -34.0 -36.0}
check "identical responses" [dict get [loopdeck::step_err $t $t] err_pct] 0.0
set m {-11.0 -21.0 -25.4 -34.0 -36.0}
set r [loopdeck::step_err $t $m]
check "error 3.6 ps of 36 ps" [dict get $r err_pct] 10.0 1e-9
check "step size: the transistors' peak" [dict get $r size_ps] 36.0
check "worst cycle, third" [dict get $r worst_cycle] 3
set r [loopdeck::step_err [lreverse $t] [lreverse $m]]
check "worst cycle, reversed" [dict get $r worst_cycle] 3
set r [loopdeck::step_err {-36.0 -20.0} {-30.0 -20.0}]
check "worst first" [dict get $r worst_cycle] 1
set r [loopdeck::step_err {-20.0 -36.0} {-20.0 -30.0}]
check "worst last" [dict get $r worst_cycle] 2
check "model at half the response" [dict get [loopdeck::step_err $t [lmap x $t {expr {$x / 2}}]] err_pct] 50.0 1e-9
check "model of the opposite sign" [dict get [loopdeck::step_err $t [lmap x $t {expr {-$x}}]] err_pct] 200.0 1e-9
check "size from the transistors, not the model" \
    [dict get [loopdeck::step_err {-10.0} {-20.0}] err_pct] 100.0 1e-9
must_fail "step with unequal lists" { loopdeck::step_err {1 2} {1} }
must_fail "step with no response" { loopdeck::step_err {0.5 -0.4} {0 0} }
must_fail "step with a garbled lag" { loopdeck::step_err {-10 nan} {-10 -10} }

# spur: a carrier with one sideband each side
proc tones {a_lo a_hi} {
    set ts {}
    set vs {}
    set w [expr {2 * acos(-1)}]
    for {set i 0} {$i <= 64000} {incr i} {
        set t [expr {$i * 2e-12}]
        lappend ts $t
        lappend vs [expr {0.6 + 0.5 * sin($w * 4.0e9 * $t) + $a_lo * 0.5 * sin($w * 3.875e9 * $t + 0.4) \
                          + $a_hi * 0.5 * cos($w * 4.125e9 * $t)}]
    }
    return [list $ts $vs]
}
lassign [tones 0.01 0.003] ts vs
set r [loopdeck::spur $ts $vs 4.0e9 125e6 0 128e-9]
check "spur -40 dBc, lower side" [dict get $r spur_dbc] -40.0 0.01
check "upper side -50.46 dBc" [dict get $r upper_dbc] [expr {20 * log10(0.003)}] 0.01
lassign [tones 0.003 0.01] ts vs
set r [loopdeck::spur $ts $vs 4.0e9 125e6 0 128e-9]
check "spur -40 dBc, upper side" [dict get $r spur_dbc] -40.0 0.01
lassign [tones 0.02 0.0] ts vs
check "twice the sideband: -33.98 dBc" [dict get [loopdeck::spur $ts $vs 4.0e9 125e6 0 128e-9] spur_dbc] \
    [expr {20 * log10(0.02)}] 0.01
must_fail "spur over a span outside the waveform" { loopdeck::spur $ts $vs 4.0e9 125e6 0 200e-9 }

# waveform table
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] loopdeck_table_[pid].txt]
set f [open $tmp w]
puts $f " time                v(ref)              v(out)"
puts $f " 0.0e+00  0.0e+00  1.2e+00"
puts $f " 1.0e-12  6.0e-01  1.1e+00"
close $f
set tab [loopdeck::read_table $tmp {time v(out)}]
check "table column" [dict get $tab v(out)] {1.2e+00 1.1e+00}
must_fail "table without the column" { loopdeck::read_table $tmp {time v(tp)} }
set f [open $tmp a]
puts $f " 2.0e-12  1.2e+00"
close $f
must_fail "table with a short row" { loopdeck::read_table $tmp {time v(out)} }
set f [open $tmp w]
puts $f " time                v(out)"
puts $f " 0.0e+00  1.2e+00"
puts $f " 1.0e-12  1.1e+0x"
close $f
must_fail "table with a garbled value" { loopdeck::read_table $tmp {time v(out)} }
file delete $tmp
must_fail "missing table" { loopdeck::read_table $tmp {time} }

# line fit
lassign [loopdeck::line_fit {0 1 1 3 2 5}] a b
check "line intercept" $a 1.0
check "line slope" $b 2.0
must_fail "line through one point" { loopdeck::line_fit {1 1} }

# the TDC's entry for the alignment run
# sim::fail ends the process; here it raises, so that must_fail sees it
proc sim::fail {msg} { error $msg }
set entry [loopdeck::tdc_entry [file join [file dirname [info script]] .. .. spice leeway_tdc.spice]]
check "entry subcircuit and its ports" [lindex $entry 0] ".subckt leeway_tdc_entry vdd vss en start stop rst"
check "entry ends" [lindex $entry end] ".ends leeway_tdc_entry"
check "entry keeps two stage pairs" [llength [lsearch -all -regexp $entry {^X\S+ .* leeway_tdc_pair}]] 2
check "entry keeps the stop gate" [llength [lsearch -all -regexp $entry {^XMGP2 gpa stop gpb }]] 1
check "entry keeps the clear" [llength [lsearch -all -regexp $entry {^XMC1N clrn rst }]] 1
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] loopdeck_tdc_[pid].spice]
set f [open $tmp w]
puts $f ".subckt leeway_tdc vdd vss en start stop rst q0 q1\n+ q2 q3\nm1 q0 start vss vss nch\n.ends leeway_tdc"
close $f
must_fail "entry of a TDC without stage pairs" { loopdeck::tdc_entry $tmp }
set f [open $tmp w]
puts $f ".subckt leeway_dither vdd vss en ref d0 d1 d2 start\n.ends"
close $f
must_fail "entry from a netlist without the TDC" { loopdeck::tdc_entry $tmp }
file delete $tmp

puts "checks = $checks"
puts "failures = $failures"
exit [expr {$failures ? 1 : 0}]
