# lock.tcl: the lock criterion on the per-cycle phase error of a run
#
# x_k = t(DIV_RT edge k) - t(REF edge k), ps, one value a REF cycle. The
# frequency error of a span is the worst 16-cycle window inside it,
# |x_(k+16) - x_k| / (16 T_ref); the phase error is the worst |x_k - mean|,
# the mean taken over the run's last 16 cycles. A run is locked from cycle k
# when both hold for every window and cycle from k to the end.

namespace eval lock {
    variable t_ref_ps 8000.0
    variable window 16
    variable freq_ppm 50.0
    variable phase_ps 20.0
}

proc lock::check_input {xs from} {
    variable window
    foreach x $xs {
        if {![string is double -strict $x]} { error "lock: '$x' is not a phase error in ps" }
    }
    if {![string is integer -strict $from] || $from < 0} { error "lock: first cycle '$from' is not a cycle" }
    set n [llength $xs]
    if {$n < $from + $window + 1} {
        error "lock: $n cycles, fewer than the span from $from plus one window of $window"
    }
}

# The errors of the span from cycle `from` to the end. Returns a dict:
# freq_err_ppm, phase_err_ps, final_mean_ps.
proc lock::judge {xs from} {
    lock::check_input $xs $from
    set s [lock::suffix $xs]
    return [dict create freq_err_ppm [lindex [dict get $s freq] $from] \
        phase_err_ps [lindex [dict get $s phase] $from] final_mean_ps [dict get $s mean]]
}

# The first cycle from which the run stays locked (both errors within the
# criterion to the end), searched from `from`; -1 when it never is. Returns a
# dict: cycle, and the errors of the span from that cycle (or from `from`).
proc lock::settle {xs {from 0}} {
    variable freq_ppm
    variable phase_ps
    lock::check_input $xs $from
    set s [lock::suffix $xs]
    set n [llength $xs]
    set cycle -1
    for {set k $from} {$k + [set lock::window] < $n} {incr k} {
        if {[lindex [dict get $s freq] $k] <= $freq_ppm && [lindex [dict get $s phase] $k] <= $phase_ps} {
            set cycle $k
            break
        }
    }
    set at [expr {$cycle < 0 ? $from : $cycle}]
    return [dict create cycle $cycle freq_err_ppm [lindex [dict get $s freq] $at] \
        phase_err_ps [lindex [dict get $s phase] $at] final_mean_ps [dict get $s mean]]
}

# Worst errors over every span that ends the run: element k is the worst from
# cycle k on (spans shorter than a window hold no window: 0 ppm there, and
# lock::settle does not start one there).
proc lock::suffix {xs} {
    variable t_ref_ps
    variable window
    set n [llength $xs]
    set sum 0.0
    foreach x [lrange $xs end-[expr {$window - 1}] end] { set sum [expr {$sum + $x}] }
    set mean [expr {$sum / $window}]
    set freq [lrepeat $n 0.0]
    set phase [lrepeat $n 0.0]
    set wf 0.0
    set wp 0.0
    for {set k [expr {$n - 1}]} {$k >= 0} {incr k -1} {
        if {$k + $window < $n} {
            set d [expr {abs([lindex $xs [expr {$k + $window}]] - [lindex $xs $k]) / ($window * $t_ref_ps) * 1e6}]
            if {$d > $wf} { set wf $d }
        }
        set d [expr {abs([lindex $xs $k] - $mean)}]
        if {$d > $wp} { set wp $d }
        lset freq $k $wf
        lset phase $k $wp
    }
    return [dict create freq $freq phase $phase mean $mean]
}
