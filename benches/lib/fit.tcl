# fit.tcl: the block measurements at the corner that the model takes

if {[info commands sim::run] eq ""} {
    source [file join [file dirname [info script]] sim.tcl]
}
if {[info commands dco::code_sources] eq ""} {
    source [file join [file dirname [info script]] dco.tcl]
}

namespace eval fit {
    variable step 5e-12          ;# the DCO benches' step: 50 a cycle at 4 GHz
    variable start 20e-9         ;# from the kick to the first window: within 0.3 MHz
    variable jobs 1              ;# ngspice runs at once
    variable points 0            ;# time points of every transient here, summed
    variable base {aic 2 cap 16 aif 4 fine 128 gcb 0}
    # the tuning DAC's output node inside the core, read by .op
    variable dac_node xdco.xcore.vfg
    # the reference codes' drift over the main run above which AIF's steps
    # take the later reading (Hz)
    variable creep 0.5e6
}

# Run several decks, at most fit::jobs at once, with sim::run's checks.
# decks: flat list {name text maxpoints ...}. Returns a dict name -> log.
proc fit::run_all {dir decks} {
    variable jobs
    sim::spiceinit $dir
    set queue $decks
    set running {}
    set logs [dict create]
    while {[llength $queue] > 0 || [llength $running] > 0} {
        while {[llength $running] < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue name text maxpts]
            set deck [file join $dir $name.cir]
            set f [open $deck w]
            puts $f $text
            close $f
            set log [file join $dir $name.log]
            set rc [file join $dir $name.rc]
            file delete -force $rc
            set cmd "cd [list $dir] && nice -n $sim::nice ngspice -b [list $deck] > [list $log] 2>&1; echo \$? > [list $rc]"
            set pid [exec sh -c $cmd &]
            lappend running [list $name $deck $log $rc $maxpts $pid]
        }
        after 500
        set still {}
        foreach r $running {
            lassign $r name deck log rc maxpts pid
            if {![file exists $rc]} {
                if {![fit::alive $pid] && ![file exists $rc]} { sim::fail "the run of $deck ended without its exit status ($rc)" }
                lappend still $r
                continue
            }
            set g [open $rc]; set code [string trim [read $g]]; close $g
            if {$code eq ""} { lappend still $r; continue }
            set g [open $log]; set out [read $g]; close $g
            if {$code != 0} { sim::fail "ngspice exited with $code on $deck (log $log)" }
            foreach line [split $out \n] {
                if {[regexp -nocase {^\s*error|failed!|doAnalyses: |simulation\(s\) aborted|timestep too small} $line]} {
                    sim::fail "ngspice reported '$line' in $log"
                }
            }
            if {$maxpts > 0} {
                set n [sim::points $out $log]
                if {$n > $maxpts} { sim::fail "$deck took $n time points, more than its limit of $maxpts ($log)" }
                variable points
                incr points $n
            }
            dict set logs $name $out
        }
        set running $still
    }
    return $logs
}

# A background process is still running (not gone, not a zombie).
proc fit::alive {pid} {
    if {[catch {open /proc/$pid/stat} f]} { return 0 }
    set stat [read $f]
    close $f
    return [expr {[lindex [split [string range $stat [string last ")" $stat] end]] 1] ne "Z"}]
}

# Several fits at once, each a tclsh process of its own (fit_job.tcl) whose
# files go in its own folder. jobs: a list of {name folder kind dir ?codes?},
# the last three fit_job.tcl's arguments. Every job is waited for; then, if
# any failed, the bench fails with each one's message. Returns a dict name ->
# {points N result R out STDOUT}, STDOUT what the fit printed, for the caller
# to print where the fit used to run.
proc fit::side_by_side {jobs} {
    variable job_state
    variable job_left
    set script [sim::path benches/lib/fit_job.tcl]
    array unset job_state
    set job_left [llength $jobs]
    foreach job $jobs {
        set fit_args [lassign $job name folder]
        file mkdir $folder
        set result [file join $folder fit_job_$name.result]
        set err [file join $folder fit_job_$name.err]
        file delete -force $result $err
        set chan [open |[list [info nameofexecutable] $script $result {*}$fit_args 2> $err] r]
        fconfigure $chan -blocking 0
        set job_state($name) [dict create chan $chan result $result err $err out "" code ""]
        fileevent $chan readable [list fit::job_read $name]
    }

    # wait for every job
    while {$job_left > 0} { vwait fit::job_left }

    # results in the order given, failures all together
    set results [dict create]
    set failed {}
    foreach job $jobs {
        set name [lindex $job 0]
        set st $job_state($name)
        set g [open [dict get $st err]]; set err [read $g]; close $g
        puts -nonewline stderr $err
        set g [open [file join [lindex $job 1] fit_job_$name.out] w]; puts -nonewline $g [dict get $st out]; close $g
        if {[dict get $st code] ne "0" || ![file exists [dict get $st result]]} {
            set why [lindex [regexp -all -inline -line {^BENCH FAILED: (.*)$} $err] end]
            if {$why eq ""} { set why "[dict get $st code], and no result" }
            lappend failed "$name: $why (log [dict get $st err])"
            continue
        }
        set g [open [dict get $st result]]; set r [read $g]; close $g
        dict set results $name [dict create points [dict get $r points] result [dict get $r result] out [dict get $st out]]
    }
    if {[llength $failed] > 0} {
        sim::fail "[llength $failed] of [llength $jobs] transistor fits failed: [join $failed {; }]"
    }
    return $results
}

# A job's stdout as it comes; at its end, its exit status (code 0, or what
# went wrong).
proc fit::job_read {name} {
    variable job_state
    variable job_left
    set chan [dict get $job_state($name) chan]
    dict append job_state($name) out [read $chan]
    if {![eof $chan]} { return }
    fconfigure $chan -blocking 1
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set code "exit status [lindex $ec 2]"
        } elseif {[lindex $ec 0] eq "CHILDKILLED"} {
            set code "killed by [lindex $ec 2]"
        } else {
            set code "ended with '$msg'"
        }
    } else {
        set code 0
    }
    dict set job_state($name) code $code
    incr job_left -1
}

# One transient of the transistor DCO (leeway_dco with its 20 fF loads per
# side of the ÷2 and the buffer) through a list of code settings, kicked at
# the first. wins: list of {codes settle count}: each setting holds for
# settle + count seconds; its frequency is counted over the last `count`.
# Returns {name deck maxpoints} for fit::run_all; fit::window_freqs reads it.
proc fit::dco_deck {dir name wins {temp ""}} {
    file mkdir $dir
    variable step
    set bits {}
    foreach {n w} {aic 2 cap 5 aif 3 gcb 4 fb 4 fu 15} {
        for {set i 0} {$i < $w} {incr i} { lappend bits [list $n $i] }
    }
    set t 0.0
    set meas {}
    set k 0
    set levels [dict create]
    foreach win $wins {
        lassign $win codes settle count
        set t1 [expr {$t + $settle}]
        set ncyc [expr {int($count * 3.2e9) - 1}]
        if {$ncyc < 6} { sim::fail "fit: a window of [expr {$count * 1e9}] ns counts too few cycles" }
        lappend meas "meas tran ta$k when vd=0 rise=1 from=$t1"
        lappend meas "meas tran tb$k when vd=0 rise=[expr {$ncyc + 1}] from=$t1"
        lappend meas "let f$k = $ncyc/(tb$k - ta$k)"
        lappend meas "print f$k"
        foreach b $bits {
            lassign $b n i
            dict lappend levels "$n$i" $t [fit::bit $codes $n $i]
        }
        set t [expr {$t + $settle + $count}]
        incr k
    }
    set src {}
    dict for {node steps} $levels {
        set pts {}
        set prev ""
        foreach {ts v} $steps {
            if {$prev eq ""} {
                lappend pts 0 "{$v*vdd}"
            } elseif {$v != $prev} {
                lappend pts [format %.4e $ts] "{$prev*vdd}" [format %.4e [expr {$ts + 50e-12}]] "{$v*vdd}"
            }
            set prev $v
        }
        lappend src "V$node $node 0 pwl([join $pts])"
    }
    set header [sim::header $dir]
    set cells [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
    set tline ""
    if {$temp ne ""} { set tline ".temp $temp" }
    set text "* fit: the transistor DCO through [llength $wins] code settings ($name)
.include $header
$tline
.include $cells
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
* the real bias: its currents follow temperature, and so does the DCO
[dco::bias_lines]
[join $src \n]
Xdco $dco::ports leeway_dco
$dco::loads
.ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}
.options method=trap
.control
tran $step $t 0 $step
rusage all
let vd = v(tp) - v(tn)
[join $meas \n]
.endc
.end
"
    return [list $name $text [expr {int(1.25 * $t / $step) + 400}]]
}

proc fit::bit {codes n i} {
    switch -- $n {
        fb { return [expr {(([dict get $codes fine] % 16) >> $i) & 1}] }
        fu { return [expr {$i < [dict get $codes fine] / 16 ? 1 : 0}] }
        default { return [expr {([dict get $codes $n] >> $i) & 1}] }
    }
}

# The frequencies (Hz) of a deck's windows, from its log.
proc fit::window_freqs {log n where} {
    set fs {}
    for {set k 0} {$k < $n} {incr k} {
        foreach m [list ta$k tb$k] { sim::value $log $m $where }
        set f [sim::value $log f$k $where]
        if {$f < 1e9 || $f > 1e10} { sim::fail "fit: window $k at $f Hz is out of any sense $where" }
        lappend fs $f
    }
    return $fs
}

# The FINE DAC's output (V at fit::dac_node) at GCB 0 for FINE 0, each
# binary bit and each count of unary cells, and at FINE 128 for every GCB:
# one .op each. The tank sees FINE and GCB only through this node.
proc fit::dac {dir temp} {
    file mkdir $dir
    variable dac_node
    variable base
    set settings {}
    lappend settings zero [dict replace $base fine 0]
    foreach b {1 2 4 8} { lappend settings b$b [dict replace $base fine $b] }
    for {set n 1} {$n <= 15} {incr n} { lappend settings u$n [dict replace $base fine [expr {16 * $n}]] }
    for {set g 0} {$g < 16} {incr g} { lappend settings g$g [dict replace $base gcb $g] }
    set lines {}
    foreach {tag c} $settings {
        foreach {n w} {aic 2 cap 5 aif 3 gcb 4 fb 4 fu 15} {
            for {set i 0} {$i < $w} {incr i} { lappend lines "alter V$n$i dc = [expr {[fit::bit $c $n $i] * [sim::vdd]}]" }
        }
        lappend lines "op" "let dac_$tag = v($dac_node)" "print dac_$tag"
    }
    set header [sim::header $dir]
    set cells [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
    set text "* fit: the FINE DAC's output by operating point
.include $header
.include $cells
.include [sim::path spice/leeway_dco.spice]
.temp $temp
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
[dco::bias_lines]
[dco::code_sources $base]
Xdco $dco::ports leeway_dco
$dco::loads
.control
[join $lines \n]
.endc
.end
"
    set log [sim::run $dir fit_dac.cir $text]
    set where "([file join $dir fit_dac.log]; the core must have the node $dac_node)"
    set v [dict create]
    foreach {tag c} $settings { dict set v $tag [sim::value $log dac_$tag $where] }
    return $v
}

# The DCO fit at the corner (model/leeway_dco.va's parameters) from the
# transistor DCO: the DAC by operating point, then the tank's frequency at
# the reference codes and one code step away for each bank, at the corner's
# temperature and at the other two of -40, 27, 125 degC. Returns a dict:
# fit (the parameters), checks (list of {what measured_hz model_hz}), err_hz
# (the worst |model - measured| over every point), points.
proc fit::dco {dir} {
    file mkdir $dir
    variable base
    variable start
    variable creep
    set tc [sim::temp]
    set others {}
    foreach t {-40 27 125} { if {abs($t - $tc) > 1} { lappend others $t } }
    if {[llength $others] != 2} { sim::fail "fit: corner temperature $tc is not one of -40, 27, 125 degC" }

    # FINE DAC: cell weights in LSB and the GCB gain table
    set dac [fit::dac $dir $tc]
    set z [dict get $dac zero]
    set lsb [expr {([dict get $dac u8] - $z) / 128.0}]
    if {$lsb <= 0} { sim::fail "fit: the FINE DAC does not rise with FINE ($dir)" }
    set fit [dict create f_fit 0 t_fit $tc]
    foreach b {0 1 2 3} { dict set fit wb$b [expr {([dict get $dac b[expr {1 << $b}]] - $z) / $lsb}] }
    set prev $z
    for {set n 1} {$n <= 15} {incr n} {
        dict set fit wu[expr {$n - 1}] [expr {([dict get $dac u$n] - $prev) / $lsb}]
        set prev [dict get $dac u$n]
    }
    set g0 [expr {[dict get $dac g0] - $z}]
    for {set g 0} {$g < 16} {incr g} { dict set fit k$g [expr {([dict get $dac g$g] - $z) / $g0}] }
    set u255 0.0
    foreach b {0 1 2 3} { set u255 [expr {$u255 + [dict get $fit wb$b]}] }
    for {set i 0} {$i < 15} {incr i} { set u255 [expr {$u255 + [dict get $fit wu$i]}] }
    set k15 [dict get $fit k15]

    # transients: windows {codes settle count}
    set w0 [list $base $start 3e-9]
    proc c {args} { variable base; return [dict replace $base {*}$args] }
    set decks {}
    set main [list $w0 \
        [list [c cap 17] 6e-9 3e-9] [list [c cap 18] 6e-9 3e-9] \
        [list [c cap 20] 6e-9 3e-9] [list [c cap 24] 8e-9 3e-9] \
        [list [c cap 0] 12e-9 3e-9] [list [c fine 255] 25e-9 3e-9] \
        [list [c aif 5] 20e-9 3e-9] [list [c aif 6] 10e-9 3e-9] [list [c aif 0] 12e-9 3e-9] \
        [list [c aif 0 fine 255] 25e-9 3e-9] [list $base 20e-9 3e-9]]
    lappend decks {*}[fit::dco_deck $dir fit_main $main]
    set gain [list [list [c gcb 15] $start 3e-9] [list [c gcb 15 fine 255] 20e-9 3e-9] \
        [list [c gcb 15 fine 0] 25e-9 3e-9]]
    lappend decks {*}[fit::dco_deck $dir fit_gain $gain]
    foreach a {0 1 3} {
        set wins [list [list [c aic $a] $start 3e-9] [list [c aic $a cap 24] 8e-9 3e-9] \
            [list [c aic $a fine 255] 25e-9 3e-9]]
        lappend decks {*}[fit::dco_deck $dir fit_aic$a $wins]
    }
    set logs [fit::run_all $dir $decks]
    foreach {name - -} $decks {
        set where "([file join $dir $name.log])"
        set n [regexp -all {\nlet f\d+ } [lindex $decks [expr {[lsearch $decks $name] + 1}]]]
        dict set fq $name [fit::window_freqs [dict get $logs $name] $n $where]
    }

    # the other temperatures: the corner's header, its .temp overridden
    set tdecks {}
    foreach t $others {
        set wins [list [list $base $start 3e-9] [list [c fine 255] 20e-9 3e-9]]
        lappend tdecks {*}[fit::dco_deck $dir fit_temp$t $wins $t]
    }
    set logs [fit::run_all $dir $tdecks]
    foreach t $others {
        dict set fq temp$t [fit::window_freqs [dict get $logs fit_temp$t] 2 "([file join $dir fit_temp$t.log])"]
    }

    # tank: every step relative to the reference codes, G and C = 1 there
    lassign [dict get $fq fit_main] fb c17 c18 c20 c24 c0 f255 a5 a6 a0 a0f255 fl
    dict set fit f_fit $fb
    set i 0
    foreach fc [list $c17 $c18 $c20 $c24] {
        dict set fit cc$i [expr {($fb / $fc) ** 2 - 1}]
        incr i
    }
    dict set fit cc4 [expr {1 - ($fb / $c0) ** 2}]
    dict set fit c0 [expr {1 - [dict get $fit cc4]}]
    # AIF's steps against the reference codes. At ss and -40 C the frequency
    # still creeps by about 2.6 MHz after the first window, half an AIF step,
    # and has mostly settled by the AIF windows, so where the reference read
    # again at the end has moved by more than fit::creep, AIF's steps are
    # taken against that later reading.
    set fa $fb
    if {abs($fl - $fb) > $creep} {
        set fa $fl
        puts "# DCO fit: the reference codes moved [format %.2f [expr {($fl - $fb) / 1e6}]] MHz from the first window to the last; AIF's steps are taken against the last"
    }
    dict set fit gf0 [expr {($a5 / $fa) ** 2 - 1}]
    dict set fit gf1 [expr {($a6 / $fa) ** 2 - 1}]
    dict set fit gf2 [expr {1 - ($a0 / $fa) ** 2}]
    dict set fit g0 [expr {1 - [dict get $fit gf2]}]
    dict set fit ga2 0.0
    foreach a {0 1 3} { dict set fit ga$a [expr {([lindex [dict get $fq fit_aic$a] 0] / $fb) ** 2 - 1}] }
    foreach k {ma0 ma1 ma2 ma3} { dict set fit $k 1.0 }
    dict set fit mf 0.0

    # tuning curve q(du): least squares over the FINE and GCB points
    lassign [dict get $fq fit_gain] g15 g15hi g15lo
    set pts [list [list [expr {$u255 - 128}] $f255] \
        [list [expr {128 * $k15 - 128}] $g15] [list [expr {$k15 * $u255 - 128}] $g15hi] [list -128.0 $g15lo]]
    lassign [fit::cubic0 [lmap pt $pts {list [lindex $pt 0] [expr {([lindex $pt 1] / $fb) ** 2 - 1}]}]] q1 q2 q3
    dict set fit q1 $q1
    dict set fit q2 $q2
    dict set fit q3 $q3

    # FINE's weight at the other AIC codes and at AIF 0: the slope to FINE 255
    set q255 [expr {$q1 * ($u255 - 128) + $q2 * ($u255 - 128) ** 2 + $q3 * ($u255 - 128) ** 3}]
    foreach a {0 1 3} {
        lassign [dict get $fq fit_aic$a] fa - fa255
        dict set fit ma$a [expr {(1 + [dict get $fit ga$a]) * (($fa255 / $fa) ** 2 - 1) / $q255}]
    }
    set w0 [expr {(1 - [dict get $fit gf2]) * (($a0f255 / $a0) ** 2 - 1) / $q255}]
    dict set fit mf [expr {(1 - $w0) / 4.0}]

    # temperature: drift d(dT) of f at the reference codes, s(dT) of the tuning curve
    foreach k {d1 d2 s1 s2} { dict set fit $k 0.0 }
    set dr {}
    set sr {}
    foreach t $others {
        lassign [dict get $fq temp$t] tb t255
        set dd [expr {$tb / $fb}]
        set y {}
        set qq {}
        foreach {ft du} [list $t255 [expr {$u255 - 128}]] {
            lappend y [expr {($ft / $tb) ** 2 - 1}]
            lappend qq [expr {$q1 * $du + $q2 * $du**2 + $q3 * $du**3}]
        }
        set num 0.0; set den 0.0
        foreach a $y b $qq { set num [expr {$num + $a * $b}]; set den [expr {$den + $b * $b}] }
        lappend dr [list [expr {$t - $tc}] [expr {$dd - 1}]]
        lappend sr [list [expr {$t - $tc}] [expr {$num / $den - 1}]]
    }
    lassign [fit::quad0 $dr] d1 d2
    lassign [fit::quad0 $sr] s1 s2
    dict set fit d1 $d1
    dict set fit d2 $d2
    dict set fit s1 $s1
    dict set fit s2 $s2

    # the start's settling after en, at the reference codes
    set st [fit::start $dir $base]
    dict set fit a_st [dict get $st a]
    dict set fit tau_st [dict get $st tau]

    # every measured point against the fit
    set checks {}
    set main_codes [list $base [c cap 17] [c cap 18] [c cap 20] [c cap 24] [c cap 0] [c fine 255] [c aif 5] [c aif 6] [c aif 0] [c aif 0 fine 255] $base]
    foreach cd $main_codes fm [dict get $fq fit_main] { lappend checks [list $cd $tc $fm] }
    foreach cd [list [c gcb 15] [c gcb 15 fine 255] [c gcb 15 fine 0]] fm [dict get $fq fit_gain] { lappend checks [list $cd $tc $fm] }
    foreach a {0 1 3} {
        foreach cd [list [c aic $a] [c aic $a cap 24] [c aic $a fine 255]] fm [dict get $fq fit_aic$a] { lappend checks [list $cd $tc $fm] }
    }
    foreach t $others {
        foreach cd [list $base [c fine 255]] fm [dict get $fq temp$t] { lappend checks [list $cd $t $fm] }
    }
    set worst 0.0
    set rows {}
    foreach ch $checks {
        lassign $ch cd t fm
        set fmod [model::freq $fit $cd $t]
        set e [expr {$fmod - $fm}]
        if {abs($e) > abs($worst)} { set worst $e }
        lappend rows [list $cd $t $fm $fmod]
    }
    return [dict create fit $fit checks $rows err_hz $worst u255 $u255 start [dict get $st rows]]
}

# f(t) = F (1 + a exp(-t / tau)) through points {t f}: F and F a by least
# squares at each tau of a 0.2 ns grid from 3 to 40 ns, the tau with the
# least residual. Returns {F a tau}.
proc fit::exp_fit {pts} {
    if {[llength $pts] < 3} { sim::fail "fit: an exponential needs 3 points, has [llength $pts]" }
    foreach pt $pts {
        foreach v $pt { if {![string is double -strict $v]} { sim::fail "fit: '$v' is not a number" } }
    }
    set best ""
    for {set i 0} {$i <= 185} {incr i} {
        set tau [expr {3e-9 + 0.2e-9 * $i}]
        set se 0.0; set see 0.0; set sf 0.0; set sfe 0.0; set m [llength $pts]
        foreach pt $pts {
            lassign $pt t f
            set e [expr {exp(-$t / $tau)}]
            set se [expr {$se + $e}]; set see [expr {$see + $e * $e}]
            set sf [expr {$sf + $f}]; set sfe [expr {$sfe + $f * $e}]
        }
        set det [expr {$m * $see - $se * $se}]
        set F [expr {($sf * $see - $se * $sfe) / $det}]
        set B [expr {($m * $sfe - $se * $sf) / $det}]
        set sse 0.0
        foreach pt $pts {
            lassign $pt t f
            set sse [expr {$sse + ($f - $F - $B * exp(-$t / $tau)) ** 2}]
        }
        if {$best eq "" || $sse < [lindex $best 0]} { set best [list $sse $F $B $tau] }
    }
    lassign $best - F B tau
    return [list $F [expr {$B / $F}] $tau]
}

# Least squares y = a x + b x^2 + c x^3 through the origin. pts: {x y} pairs.
proc fit::cubic0 {pts} {
    if {[llength $pts] < 3} { sim::fail "fit: a cubic needs 3 points, has [llength $pts]" }
    set m [lrepeat 3 [lrepeat 3 0.0]]
    set v [lrepeat 3 0.0]
    foreach pt $pts {
        lassign $pt x y
        set b [list $x [expr {$x * $x}] [expr {$x ** 3}]]
        for {set i 0} {$i < 3} {incr i} {
            lset v $i [expr {[lindex $v $i] + [lindex $b $i] * $y}]
            for {set j 0} {$j < 3} {incr j} {
                lset m $i $j [expr {[lindex $m $i $j] + [lindex $b $i] * [lindex $b $j]}]
            }
        }
    }
    return [fit::solve $m $v]
}

# y = a x + b x^2 exactly through two points (x != 0, distinct).
proc fit::quad0 {pts} {
    lassign $pts p q
    lassign $p x1 y1
    lassign $q x2 y2
    set det [expr {$x1 * $x2 * $x2 - $x2 * $x1 * $x1}]
    if {abs($det) < 1e-12} { sim::fail "fit: temperatures too close for the drift fit" }
    set a [expr {($y1 * $x2 * $x2 - $y2 * $x1 * $x1) / $det}]
    set b [expr {($x1 * $y2 - $x2 * $y1) / $det}]
    return [list $a $b]
}

# Gaussian elimination with partial pivoting.
proc fit::solve {m v} {
    set n [llength $v]
    for {set c 0} {$c < $n} {incr c} {
        set p $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $m $r $c]) > abs([lindex $m $p $c])} { set p $r }
        }
        if {abs([lindex $m $p $c]) < 1e-300} { sim::fail "fit: singular system" }
        set t [lindex $m $c]; lset m $c [lindex $m $p]; lset m $p $t
        set t [lindex $v $c]; lset v $c [lindex $v $p]; lset v $p $t
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $m $r $c] / [lindex $m $c $c]}]
            for {set k $c} {$k < $n} {incr k} { lset m $r $k [expr {[lindex $m $r $k] - $f * [lindex $m $c $k]}] }
            lset v $r [expr {[lindex $v $r] - $f * [lindex $v $c]}]
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $v $r]
        for {set k [expr {$r + 1}]} {$k < $n} {incr k} { set s [expr {$s - [lindex $m $r $k] * [lindex $x $k]}] }
        lset x $r [expr {$s / [lindex $m $r $r]}]
    }
    return $x
}

# KDCO (Hz/LSB) of the transistor DCO at the codes, from FINE 16 below and
# 16 above the codes' FINE in one transient (AIC and GCB steps would not
# settle within it, so each setting has its own run). After the kick the
# frequency creeps by 1 to 3 MHz for 30 to 40 ns, and a FINE step settles
# within 5 ns, so the first window waits 40 ns and FINE then steps lo, hi,
# lo, hi, lo (fit::sandwich). Each window counts 8 ns, because the crossing
# times carry some 50 fs of the time step's interpolation.
proc fit::kdco_at {dir tag codes} {
    set fine [dict get $codes fine]
    set lo [expr {max($fine - 16, 0)}]
    set hi [expr {min($fine + 16, 255)}]
    set wins [list [list [dict replace $codes fine $lo] 40e-9 8e-9]]
    foreach f [list $hi $lo $hi $lo] { lappend wins [list [dict replace $codes fine $f] 6e-9 8e-9] }
    set logs [fit::run_all $dir [fit::dco_deck $dir $tag $wins]]
    return [expr {[fit::sandwich [fit::window_freqs [dict get $logs $tag] 5 "([file join $dir $tag.log])"]] / ($hi - $lo)}]
}

# The step between hi and lo from five equally spaced windows lo, hi, lo,
# hi, lo: the two hi windows against the lo windows weighted 1:4:1, whose
# centres in time agree, so a linear drift cancels.
proc fit::sandwich {fs} {
    lassign $fs l0 h1 l2 h3 l4
    return [expr {($h1 + $h3) / 2 - ($l0 + 4 * $l2 + $l4) / 6}]
}

# The TDC's thresholds and the dither's delays at the corner, from the TDC
# bench's procedures (benches/lib/tdc.tcl).
proc fit::tdc {dir} {
    set lib [sim::path benches/lib/tdc.tcl]
    if {[info commands ::tdc::thresholds] eq ""} {
        if {![file exists $lib]} { sim::fail "fit: benches/lib/tdc.tcl is missing: no TDC thresholds at the corner ($dir)" }
        uplevel #0 [list source $lib]
    }
    foreach p {::tdc::thresholds ::tdc::dither} {
        if {[info commands $p] eq ""} { sim::fail "fit: benches/lib/tdc.tcl has no $p yet ($dir)" }
    }
    file mkdir [file join $dir tdc] [file join $dir dither]
    set thr [::tdc::thresholds [file join $dir tdc]]
    set dith [::tdc::dither [file join $dir dither]]
    if {[llength $thr] != 32} { sim::fail "fit: tdc::thresholds gave [llength $thr] values, not 32 ($dir)" }
    if {[llength $dith] != 8} { sim::fail "fit: tdc::dither gave [llength $dith] values, not 8 ($dir)" }
    foreach v [concat $thr $dith] {
        if {![string is double -strict $v]} { sim::fail "fit: '$v' from the TDC is not a number ($dir)" }
    }
    # the arbiters need not flip in their order; the codes' edges are the
    # sorted flip points, which must span a TDC
    set sorted [lsort -real $thr]
    if {[lindex $sorted end] - [lindex $sorted 0] < 100 || [lindex $sorted end] - [lindex $sorted 0] > 2000} {
        sim::fail "fit: TDC flip points span [expr {[lindex $sorted end] - [lindex $sorted 0]}] ps, no TDC's range ($dir)"
    }
    return [dict create thr $thr dither $dith]
}

# An instance line for a cell, its ports connected by name: map gives the
# node of each port (a port not in the map fails, so a changed port list
# shows).
proc fit::instance {name cell map} {
    set f [open [sim::path spice/$cell.spice]]
    set text [read $f]
    close $f
    if {![regexp -line -indices "^\\.subckt\\s+$cell\\s.*$" $text at]} { sim::fail "fit: no .subckt $cell in spice/$cell.spice" }
    set ports {}
    set first 1
    foreach line [split [string range $text [lindex $at 0] end] \n] {
        if {!$first && ![string match "+*" $line]} break
        if {$first} { set line [lrange $line 2 end] } else { set line [string trimleft $line +] }
        lappend ports {*}$line
        set first 0
    }
    set nodes {}
    foreach port $ports {
        if {![dict exists $map $port]} { sim::fail "fit: port '$port' of $cell has no node in this bench" }
        lappend nodes [dict get $map $port]
    }
    return "$name [join $nodes] $cell"
}

# The transistor ÷2 and ÷16 on the transistor DCO at the codes, the retiming
# flop as their load: ck2c's delay after the tank's rising crossing, its
# 20-80 % rise, divout's delay after the rising ck2c, and DIV_RT's after the
# ck2c edge that samples divout (psel 0). pre 0, rst_n released at 24 ns.
proc fit::dividers {dir codes} {
    file mkdir $dir
    variable step
    set vdd [sim::vdd]
    set map [dict create vdd vdd vss 0 ip tp in tn ck2p ck2p ck2n ck2n en vdd ib_div ib_div \
        rst_n rst_n ck2c ck2c divout divout]
    for {set i 0} {$i < 8} {incr i} { dict set map pre$i 0; dict set map j$i j$i }
    set header [sim::header $dir]
    set cells [sim::netlist $dir {leeway_dco_core leeway_coil leeway_div2_cml leeway_div16_tspc leeway_retime}]
    set tstop 34e-9
    set text "* fit: ÷2 and ÷16 edges on the transistor DCO
.include $header
.include $cells
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
Iib_dco vdd ib_dco 50u
Iib_ai vdd ib_ai 50u
Iib_div vdd ib_div 50u
[dco::code_sources $codes]
Xdco $dco::ports leeway_dco
Cbuf_p tp 0 20f
Cbuf_n tn 0 20f
[fit::instance xd2 leeway_div2_cml $map]
[fit::instance xd16 leeway_div16_tspc $map]
xrt vdd 0 ck2c divout 0 div_rt leeway_retime
Vrst rst_n 0 pwl(0 0 24n 0 24.05n \{vdd\})
.ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}
.options method=trap
.control
tran $step $tstop 0 $step
rusage all
let vd = v(tp) - v(tn)
meas tran ck_r20 when v(ck2c)=[expr {0.2 * $vdd}] rise=1 from=20n
* the 80 % point of the same edge, even when 20 ns falls inside a rise
let tfrom = ck_r20
meas tran ck_r80 when v(ck2c)=[expr {0.8 * $vdd}] rise=1 from=\$&tfrom
meas tran tck when v(ck2c)=[expr {0.5 * $vdd}] rise=1 from=20n
let tfrom = tck - 0.3e-9
meas tran ttank when vd=0 rise=1 from=\$&tfrom
let t_ck = tck - ttank
print t_ck
meas tran tedge1 when v(ck2c)=[expr {0.5 * $vdd}] rise=1 from=24.05n
meas tran tdo when v(divout)=[expr {0.5 * $vdd}] rise=1 from=24.05n
let tfrom = tdo - 0.5e-9
meas tran tcp when v(ck2c)=[expr {0.5 * $vdd}] rise=1 from=\$&tfrom
let t_dq = tdo - tcp
print t_dq
meas tran tcs when v(ck2c)=[expr {0.5 * $vdd}] rise=1 from=\$&tdo
meas tran tq when v(div_rt)=[expr {0.5 * $vdd}] rise=1 from=\$&tcs
let t_q = tq - tcs
print t_q
meas tran tper trig v(ck2c) val=[expr {0.5 * $vdd}] rise=1 from=20n targ v(ck2c) val=[expr {0.5 * $vdd}] rise=5 from=20n
.endc
.end
"
    set log [sim::run $dir fit_div.cir $text [expr {int(1.25 * $tstop / $step) + 400}]]
    variable points
    incr points [sim::points $log $dir]
    set where "([file join $dir fit_div.log])"
    set tr [expr {[sim::value $log ck_r80 $where] - [sim::value $log ck_r20 $where]}]
    set t_ck [sim::value $log t_ck $where]
    set t_dq [sim::value $log t_dq $where]
    set t_q [sim::value $log t_q $where]
    set t2 [expr {[sim::value $log tper $where] / 4}]
    # counted edges from the first after the release to divout's
    set n [expr {round(([sim::value $log tcp $where] - [sim::value $log tedge1 $where]) / $t2) + 1}]
    # the first ck2c edge after the release counts only if it samples rst_n
    # high in time, so divout's rise comes on the 8th or the 9th edge
    if {$n != 8 && $n != 9} { sim::fail "fit: divout rose on the ${n}th ck2c edge after the release from pre 0, not the 8th or 9th $where" }
    foreach {v lo hi what} [list $tr 5e-12 150e-12 "ck2c rise" $t_ck 0 300e-12 "ck2c delay" $t_dq 20e-12 $t2 "divout delay" \
        $t_q 10e-12 $t2 "retiming clock to q"] {
        if {$v < $lo || $v > $hi} { sim::fail "fit: $what [expr {$v * 1e12}] ps is out of any sense $where" }
    }
    return [dict create t_ck $t_ck t_dq $t_dq tr $tr t2 $t2 t_q $t_q]
}

# The DCO's frequency after en rises: en low through the operating point
# (every bias line at rest), high at 2 ns, then the frequency over 4 ns
# windows to 102 ns. Returns a dict: a and tau of
# f(t) = f_inf (1 + a exp(-t / tau)) (t from en), fitted to the windows from
# 14 ns on (f_inf, a by least squares at each tau of a 0.2 ns grid), and rows
# {t_s measured_rel fitted_rel}, both against f_inf.
proc fit::start {dir codes} {
    file mkdir $dir
    variable step
    set t_en 2e-9
    set tstop 102e-9
    set meas {}
    set n 0
    for {set t 10e-9} {$t + 4e-9 <= $tstop} {set t [expr {$t + 4e-9}]} {
        lappend meas "meas tran ta$n when vd=0 rise=1 from=$t" "meas tran tb$n when vd=0 rise=13 from=$t" \
            "let f$n = 12/(tb$n - ta$n)" "print f$n"
        incr n
    }
    set header [sim::header $dir]
    set cells [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
    set text "* fit: the DCO's frequency after en rises
.include $header
.include $cells
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 pwl(0 0 $t_en 0 [expr {$t_en + 50e-12}] \{vdd\})
[dco::bias_lines]
[dco::code_sources $codes]
Xdco $dco::ports leeway_dco
$dco::loads
* the tank's start: a small imbalance, as mismatch would give
Ikick tp 0 pulse(0 20u $t_en 10p 10p 100p 1)
.options method=trap
.control
tran $step $tstop 0 $step
rusage all
let vd = v(tp) - v(tn)
[join $meas \n]
.endc
.end
"
    set log [sim::run $dir fit_start.cir $text [expr {int(1.25 * $tstop / $step) + 400}]]
    variable points
    incr points [sim::points $log $dir]
    set fs [fit::window_freqs $log $n "([file join $dir fit_start.log])"]
    set pts {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {10e-9 + 4e-9 * $i + 2e-9 - $t_en}]
        if {$t >= 14e-9} { lappend pts [list $t [lindex $fs $i]] }
    }
    lassign [fit::exp_fit $pts] F a tau
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {10e-9 + 4e-9 * $i + 2e-9 - $t_en}]
        lappend rows [list $t [expr {[lindex $fs $i] / $F - 1}] [expr {$a * exp(-$t / $tau)}]]
    }
    return [dict create a $a tau $tau f_inf $F rows $rows]
}
