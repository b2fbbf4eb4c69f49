# test_fit.tcl: the model fit's arithmetic and the divider preset, with known answers

source [file join [file dirname [info script]] .. .. model model.tcl]
source [file join [file dirname [info script]] .. .. benches lib fit.tcl]

set failures 0
proc check {cond what} {
    global failures
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr failures }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }
proc sim::fail {msg} { error $msg }

# a cubic through the origin, from five points in either order
set pts {}
foreach x {-128 -40 60 127 300} { lappend pts [list $x [expr {2e-5 * $x - 3e-9 * $x * $x + 1e-11 * $x ** 3}]] }
lassign [fit::cubic0 $pts] a b c
check {[near $a 2e-5 1e-12] && [near $b -3e-9 1e-15] && [near $c 1e-11 1e-17]} "cubic coefficients recovered ($a $b $c)"
lassign [fit::cubic0 [lreverse $pts]] a2 b2 c2
check {[near $a2 $a 1e-15] && [near $c2 $c 1e-20]} "same cubic with the points reversed"
check {[catch {fit::cubic0 {{1 1} {2 2}}}]} "two points do not make a cubic"

# the drift through 27 C and two other temperatures
lassign [fit::quad0 {{-67 -0.0122} {98 -0.0113}}] d1 d2
check {[near [expr {$d1 * -67 + $d2 * 67 * 67}] -0.0122 1e-12] && [near [expr {$d1 * 98 + $d2 * 98 * 98}] -0.0113 1e-12]} "quadratic through both temperatures"
check {$d2 < 0} "a drift low at both ends is curved down"
check {[catch {fit::quad0 {{10 1} {10 2}}}]} "one temperature twice fails"

# the start's settling: f = 4 GHz (1 - 0.136 exp(-t / 13.2 ns)), either order
set pts {}
for {set t 14e-9} {$t < 100e-9} {set t [expr {$t + 4e-9}]} { lappend pts [list $t [expr {4e9 * (1 - 0.136 * exp(-$t / 13.2e-9))}]] }
lassign [fit::exp_fit $pts] F a tau
check {[near $F 4e9 2e4] && [near $a -0.136 0.002] && [near $tau 13.2e-9 0.11e-9]} "start curve recovered (F [format %.0f $F], a [format %.4f $a], tau [format %.2f [expr {$tau * 1e9}]] ns)"
lassign [fit::exp_fit [lreverse $pts]] F2 a2 tau2
check {[near $tau2 $tau 1e-15] && [near $a2 $a 1e-9]} "same with the windows reversed"
set up {}
foreach pt $pts { lappend up [list [lindex $pt 0] [expr {8e9 - [lindex $pt 1]}]] }
lassign [fit::exp_fit $up] F3 a3 tau3
check {$a3 > 0 && [near $tau3 13.2e-9 0.11e-9]} "a start from above reads a positive a"
check {[catch {fit::exp_fit {{1e-9 4e9} {2e-9 x} {3e-9 4e9}}}]} "a garbled window fails"
check {[catch {fit::exp_fit {{1e-9 4e9} {2e-9 4e9}}}]} "two windows do not fit"

# the FINE step from lo, hi, lo, hi, lo windows through a drift
set fs {}
foreach k {0 1 2 3 4} hi {0 1 0 1 0} { lappend fs [expr {4e9 + 2.2e6 * $hi + 0.4e6 * $k}] }
check {[near [fit::sandwich $fs] 2.2e6 1e-3]} "a 2.2 MHz step through a drift of 0.4 MHz a window reads 2.2 MHz (got [format %.0f [fit::sandwich $fs]])"
check {[near [expr {[lindex $fs 1] - [lindex $fs 0]}] 2.6e6 1e-3]} "a plain pair reads the drift with it"

# the landing against a transistor run (settle deck at tt with the
# retiming flop, dither and TDC, scratch mini deck): release on REF edge 4
# with a 1 ns output delay and a 50 ps release edge, Johnson state 10,
# psel 0, first counted edge
# 0.375 cycles after it, 4.0004 GHz, ck2c 182.1 ps and DIV_RT 287.4 ps on:
# DIV_RT rose 599 ps after REF edge 5
set p [model::defaults]
dict set p out_delay 1e-9
dict set p rel_edge 50e-12
dict set p div_delay_ps [expr {182.1 + 287.4}]
set x [model::landing $p 10 0 0.375 4.0004e9]
check {[near $x 599 15]} "landing of the transistor run within 15 ps (model [format %.1f $x], run 599)"
check {[near [expr {[model::landing $p 10 1 0.375 4.0004e9] - $x}] 249.975 0.1]} "psel moves it half a CK2 cycle (250 ps)"
check {[near [expr {[model::landing $p 9 0 0.375 4.0004e9] - $x}] 500 0.1]} "one Johnson state less lands one CK2 cycle later"

# the preset centres its window on the target, in either direction
lassign [model::preset $p 300 4.0004e9] idx psel c
check {[near [model::landing $p $idx $psel $c 4.0004e9] 300 0.01] && $c >= 0.5 && $c <= 1.5} "preset for 300 ps: state $idx, psel $psel, c [format %.3f $c]"
lassign [model::preset $p 550 4.0004e9] idx2 psel2 c2
check {[near [model::landing $p $idx2 $psel2 $c2 4.0004e9] 550 0.01] && ($idx2 != $idx || $psel2 != $psel)} "preset for 550 ps is another"

# the DCO fit's equations: the Tcl copy against a hand value at the
# reference codes (G = C = 1) and one CAP bit
set fit [model::plan_dco]
check {[near [model::freq $fit {aic 2 cap 16 aif 4 fine 128 gcb 0} 27] 4e9 1]} "4.0 GHz at the reference codes"
check {[near [model::freq $fit {aic 2 cap 17 aif 4 fine 128 gcb 0} 27] [expr {4e9 / sqrt(1.0075)}] 1]} "CAP bit 0 adds 0.75 % of C"
check {[model::kdco $fit {aic 2 cap 16 aif 4 fine 128 gcb 4} 27] > 1.25 * [model::kdco $fit {aic 2 cap 16 aif 4 fine 128 gcb 0} 27]} "GCB 4 raises KDCO by k(4) = 1.3"

puts "failures = $failures"
exit [expr {$failures > 0}]
