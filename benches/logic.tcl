# logic.tcl: the logic's reset test and its cases around the behavioural loop

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib logic.tcl]

# Keys a case file may set: the bench's loop and expectations (plusargs of
# tb_loop), and parameters of the logic (P_..., compiled in).
set CASE_KEYS {
    about center_off aic_step cap_step aif_step kdco k_list k_scale cap_mismatch
    dt_ps tdc_ofs_ps tdc_thr_ofs t0_ps land_ps dither_ratio t_div_ps od_ps j_skew_ps j_bit_skew_ps
    temp0 drift_a drift_b gcb_shift ramp_rate ramp_to ramp_back ramp_hold_us
    standby_at standby_us wake_dtemp run_us max_lock_us relock_us gain_tol a_tol
    fine_step expect_fail expect_gcb expect_rail expect_carry expect_lol n_wakes seed fine_window
    div_preset phases dco_fit upset_temp upset_fine upset_ramp upset_span recover_us listed_miss
    expect_aic centres centre_span
}
# A case may list one kind of check as a known miss: a row of the
# specification that stands unmet, in the pending list. Such a check that
# fails is printed and counted as a miss; the case's other checks count.
set LISTED_MISSES {
    relock "wakes over 0.6 µs, as in the relock row"
    a_step "A read over many TDC codes while G is read on codes 15 and 16"
    low_gain "every check: FINE's gain near G*/4 at ss, 1.14 V, -40 C leaves FINE at a rail before the tuning"
}
set CASE_PARAMS {P_CTRL P_BIAS_LEN P_DCO_LEN P_S P_N P_AIC P_CAP P_AIF P_GCB P_FINE}
set STANDBY_AT {none search tuning carry}
set VVP_SECONDS 300   ;# a case that runs longer has hung

set dir [sim::rundir logic]

# Run a compiled bench; its output, or a loud failure. A bench that found
# failures may exit non-zero, as long as it printed its counts.
proc run_vvp {dir vvp plusargs log} {
    global VVP_SECONDS
    set cmd [list timeout $VVP_SECONDS vvp -n $vvp {*}$plusargs]
    if {$sim::nice > 0} { set cmd [linsert $cmd 0 nice -n $sim::nice] }
    set rc [catch {exec {*}$cmd >& $log} err opts]
    set f [open $log]
    set out [read $f]
    close $f
    if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"
        && [lindex [dict get $opts -errorcode] 2] == 124} {
        sim::fail "$vvp hung (no end within $VVP_SECONDS s; log $log)"
    }
    if {![regexp -line {^checks = (\d+)$} $out -> checks] ||
        ![regexp -line {^failures = (\d+)$} $out -> failures]} {
        sim::fail "no 'checks' and 'failures' lines from $vvp (log $log, run folder $dir)"
    }
    if {$rc && $failures == 0} { sim::fail "$vvp exited with an error (log $log): $err" }
    return [list $checks $failures $out]
}

proc compile {dir top tb params out} {
    set args {}
    dict for {k v} $params { lappend args -P $top.$k=$v }
    set log [file rootname $out].iverilog.log
    if {[catch {exec iverilog -g2012 -s $top {*}$args -o $out {*}[logic::sources] $tb 2> $log} err]} {
        sim::fail "iverilog ($top) failed: see $log"
    }
}

# A case file: 'key = value' lines and '#' comments; anything else fails.
proc read_case {path} {
    global CASE_KEYS CASE_PARAMS STANDBY_AT
    set f [open $path]
    set text [read $f]
    close $f
    set plus {}
    set params {}
    set sweep {}
    set seen {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            sim::fail "$path:$n: cannot read '$line'"
        }
        set value [string trim $value]
        if {$key in $seen} { sim::fail "$path:$n: '$key' is set twice" }
        lappend seen $key
        if {$key in $CASE_PARAMS} {
            if {![regexp {^(\d+'[bdh][0-9a-fA-F_]+|\d+)$} $value]} {
                sim::fail "$path:$n: $key = '$value' is not a parameter value"
            }
            dict set params $key $value
        } elseif {$key in $CASE_KEYS} {
            if {$key eq "about"} continue
            if {$key eq "dco_fit"} {
                # a corner's transistor DCO fit, tests/cases/logic/dco_CORNER.fit
                set value [sim::path tests/cases/logic/dco_$value.fit]
                if {![file exists $value]} { sim::fail "$path:$n: no DCO fit $value" }
            } elseif {$key eq "standby_at"} {
                if {$value ni $STANDBY_AT} { sim::fail "$path:$n: standby_at = '$value' unknown" }
            } elseif {$key eq "listed_miss"} {
                global LISTED_MISSES
                if {![dict exists $LISTED_MISSES $value]} { sim::fail "$path:$n: listed_miss = '$value' unknown" }
            } elseif {$key eq "centres"} {
                if {![string is integer -strict $value] || $value < 2 || $value > 64} {
                    sim::fail "$path:$n: centres = '$value' is not a count of 2 to 64"
                }
                dict set sweep centres $value
                continue
            } elseif {$key eq "centre_span"} {
                if {![string is double -strict $value] || $value <= 0} {
                    sim::fail "$path:$n: centre_span = '$value' is not a positive frequency"
                }
                dict set sweep centre_span $value
                continue
            } elseif {$key in {k_list tdc_thr_ofs}} {
                set want [dict get {k_list 16 tdc_thr_ofs 32} $key]
                set ks [split [string map {" " ""} $value] ,]
                if {[llength $ks] != $want || [lsearch -not [lmap k $ks {string is double -strict $k}] 1] >= 0} {
                    sim::fail "$path:$n: $key needs $want numbers, comma-separated"
                }
                set value [join $ks ,]
            } elseif {![string is double -strict $value]} {
                sim::fail "$path:$n: $key = '$value' is not a number"
            }
            lappend plus "+$key=$value"
        } else {
            sim::fail "$path:$n: unknown key '$key'"
        }
    }
    if {[dict size $sweep] == 1} { sim::fail "$path: centres and centre_span go together" }
    return [list $params $plus $sweep]
}

# The runs of a case: one, or with `centres = N` and `centre_span = F` (Hz)
# N cold starts with the DCO's centre moved by F/N from one to the next
# (the case's center_off first), each a run of its own.
proc case_runs {name sweep plus} {
    if {[dict size $sweep] == 0} { return [list $name $plus] }
    set base 0.0
    set rest {}
    foreach p $plus {
        if {[regexp {^\+center_off=(.+)$} $p -> v]} { set base $v } else { lappend rest $p }
    }
    set n [dict get $sweep centres]
    set runs {}
    for {set i 0} {$i < $n} {incr i} {
        set off [expr {$base + $i * [dict get $sweep centre_span] / $n / 4.0e9}]
        lappend runs $name.$i [linsert $rest 0 +center_off=[format %.6e $off]]
    }
    return $runs
}

set total_checks 0
set total_failures 0
set total_misses 0
set misses_seen {}
set recovery {}

# Named cases (tclsh benches/logic.tcl NAME ...) run alone, without the reset
# test, while designing; the bench's figures come from the whole run.
if {[llength $argv] > 0} {
    set cases {}
    foreach name $argv {
        set path [sim::path tests/cases/logic/$name.case]
        if {![file exists $path]} { sim::fail "no case $path" }
        lappend cases $path
    }
    puts "# cases [join $argv {, }] alone: no reset test, and the figures below are not the bench's"
} else {
    # reset test: no unknown output
    set vvp [file join $dir tb_reset.vvp]
    compile $dir tb_reset [sim::path tests/rtl/tb_reset.sv] {} $vvp
    lassign [run_vvp $dir $vvp {} [file join $dir tb_reset.log]] c f
    puts [format "%-28s checks %6d  failures %d" reset $c $f]
    incr total_checks $c
    incr total_failures $f

    set cases [lsort [glob -nocomplain [sim::path tests/cases/logic]/*.case]]
    if {[llength $cases] == 0} { sim::fail "no case files in tests/cases/logic (run folder $dir)" }
}

# closed-loop cases
set tb [sim::path tests/rtl/tb_loop.sv]
foreach path $cases {
    set case [file rootname [file tail $path]]
    lassign [read_case $path] params plus sweep
    set vvp [file join $dir $case.vvp]
    compile $dir tb_loop $tb $params $vvp
    foreach {name plus} [case_runs $case $sweep $plus] {
        set rx [string map {. \\.} $name]
        lassign [run_vvp $dir $vvp [linsert $plus 0 +name=$name] [file join $dir $name.log]] c f out
        if {![regexp -line "^case $rx: checks = $c failures = $f\$" $out]} {
            sim::fail "case $name printed no summary line (log $dir/$name.log)"
        }
        set m 0
        if {[regexp -line "^case $rx: misses = (\\d+) \\(listed: (\\w+)\\)\$" $out -> m kind]} {
            lappend misses_seen [list $name $m $kind]
        } elseif {[regexp {\+listed_miss=(\w+)} $plus -> kind]} {
            puts "# $name lists $kind as a miss and met it: the mark can go"
        }
        puts [format "%-28s checks %6d  failures %d%s" $name $c $f [expr {$m > 0 ? "  listed misses $m" : ""}]]
        foreach line [split $out \n] {
            if {[string match "FAIL *" $line] || [string match "MISS *" $line] || [string match "case $name: *" $line]} { puts "    $line" }
            if {[regexp "^case $rx: upset: .* recovery_us (\\S+)\$" $line -> us]} {
                if {![string is double -strict $us]} { sim::fail "case $name: unreadable recovery time '$us'" }
                lappend recovery $us
            }
        }
        incr total_checks $c
        incr total_failures $f
        incr total_misses $m
    }
}

foreach seen $misses_seen {
    lassign $seen name m kind
    puts [format "# listed miss: %s, %d checks (%s)" $name $m [dict get $LISTED_MISSES $kind]]
}
puts "failures = $total_failures"
puts "misses = $total_misses"
puts "checks = $total_checks"
# the worst time from a loss of lock to lock claimed again, over the upset cases
if {[llength $recovery] > 0} {
    puts "recovery_us = [format %.3f [tcl::mathfunc::max {*}$recovery]]"
} elseif {[llength $argv] == 0 && $total_failures == 0} {
    sim::fail "no upset case printed a recovery time (run folder $dir)"
} elseif {[llength $argv] == 0} {
    puts "# no upset case recovered, so no recovery time: the failures above stand for it"
}
