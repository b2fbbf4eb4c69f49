# test_lock.tcl: the lock criterion on phase-error sequences with known answers

source [file join [file dirname [info script]] .. .. benches lib lock.tcl]

set failures 0
proc check {cond what} {
    global failures
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr failures }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# settling known to the cycle: 100 ps decaying by 30 ps a cycle, then flat
# at 5 ps with a +-1 ps wobble
set xs {}
for {set k 0} {$k < 80} {incr k} {
    if {$k < 4} { lappend xs [expr {100.0 - 30 * $k}] } else { lappend xs [expr {5.0 + (($k % 2) ? 1 : -1)}] }
}
# the phase holds from cycle 3 (10 ps, 5 ps off the mean); the first window
# within 50 ppm (6.4 ps over 16 cycles) starts at cycle 3 too: x(19) - x(3) = -4
set s [lock::settle $xs]
check {[dict get $s cycle] == 3} "settle cycle 3 of a known decay (got [dict get $s cycle])"
check {[near [dict get $s final_mean_ps] 5.0 1e-9]} "final mean 5 ps"
set j [lock::judge $xs 24]
check {[near [dict get $j phase_err_ps] 1.0 1e-9]} "phase error 1 ps from cycle 24"
check {[near [dict get $j freq_err_ppm] 0.0 1e-9]} "no frequency error from cycle 24 (even window)"

# a frequency error alone: a ramp of 0.5 ps a cycle is 62.5 ppm (over 50)
set ramp {}
for {set k 0} {$k < 60} {incr k} { lappend ramp [expr {0.5 * $k}] }
set j [lock::judge $ramp 0]
check {[near [dict get $j freq_err_ppm] 62.5 1e-9]} "62.5 ppm from a 0.5 ps/cycle ramp (got [dict get $j freq_err_ppm])"
check {[dict get [lock::settle $ramp] cycle] == -1} "a ramp never settles"

# the worst is picked in both orders: a late step and an early step
set late [concat [lrepeat 40 0.0] [lrepeat 40 30.0]]
set early [concat [lrepeat 40 30.0] [lrepeat 40 0.0]]
check {[dict get [lock::settle $late] cycle] == 40} "late 30 ps step: settles at cycle 40 (got [dict get [lock::settle $late] cycle])"
check {[dict get [lock::settle $early] cycle] == 40} "early 30 ps step: settles at cycle 40 (got [dict get [lock::settle $early] cycle])"
check {[near [dict get [lock::judge $late 0] phase_err_ps] 30.0 1e-9]} "phase error 30 ps, step late"
check {[near [dict get [lock::judge $early 0] phase_err_ps] 30.0 1e-9]} "phase error 30 ps, step early"
# frequency: windows of 10 ps (78 ppm) at the start and 20 ps (156 ppm) at the end, both orders
set a [concat 0.0 [lrepeat 15 0.0] 10.0 [lrepeat 30 10.0] [lrepeat 16 10.0] 30.0]
set b [lreverse $a]
check {[near [dict get [lock::judge $a 0] freq_err_ppm] 156.25 1e-6]} "worst window 156 ppm, large step last"
check {[near [dict get [lock::judge $b 0] freq_err_ppm] 156.25 1e-6]} "worst window 156 ppm, large step first"

# a swapped sign must not pass: x falling 10 ps a cycle then held, mirrored
set up {}
set dn {}
for {set k 0} {$k < 60} {incr k} {
    set v [expr {$k < 10 ? 10.0 * $k : 100.0}]
    lappend up $v
    lappend dn [expr {-$v}]
}
check {[dict get [lock::settle $up] cycle] == [dict get [lock::settle $dn] cycle]} "sign of x does not move the settle cycle"
check {[dict get [lock::settle $up] cycle] == 10} "rising ramp to a hold settles at cycle 10, where its window first holds (got [dict get [lock::settle $up] cycle])"

# garbled and short inputs fail
check {[catch {lock::judge {1 2 x 4} 0}]} "a non-number fails"
check {[catch {lock::judge [lrepeat 10 0.0] 0}]} "fewer cycles than a window fails"
check {[catch {lock::settle [lrepeat 40 0.0] -1}]} "a negative first cycle fails"
check {[catch {lock::judge {} 0}]} "an empty run fails"

puts "failures = $failures"
exit [expr {$failures > 0}]
