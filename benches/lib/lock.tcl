# lock.tcl: the architecture's lock criterion, applied to the per-cycle
# phase error of a run (architecture, "Lock criterion everywhere").
#
#   x_k = t(DIV_RT edge k) - t(REF edge k), ps, one value a REF cycle.
#   Frequency: the mean over a sliding window of 16 REF cycles,
#       err_ppm = |x_(k+16) - x_k| / (16 T_ref) * 1e6,
#     the worst window inside the judged span.
#   Phase: |x_k - final mean| for every cycle of the span, the final mean taken
#     over the run's last 16 cycles; the worst cycle.
# Both must hold from the span's first cycle to the end of the run.

namespace eval lock {
    variable t_ref_ps 8000.0
    variable window 16
}

# xs: x_k in ps for k = 0 ... K-1; from: first judged cycle.
# Returns a dict: freq_err_ppm, phase_err_ps, final_mean_ps.
proc lock::judge {xs from} {
    variable t_ref_ps
    variable window
    set n [llength $xs]
    if {$n < $from + $window + 1} {
        error "lock::judge: $n cycles, fewer than the span from $from plus one window of $window"
    }
    set worst_f 0.0
    for {set k $from} {$k + $window < $n} {incr k} {
        set d [expr {abs([lindex $xs [expr {$k + $window}]] - [lindex $xs $k])}]
        set ppm [expr {$d / ($window * $t_ref_ps) * 1e6}]
        if {$ppm > $worst_f} { set worst_f $ppm }
    }
    set sum 0.0
    foreach x [lrange $xs end-[expr {$window - 1}] end] { set sum [expr {$sum + $x}] }
    set mean [expr {$sum / $window}]
    set worst_p 0.0
    foreach x [lrange $xs $from end] {
        set d [expr {abs($x - $mean)}]
        if {$d > $worst_p} { set worst_p $d }
    }
    return [dict create freq_err_ppm $worst_f phase_err_ps $worst_p final_mean_ps $mean]
}
