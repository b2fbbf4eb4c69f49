# response.tcl: the closed loop's response to a phase modulation of REF, from
# the behavioural model (model/model.tcl). For each modulation frequency f_m
# and amplitude M (ps), the loop runs from lock for `cycles` REF cycles; the
# DIV_RT edge's lag behind the modulated REF edge is x_k = y_k - m_k, where
# y is the DIV_RT phase. The response H = Y/M = 1 + X/M, with X the DFT of x_k
# at f_m over whole modulation periods after `skip` cycles of settling.
# Prints |H| in dB for each point (response_db_<fm in kHz>_<M in ps x 10>).
# Usage: tclsh model/response.tcl [amp_ps ...] -- [f_mhz ...]

source [file join [file dirname [info script]] model.tcl]

namespace eval response {}

proc response::point {dir amp fm cycles skip kdco} {
    set p [model::defaults]
    dict set p pm_ps $amp
    dict set p pm_hz $fm
    dict set p x0_ps 0.0
    dict set p cycles $cycles
    dict set p kdco $kdco
    set xs [model::run $dir $p]
    set tref 8e-9
    # whole modulation periods after skip
    set nper [expr {int(($cycles - $skip) * $tref * $fm)}]
    set n [expr {int(round($nper / ($tref * $fm)))}]
    set re 0.0; set im 0.0
    set k0 [expr {$cycles - $n}]
    for {set k $k0} {$k < $cycles} {incr k} {
        # x_k is taken at REF edge k0 + k of the run: the modulation's phase there
        set t [expr {($k + [logic::release_edge [dict get $p presets]]) * $tref}]
        set x [lindex $xs $k]
        set re [expr {$re + $x * cos(2 * 3.141592653589793 * $fm * $t)}]
        set im [expr {$im + $x * sin(2 * 3.141592653589793 * $fm * $t)}]
    }
    # the same sums for m(t) = M sin(w t): 0 and M n / 2
    set mr 0.0
    set mi [expr {$amp * $n / 2.0}]
    # x = y - m  ->  H = Y/M = 1 + X/M
    set den [expr {$mr*$mr + $mi*$mi}]
    set hr [expr {1.0 + ($re*$mr + $im*$mi)/$den}]
    set hi [expr {($im*$mr - $re*$mi)/$den}]
    return [expr {20 * log10(hypot($hr, $hi))}]
}

if {[file tail $argv0] eq "response.tcl"} {
    set amps {1 10}
    set freqs {0.5 1 2 3 4 6 8}
    set i [lsearch $argv --]
    if {$i >= 0} {
        if {$i > 0} { set amps [lrange $argv 0 [expr {$i - 1}]] }
        if {$i + 1 < [llength $argv]} { set freqs [lrange $argv [expr {$i + 1}] end] }
    }
    set dir [sim::rundir response]
    foreach a $amps {
        foreach f $freqs {
            set db [response::point $dir $a [expr {$f * 1e6}] 400 80 57e3]
            sim::figure "response_db_[expr {int($f*1000)}]k_[expr {int($a*10)}]" $db %.2f
        }
    }
}
