# drift.tcl: the DCO's frequency against temperature at fixed codes, at each process corner

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib dco.tcl]

# The bench writes its own headers (one a process corner and temperature),
# so it never runs inside the sign-off.
if {[info exists ::env(SIGNOFF_HEADER)]} {
    sim::fail "benches/drift.tcl sets its own temperatures: run it alone (make drift)"
}

set temps {-40 -5 27 70 125}
set codes [dict create aic 2 cap 16 aif 4 fine 128 gcb 0]
set corners {tt slow fast}
if {[info exists ::env(DRIFT_CORNERS)]} { set corners $::env(DRIFT_CORNERS) }

proc window {codes fine settle} {
    dict set codes fine $fine
    return [dict create codes $codes settle $settle count 2e-9]
}

# Least-squares quadratic f = a + b x + c x^2 with x = T - 27 C, by the
# normal equations (3 x 3, Cramer's rule).
proc quadfit {xs ys} {
    set s {0 0 0 0 0}
    set t {0 0 0}
    foreach x $xs y $ys {
        for {set k 0} {$k < 5} {incr k} { lset s $k [expr {[lindex $s $k] + pow($x, $k)}] }
        for {set k 0} {$k < 3} {incr k} { lset t $k [expr {[lindex $t $k] + $y * pow($x, $k)}] }
    }
    lassign $s s0 s1 s2 s3 s4
    lassign $t t0 t1 t2
    set det [expr {$s0*($s2*$s4-$s3*$s3) - $s1*($s1*$s4-$s3*$s2) + $s2*($s1*$s3-$s2*$s2)}]
    if {$det == 0} { sim::fail "drift: the temperatures do not fix a quadratic" }
    set a [expr {($t0*($s2*$s4-$s3*$s3) - $s1*($t1*$s4-$s3*$t2) + $s2*($t1*$s3-$s2*$t2)) / $det}]
    set b [expr {($s0*($t1*$s4-$t2*$s3) - $t0*($s1*$s4-$s3*$s2) + $s2*($s1*$t2-$t1*$s2)) / $det}]
    set c [expr {($s0*($s2*$t2-$s3*$t1) - $s1*($s1*$t2-$t1*$s2) + $t0*($s1*$s3-$s2*$s2)) / $det}]
    return [list $a $b $c]
}

# the fit's known answer: an exact quadratic comes back
lassign [quadfit {-67 -32 0 43 98} [lmap x {-67 -32 0 43 98} {expr {5.0 - 0.25*$x - 0.0075*$x*$x}}]] qa qb qc
if {abs($qa - 5.0) > 1e-9 || abs($qb + 0.25) > 1e-9 || abs($qc + 0.0075) > 1e-12} {
    sim::fail "drift: the quadratic fit returned $qa $qb $qc for 5, -0.25, -0.0075"
}

foreach corner $corners {
    set ::env(CORNER) $corner
    set f {}
    set reach {}
    foreach temp $temps {
        set ::env(SIGNOFF_TEMP) $temp
        set dir [sim::rundir drift-$temp]
        # 30 ns first: the bias lines' slow settling after the kick
        set w [list [window $codes 128 30e-9] [window $codes 0 1.5e-9] [window $codes 255 1.5e-9]]
        set r [lindex [dco::sweep $dir fine $w ""] 0]
        lassign [lmap x $r {expr {[dict get $x f] / 1e6}}] f128 f0 f255
        dict set f $temp $f128
        lappend reach [expr {$f128 - $f0}] [expr {$f255 - $f128}]
        puts [format "# %s %4d C: f(FINE 0, 128, 255) = %.2f, %.2f, %.2f MHz, swing %.3f V" \
            $corner $temp $f0 $f128 $f255 [dict get [lindex $r 0] swing]]
    }
    unset ::env(SIGNOFF_TEMP)
    set f27 [dict get $f 27]
    set worst 0
    foreach temp $temps {
        set d [expr {[dict get $f $temp] - $f27}]
        if {abs($d) > abs($worst)} { set worst $d }
    }
    lassign [quadfit [lmap t $temps {expr {$t - 27}}] [lmap t $temps {dict get $f $t}]] a b c
    sim::figure drift_hot_mhz_$corner [expr {[dict get $f 125] - $f27}] %.2f
    sim::figure drift_cold_mhz_$corner [expr {[dict get $f -40] - $f27}] %.2f
    sim::figure drift_worst_mhz_$corner $worst %.2f
    sim::figure drift_slope_mhz_per_c_$corner $b %.4f
    sim::figure drift_curvature_mhz_per_c2_$corner $c %.6f
    sim::figure fine_reach_min_mhz_$corner [tcl::mathfunc::min {*}$reach] %.2f
}
sim::figure transients $dco::transients %d
sim::figure points $dco::points %d
