# div.tcl: the divider chain, CML /2 to TSPC /16 to the retiming flop

source [file join [file dirname [info script]] lib sim.tcl]

set corner [sim::corner]
set vdd [sim::vdd]
set dir [sim::rundir div]
set header [sim::header $dir]
set netlist [sim::netlist $dir {leeway_div2_cml leeway_div16_tspc leeway_retime}]
set tpl [file join [file dirname [info script]] div]

# The DCO's range the dividers must cover at this corner (architecture:
# about 3.3 to 5.2 GHz in over all corners, up to ~5 GHz at fast). The
# range search steps until the chain fails, and the bench fails if the
# found range does not hold this span.
# The bench `dco` (schematic) gives the DCO's range: tt 3.51-4.57 GHz, slow
# 3.53-4.34 GHz, fast 3.50-4.56 GHz. Each span below holds its corner's range
# with margin (fast up to 5.2 GHz, the top of the architecture's range).
array set span {tt {3.3 4.8} fast {3.3 5.2} slow {3.3 4.4}}
# The tank's amplitude a side: 0.3 V at slow is the floor this block is
# designed for (the DCO's lowest swing over its codes is 0.59, 0.77 and 0.57 V
# peak differential at tt, slow and fast: 0.28 to 0.38 V a side); the range
# is searched at that floor at every corner, the counting run uses 0.4 V at
# tt and fast, the self-correction run a large swing (0.8 V a side).
array set amp_count {tt 0.4 fast 0.4 slow 0.3}
set amp_range 0.3
set amp_large 0.8
# Budgets (the architecture, at typical and 4 GHz in)
set budget_cin_ff 20.0
set budget_div2_ma 2.5
set budget_div16_ma 1.5
set budget_div16_off_ua 10.0
set budget_retime_mw 0.3
set margin_min_ps 100.0

set failures {}
proc check {cond what} {
    if {![uplevel 1 [list expr $cond]]} { lappend ::failures $what; puts stderr "CHECK FAILED: $what" }
}

# deck filling and waveform reading

proc fill {name map} {
    set f [open [file join $::tpl $name]]
    set text [read $f]
    close $f
    return [string map [concat [list @HEADER@ $::header @NETLIST@ $::netlist] $map] $text]
}

# A pwl list for a CMOS control: level v0 from 0, then {time level} steps with
# 50 ps edges centred on the given times. Levels are 0 or 1 (x vdd).
proc pwl {v0 args} {
    set l [list 0 [expr {$v0 * $::vdd}]]
    set prev $v0
    foreach {t v} $args {
        lappend l [format %.4g [expr {$t - 25e-12}]] [expr {$prev * $::vdd}]
        lappend l [format %.4g [expr {$t + 25e-12}]] [expr {$v * $::vdd}]
        set prev $v
    }
    return $l
}

# wrdata with wr_singlescale and wr_vecnames: a header of names, then rows.
proc read_wr {file} {
    set f [open $file]
    set names [regexp -all -inline {\S+} [gets $f]]
    foreach n $names { set col($n) {} }
    while {[gets $f line] >= 0} {
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != [llength $names]} continue
        foreach n $names v $vals { lappend col($n) $v }
    }
    close $f
    if {[llength $col([lindex $names 0])] < 10} { sim::fail "no waveform rows in $file" }
    return [array get col]
}

# Times where v crosses thr in the given direction (linear interpolation).
proc crossings {t v thr dir} {
    set out {}
    set pt [lindex $t 0]
    set pv [lindex $v 0]
    foreach ct [lrange $t 1 end] cv [lrange $v 1 end] {
        if {($dir eq "rise" && $pv < $thr && $cv >= $thr) || ($dir eq "fall" && $pv > $thr && $cv <= $thr)} {
            lappend out [expr {$pt + ($thr - $pv) * ($ct - $pt) / ($cv - $pv)}]
        }
        set pt $ct
        set pv $cv
    }
    return $out
}

# Value of a waveform at time tx (linear interpolation; binary search).
proc value_at {t v tx} {
    set lo 0
    set hi [expr {[llength $t] - 1}]
    if {$tx <= [lindex $t 0]} { return [lindex $v 0] }
    if {$tx >= [lindex $t $hi]} { return [lindex $v $hi] }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $tx} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]
    set t1 [lindex $t $hi]
    set v0 [lindex $v $lo]
    set v1 [lindex $v $hi]
    return [expr {$v0 + ($v1 - $v0) * ($tx - $t0) / ($t1 - $t0)}]
}

# First element of a sorted list greater than x, last one smaller ("" if none).
proc next_after {lst x} {
    foreach e $lst { if {$e > $x} { return $e } }
    return ""
}
proc last_before {lst x} {
    set r ""
    foreach e $lst { if {$e < $x} { set r $e } else { break } }
    return $r
}

# the counter's logic: what the transistors must follow
# Johnson counter j0 <= ~j7, j(i) <= j(i-1), with bit 5 taking MAJ(j4, j0, j5)
# (leeway_div16_tspc's self-correction). States are lists j0..j7 of 0/1.
proc jnext {s} {
    lassign $s j0 j1 j2 j3 j4 j5 j6 j7
    set m [expr {($j4 + $j0 + $j5) >= 2 ? 1 : 0}]
    return [list [expr {1 - $j7}] $j0 $j1 $j2 $j3 $m $j5 $j6]
}
set johnson {}
set s {0 0 0 0 0 0 0 0}
for {set i 0} {$i < 16} {incr i} { lappend johnson $s; set s [jnext $s] }
check {$s eq {0 0 0 0 0 0 0 0}} "the next-state logic does not cycle through 16 Johnson states"

# Exhaustive: every one of the 256 states reaches the Johnson cycle.
set worst_steps 0
set worst_states {}
for {set n 0} {$n < 256} {incr n} {
    set s {}
    for {set b 0} {$b < 8} {incr b} { lappend s [expr {($n >> $b) & 1}] }
    set st $s
    set k 0
    while {[lsearch -exact $johnson $st] < 0 && $k < 300} { set st [jnext $st]; incr k }
    check {$k < 300} "state $s never reaches the Johnson cycle"
    if {$k > $worst_steps} { set worst_steps $k; set worst_states [list $s] } elseif {$k == $worst_steps} { lappend worst_states $s }
}

# chain run and its analysis

# Run the chain deck. ctl: dict of pwl lists for en, rst, psel, pre0..7.
proc chain_run {tag fin amp tstop t1 t2 ctl} {
    set step [expr {1.0 / ($fin * 50)}]
    set wr [file join $::dir $tag.wr]
    set map [list @FIN@ $fin @AMP@ $amp @STEP@ [format %.4g $step] @TSTOP@ [format %.4g $tstop] \
        @T1@ [format %.4g $t1] @T2@ [format %.4g $t2] @WR@ $wr \
        @EN@ [dict get $ctl en] @RST@ [dict get $ctl rst] @PSEL@ [dict get $ctl psel]]
    for {set b 0} {$b < 8} {incr b} { lappend map @PRE$b@ [dict get $ctl pre$b] }
    set maxpts [expr {int(1.5 * $tstop / $step) + 200}]
    set out [sim::run $::dir $tag.cir [fill chain.cir $map] $maxpts]
    return [list $out [read_wr $wr]]
}

# Sampled Johnson state just before time tx (each bit must be a clean level).
proc jstate {w tx} {
    set t [dict get $w time]
    set s {}
    for {set b 0} {$b < 8} {incr b} {
        set v [expr {[value_at $t [dict get $w v(j$b)] $tx] / $::vdd}]
        if {$v > 0.8} { lappend s 1 } elseif {$v < 0.2} { lappend s 0 } else { lappend s x }
    }
    return $s
}

# Analyse one run from rst_n's release at trel (pre = pre) until tend.
# Returns a dict: ok, why, and the timing figures.
proc analyse {w fin trel pre tend} {
    global vdd
    set r [dict create ok 1 why {}]
    set T2 [expr {2.0 / $fin}]
    set t [dict get $w time]
    set half [expr {$vdd / 2}]
    set cr [crossings $t [dict get $w v(ck2c)] $half rise]
    set cf [crossings $t [dict get $w v(ck2c)] $half fall]
    # ck2c: every period within 10 % of 2/fin and its high time, from 2 periods before the release
    set pmin 1e9; set pmax 0; set dsum 0; set dn 0
    set prev ""
    foreach e $cr {
        if {$e < $trel - 2 * $T2 || $e > $tend} continue
        if {$prev ne ""} {
            set p [expr {$e - $prev}]
            set pmin [expr {min($pmin, $p)}]
            set pmax [expr {max($pmax, $p)}]
            set f [next_after $cf $prev]
            if {$f ne "" && $f < $e} { set dsum [expr {$dsum + ($f - $prev) / $p}]; incr dn }
        }
        set prev $e
    }
    if {$dn < 8 || $pmin < 0.9 * $T2 || $pmax > 1.1 * $T2} {
        dict set r ok 0; dict lappend r why "ck2c periods [format %.3g $pmin]..[format %.3g $pmax] s for [format %.3g $T2] ($dn)"
        return $r
    }
    dict set r ck2c_duty [expr {$dsum / $dn}]
    if {[dict get $r ck2c_duty] < 0.35 || [dict get $r ck2c_duty] > 0.65} {
        dict set r ok 0; dict lappend r why "ck2c duty [dict get $r ck2c_duty]"
    }
    # the counting edge: j leaves pre at the rising ck2c edge E after the release
    set rnr [next_after [crossings $t [dict get $w v(rst_n)] $half rise] [expr {$trel - 0.1e-9}]]
    set edges {}
    foreach e $cr { if {$e > $rnr - $T2 && $e < $tend} { lappend edges $e } }
    set E ""
    for {set k 0} {$k < [llength $edges] - 1} {incr k} {
        set s [jstate $w [expr {[lindex $edges [expr {$k + 1}]] - 0.1 * $T2}]]
        if {$s ne $pre} { set E [lindex $edges $k]; set kE $k; break }
    }
    if {$E eq ""} { dict set r ok 0; dict lappend r why "j never left pre"; return $r }
    dict set r E $E
    # number of rising edges between rst_n's rise and E (1 = the first edge after it)
    set nth 0
    foreach e $cr { if {$e > $rnr && $e <= $E + 1e-13} { incr nth } }
    dict set r nth $nth
    if {$nth < 1 || $nth > 2} { dict set r ok 0; dict lappend r why "counting began at rising edge $nth after rst_n" }
    # j, cycle by cycle, against the logic (sampled 10 % of a period before each next edge)
    set s $pre
    set ncyc 0
    foreach e [lrange $edges [expr {$kE + 1}] end] {
        set s [jnext $s]
        set got [jstate $w [expr {$e - 0.1 * $T2}]]
        if {$got ne $s} { dict set r ok 0; dict lappend r why "j after [expr {$ncyc + 1}] clocks: $got, logic $s"; break }
        incr ncyc
    }
    dict set r ncyc $ncyc
    # divout: first rise after E, period and duty
    set dr [crossings $t [dict get $w v(divout)] $half rise]
    set df [crossings $t [dict get $w v(divout)] $half fall]
    set dr1 [next_after $dr $E]
    if {$dr1 ne ""} {
        dict set r first_rise [expr {$dr1 - $E}]
        set dr2 [next_after $dr $dr1]
        set df1 [next_after $df $dr1]
        if {$dr2 ne "" && $df1 ne "" && $df1 < $dr2} {
            dict set r div_period [expr {$dr2 - $dr1}]
            dict set r div_duty [expr {($df1 - $dr1) / ($dr2 - $dr1)}]
            if {abs([dict get $r div_period] / (16 * $T2) - 1) > 0.01} { dict set r ok 0; dict lappend r why "divout period [dict get $r div_period]" }
            if {abs([dict get $r div_duty] - 0.5) > 0.03} { dict set r ok 0; dict lappend r why "divout duty [dict get $r div_duty]" }
        }
    }
    # retime: d (divout) edges against the rising edge before (launch, hold side)
    # and the rising edge after (capture, setup side); the falling edges around
    # them for the record. q must follow every d edge with the same delay for a
    # given psel (a capture one edge late shows as a jump of a CK2 period).
    set qr [crossings $t [dict get $w v(q)] $half rise]
    set qf [crossings $t [dict get $w v(q)] $half fall]
    set hold_min 1e9; set setup_min 1e9; set fall_min 1e9; set fall_after_min 1e9
    set qdel(0) {}; set qdel(1) {}
    foreach pol {rise fall} dl [list $dr $df] ql [list $qr $qf] {
        foreach d $dl {
            if {$d < $E || $d > $tend} continue
            set rp [last_before $cr $d]
            set rn [next_after $cr $d]
            set fp [last_before $cf $d]
            set fn [next_after $cf $d]
            if {$rp eq "" || $rn eq "" || $fp eq "" || $fn eq ""} continue
            set hold [expr {$d - $rp - [dict get $::tsu_th th_$pol]}]
            set setup [expr {$rn - $d - [dict get $::tsu_th tsu_$pol]}]
            set hold_min [expr {min($hold_min, $hold)}]
            set setup_min [expr {min($setup_min, $setup)}]
            set fall_min [expr {min($fall_min, $fn - $d)}]
            set fall_after_min [expr {min($fall_after_min, $d - $fp)}]
            set qe [next_after $ql $d]
            if {$qe ne "" && $qe < $tend} {
                set ps [expr {[value_at $t [dict get $w v(psel)] $rn] > $half ? 1 : 0}]
                lappend qdel($ps) [expr {$qe - $rn}]
            }
        }
    }
    foreach ps {0 1} {
        if {[llength $qdel($ps)] == 0} continue
        set l [lsort -real $qdel($ps)]
        if {[lindex $l end] - [lindex $l 0] > $T2 / 3} { dict set r ok 0; dict lappend r why "q's delay after the capturing edge spreads [lindex $l 0]..[lindex $l end] s (psel $ps)" }
        dict set r qdelay$ps [lindex $l 0]
    }
    dict set r hold_margin $hold_min
    dict set r setup_margin $setup_min
    dict set r d_to_fall $fall_min
    dict set r fall_to_d $fall_after_min
    # flop B (falling ck2c, through ckb): a1's edges against ckb's rising edges
    set kr [crossings $t [dict get $w v(x3.ckb)] $half rise]
    set bmin 1e9
    foreach pol {rise fall} {
        foreach a [crossings $t [dict get $w v(x3.a1)] $half $pol] {
            if {$a < $E || $a > $tend} continue
            set kp [last_before $kr $a]
            set kn [next_after $kr $a]
            if {$kp eq "" || $kn eq ""} continue
            set bmin [expr {min($bmin, $a - $kp - [dict get $::tsu_th th_$pol], $kn - $a - [dict get $::tsu_th tsu_$pol])}]
        }
    }
    dict set r b_margin $bmin
    return $r
}

# input load of the /2 on the tank
set out [sim::run $dir ac.cir [fill ac.cir [list @F1@ 3.3e9 @F2@ 5.2e9]]]
set cin [expr {max([sim::value $out cin_lo], [sim::value $out cin_mid], [sim::value $out cin_hi]) * 1e15}]
sim::figure div2_cin_ff $cin %.2f
check {$cin <= $budget_cin_ff} "input load $cin fF > $budget_cin_ff fF"

# standby
set out [sim::run $dir off.cir [fill off.cir {}]]
set off_d2 [expr {[sim::value $out off_i_d2] * 1e6}]
set off_bs [expr {[sim::value $out off_i_bs] * 1e6}]
set off_16 [expr {[sim::value $out off_i_16] * 1e6}]
set off_rt [expr {[sim::value $out off_i_rt] * 1e6}]
sim::figure div2_off_ua $off_d2 %.3g
sim::figure div2_off_ibdiv_ua $off_bs %.3g
sim::figure div16_off_ua $off_16 %.3g
sim::figure retime_off_ua $off_rt %.3g
check {$off_d2 < 1.0 && $off_bs < 1.0} "/2 draws current with en low ($off_d2 uA, ib_div $off_bs uA)"
set p [sim::value $out off_ck2p]
set n [sim::value $out off_ck2n]
check {abs($p - $n) < 0.01 * $vdd} "ck2p/ck2n not parked equal with en low ($p, $n)"
set c [sim::value $out off_ck2c]
check {$c < 0.05 * $vdd} "ck2c not parked low in standby ($c V)"
set c [sim::value $out off_divout]
check {$c > 0.95 * $vdd} "divout not parked high in standby ($c V)"
check {$off_16 <= $budget_div16_off_ua} "/16 draws $off_16 uA in standby (budget $budget_div16_off_ua uA)"
set pre_off {0 0 1 0 1 1 0 1}
for {set b 0} {$b < 8} {incr b} {
    set v [expr {[sim::value $out off_j$b] / $vdd}]
    check {abs($v - [lindex $pre_off $b]) < 0.05} "j$b = [format %.2f $v] vdd in standby, pre$b = [lindex $pre_off $b]"
}

# setup and hold of the retime flop
# Ideal ck2c at the CK2 period of 4 GHz in, 40 ps edges (0-100 %; the
# driver gives 30-60 ps 10-90 % over the corners). Setup: the latest d edge before the
# rising ck2c for which clock-to-q stays within 1.1x its value with d settled
# half a period early. Hold: the earliest d edge after the rising ck2c for which
# q keeps the old value (no excursion past 10 % of vdd) until the next edge.
set per 500e-12
set tr 40e-12
set te [expr {3 * $per + $tr / 2}]
proc ff_run {tag old delta} {
    global per tr te
    set map [list @PER@ $per @TR@ $tr @TE@ $te @DELTA@ [format %.5g $delta] \
        @PW@ [expr {$per / 2 - $tr}] @TSTOP@ [expr {$te + 2 * $per}] @HALF@ [expr {$::vdd / 2}] \
        @W2@ [expr {$te + $per - $tr}] @TD1@ [expr {$te + $delta - 10e-12}] @TD2@ [expr {$te + $delta + 10e-12}] \
        @DOLD@ [expr {$old * $::vdd}] @DNEW@ [expr {(1 - $old) * $::vdd}]]
    set out [sim::run $::dir $tag.cir [fill retime_ff.cir $map] 6000]
    return [list [sim::value $out tq] [sim::value $out qmax] [sim::value $out qmin]]
}
set tsu_th [dict create]
foreach pol {rise fall} old {0 1} {
    lassign [ff_run ff_${pol}_nom $old [expr {-$per / 2}]] tq
    set tcq [expr {$tq - $te}]
    # setup: pass for delta <= -tsu (d early enough)
    set lo [expr {-$per / 2}]
    set hi 100e-12
    for {set i 0} {$i < 9} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        lassign [ff_run ff_${pol}_su $old $mid] tq
        if {$tq - $te <= 1.1 * $tcq} { set lo $mid } else { set hi $mid }
    }
    dict set tsu_th tsu_$pol [expr {-$lo}]
    # hold: pass for delta >= th (d late enough)
    set lo -100e-12
    set hi [expr {$per / 2}]
    for {set i 0} {$i < 9} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        lassign [ff_run ff_${pol}_th $old $mid] tq qmax qmin
        set held [expr {$old == 0 ? $qmax < 0.1 * $vdd : $qmin > 0.9 * $vdd}]
        if {$held} { set hi $mid } else { set lo $mid }
    }
    dict set tsu_th th_$pol $hi
    dict set tsu_th tcq_$pol $tcq
    sim::figure retime_tsu_${pol}_ps [expr {[dict get $tsu_th tsu_$pol] * 1e12}] %.1f
    sim::figure retime_th_${pol}_ps [expr {[dict get $tsu_th th_$pol] * 1e12}] %.1f
    sim::figure retime_tcq_${pol}_ps [expr {$tcq * 1e12}] %.1f
}

# range
# Each run: en high, pre = 0, psel low, rst_n released at 5 ns (the /2 starts
# from its symmetric point in 2-4 ns), then 26 CK2 periods (two divout rises).
# Up from 4 GHz and down from 3.75 GHz in steps until the first failure.
set ctl [dict create en [pwl 1] psel [pwl 0]]
for {set b 0} {$b < 8} {incr b} { dict set ctl pre$b [pwl 0] }
proc range_point {fin} {
    global ctl amp_range
    set trel 5.0e-9
    dict set ctl rst [pwl 0 $trel 1]
    set T2 [expr {2.0 / $fin}]
    set tstop [expr {$trel + 26 * $T2 + 0.3e-9}]
    set tag [format "range_%.2f" [expr {$fin / 1e9}]]
    lassign [chain_run $tag $fin $amp_range $tstop [expr {$tstop / 2}] $tstop $ctl] out w
    set r [analyse $w $fin $trel {0 0 0 0 0 0 0 0} $tstop]
    puts "range [format %.2f [expr {$fin / 1e9}]] GHz: [expr {[dict get $r ok] ? "divides" : "FAILS: [dict get $r why]"}]"
    flush stdout
    return $r
}
# Designer's shortcut: DIV_FREQS="4.6 5.0" runs only these range points and
# stops with exit code 2 (a partial run is never a pass).
if {[info exists ::env(DIV_FREQS)]} {
    foreach f $::env(DIV_FREQS) {
        set r [range_point [expr {$f * 1e9}]]
        foreach k {ck2c_duty hold_margin setup_margin b_margin} { if {[dict exists $r $k]} { puts "  $k = [dict get $r $k]" } }
    }
    puts "partial run (DIV_FREQS): not a pass"
    exit 2
}
set results {}
set fmax ""
foreach f {4.0 4.2 4.4 4.6 4.8 5.0 5.2 5.4 5.6 5.8 6.0 6.2 6.4} {
    set r [range_point [expr {$f * 1e9}]]
    if {![dict get $r ok]} break
    set fmax $f
    lappend results $f $r
}
set fmin ""
foreach f {3.75 3.5 3.25 3.0 2.75} {
    set r [range_point [expr {$f * 1e9}]]
    if {![dict get $r ok]} break
    set fmin $f
    lappend results $f $r
}
check {$fmax ne "" && $fmin ne ""} "the chain does not divide at 4 GHz in"
if {$fmax eq ""} { set fmax 0 }
if {$fmin eq ""} { set fmin 99 }
sim::figure div_fmin_ghz $fmin %.2f
sim::figure div_fmax_ghz $fmax %.2f
lassign $span($corner) slo shi
check {$fmin <= $slo && $fmax >= $shi} "range $fmin-$fmax GHz does not hold $slo-$shi GHz"
# figures over the span (worst case) and over the whole working range
set hold_min 1e9; set setup_min 1e9; set b_min 1e9; set dmin 1; set dmax 0; set tf_min 1e9
foreach {f r} $results {
    if {$f < $slo - 1e-6 || $f > $shi + 1e-6} continue
    set hold_min [expr {min($hold_min, [dict get $r hold_margin])}]
    set setup_min [expr {min($setup_min, [dict get $r setup_margin])}]
    set b_min [expr {min($b_min, [dict get $r b_margin])}]
    set dmin [expr {min($dmin, [dict get $r ck2c_duty])}]
    set dmax [expr {max($dmax, [dict get $r ck2c_duty])}]
    set tf_min [expr {min($tf_min, [dict get $r d_to_fall], [dict get $r fall_to_d])}]
}
sim::figure retime_hold_margin_ps [expr {$hold_min * 1e12}] %.1f
sim::figure retime_setup_margin_ps [expr {$setup_min * 1e12}] %.1f
sim::figure retime_b_margin_ps [expr {$b_min * 1e12}] %.1f
sim::figure retime_d_to_fall_edge_ps [expr {$tf_min * 1e12}] %.1f
sim::figure ck2c_duty_min_pct [expr {$dmin * 100}] %.1f
sim::figure ck2c_duty_max_pct [expr {$dmax * 100}] %.1f
check {$hold_min >= $margin_min_ps * 1e-12} "retime hold margin [expr {$hold_min * 1e12}] ps < $margin_min_ps ps"
check {$setup_min >= $margin_min_ps * 1e-12} "retime setup margin [expr {$setup_min * 1e12}] ps < $margin_min_ps ps"
# Flop B re-samples A's output half a period later (psel high). Its margin is
# internal: ~(psel step) - (B's clock-to-output + setup), so it shrinks as the
# period does while the step is held near 250 ps at lock. Held to >= 100 ps
# at lock (4 GHz) and >= 50 ps over the span.
# (no 4 GHz point when the chain fails there: the check then fails, it is not skipped)
set i4 [lsearch -exact $results 4.0]
set b_lock [expr {$i4 < 0 ? 0.0 : [dict get [lindex $results [expr {$i4 + 1}]] b_margin]}]
sim::figure retime_b_margin_lock_ps [expr {$b_lock * 1e12}] %.1f
check {$b_lock >= $margin_min_ps * 1e-12} "retime flop B margin at 4 GHz [expr {$b_lock * 1e12}] ps < $margin_min_ps ps"
check {$b_min >= 50e-12} "retime flop B margin [expr {$b_min * 1e12}] ps < 50 ps over the span"

# reset, counting, psel and currents at 4 GHz
# en low until 1 ns (wake), pre = 00001111 (j0..j3 high) until 4 ns, then 0;
# rst_n released at 6.1 ns; psel high from 12 ns (between q's first rise and
# divout's first fall); to 20.5 ns (divout's second rise and its q edge).
set fin 4e9
set T2 [expr {2.0 / $fin}]
set ten 1.0e-9
set trel 6.1e-9
set tps 12.0e-9
set tstop 20.5e-9
set preA {1 1 1 1 0 0 0 0}
set ctl [dict create en [pwl 0 $ten 1] rst [pwl 0 $trel 1] psel [pwl 0 $tps 1]]
for {set b 0} {$b < 8} {incr b} { dict set ctl pre$b [pwl [lindex $preA $b] 4.0e-9 0] }
# current window: one divout period, from its first rise (~trel + 8 T2)
set t1 [expr {$trel + 8.4 * $T2}]
set t2 [expr {$t1 + 16 * $T2}]
lassign [chain_run count $fin $amp_count($corner) $tstop $t1 $t2 $ctl] out w
set r [analyse $w $fin $trel {0 0 0 0 0 0 0 0} $tstop]
check {[dict get $r ok]} "counting run at 4 GHz: [dict get $r why]"
check {[jstate $w 0.9e-9] eq $preA} "j != pre with en low (ck2c stopped): [jstate $w 0.9e-9]"
check {[jstate $w 3.9e-9] eq $preA} "j != pre while rst_n is low: [jstate $w 3.9e-9]"
check {[jstate $w 6.0e-9] eq {0 0 0 0 0 0 0 0}} "j != new pre while rst_n is low: [jstate $w 6.0e-9]"
check {[dict exists $r first_rise] && [dict exists $r div_period]} "no divout period in the counting run"
sim::figure div16_first_rise_ns [expr {[dict get $r first_rise] * 1e9}] %.3f
sim::figure div16_first_rise_ck2 [expr {[dict get $r first_rise] / $T2}] %.2f
sim::figure div16_count_edge_after_rst [dict get $r nth] %d
sim::figure divout_duty_pct [expr {[dict get $r div_duty] * 100}] %.2f
sim::figure divout_period_ns [expr {[dict get $r div_period] * 1e9}] %.4f
sim::figure div16_cycles_checked [dict get $r ncyc] %d
# wake: from en's rise to the first rising ck2c edge after which every period is right
set t [dict get $w time]
set cr [crossings $t [dict get $w v(ck2c)] [expr {$vdd / 2}] rise]
set good ""
for {set k [expr {[llength $cr] - 1}]} {$k > 0} {incr k -1} {
    set p [expr {[lindex $cr $k] - [lindex $cr [expr {$k - 1}]]}]
    if {abs($p / $T2 - 1) > 0.05} break
    set good [lindex $cr [expr {$k - 1}]]
}
check {$good ne "" && $good < $trel} "ck2c not clean before rst_n's release"
sim::figure div_wake_ns [expr {($good - $ten) * 1e9}] %.3f
# psel: q's rising edge after divout's, with psel low (first) and high (second)
set dr [crossings $t [dict get $w v(divout)] [expr {$vdd / 2}] rise]
set qr [crossings $t [dict get $w v(q)] [expr {$vdd / 2}] rise]
set d1 [next_after $dr $trel]
set d2 [next_after $dr $tps]
set q1 [next_after $qr $d1]
set q2 [next_after $qr $d2]
if {!($d1 ne "" && $d2 ne "" && $q1 ne "" && $q2 ne "" && $d1 < $tps)} { sim::fail "no q edges for the psel step in $dir/count.wr" }
set step [expr {($q2 - $d2) - ($q1 - $d1)}]
sim::figure psel_step_ps [expr {$step * 1e12}] %.1f
sim::figure divrt_delay_ps [expr {($q1 - [last_before $cr $q1]) * 1e12}] %.1f
check {$step > 0.35 * $T2 && $step < 0.65 * $T2} "psel step $step s for a half period of [expr {$T2 / 2}] s"
# currents (vdd pins; ib_div's 50 uA belongs to leeway_bias)
set i_d2 [expr {-[sim::value $out i_d2] * 1e3}]
set i_16 [expr {-[sim::value $out i_16] * 1e3}]
set p_rt [expr {-[sim::value $out i_rt] * $vdd * 1e3}]
sim::figure div2_ma $i_d2 %.3f
sim::figure div16_ma $i_16 %.3f
sim::figure retime_mw $p_rt %.4f
if {$corner eq "tt"} {
    check {$i_d2 <= $budget_div2_ma} "/2 current $i_d2 mA > $budget_div2_ma mA"
    check {$i_16 <= $budget_div16_ma} "/16 current $i_16 mA > $budget_div16_ma mA"
    check {$p_rt <= $budget_retime_mw} "retime power $p_rt mW > $budget_retime_mw mW"
}

# self-correction
set nA [lindex $worst_states 0]
set nB [lindex $worst_states end]
sim::figure div16_selfcorrect_max_clocks $worst_steps %d
set ta 6.0e-9
set tb 16.5e-9
set tc 18.0e-9
set tstop 28.5e-9
set ctl [dict create en [pwl 1] psel [pwl 0] rst [pwl 0 $ta 1 $tb 0 $tc 1]]
for {set b 0} {$b < 8} {incr b} { dict set ctl pre$b [pwl [lindex $nA $b] [expr {$tb - 0.5e-9}] [lindex $nB $b]] }
lassign [chain_run selfcorrect $fin $amp_large $tstop 2e-9 $tb $ctl] out w
foreach {tr0 pre tend} [list $ta $nA [expr {$tb - 0.2e-9}] $tc $nB $tstop] {
    set r [analyse $w $fin $tr0 $pre $tend]
    # from an illegal state divout's duty is not 50 % at first: judge the sequence only
    set why [lsearch -all -inline -not -glob [dict get $r why] "divout*"]
    check {[llength $why] == 0} "self-correction from $pre: $why"
    check {[dict get $r ncyc] >= $worst_steps + 4} "self-correction from $pre: only [dict get $r ncyc] clocks checked"
}
sim::figure div2_vgs_max_v [sim::value $out vgs_max] %.3f
sim::figure div2_vgd_max_v [sim::value $out vgd_max] %.3f

# transistor count (what the whole-loop transient pays for)
proc mos_count {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set cur ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cur $name; set n($cur) 0; set sub($cur) {}; continue }
        if {[regexp -nocase {^\.ends} $line]} { set cur ""; continue }
        if {$cur eq "" || ![regexp -nocase {^x} $line]} continue
        set toks [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        set model ""
        foreach tk $toks { if {![string match *=* $tk]} { set model $tk } }
        if {[string match -nocase sg13_lv_?mos $model]} { incr n($cur) } else { lappend sub($cur) $model }
    }
    set last $name
    proc ::mos_total {c nv sv} {
        upvar $nv n $sv sub
        set t $n($c)
        foreach s $sub($c) { if {[info exists n($s)]} { incr t [::mos_total $s n sub] } }
        return $t
    }
    return [mos_total $last n sub]
}
foreach c {leeway_div2_cml leeway_div16_tspc leeway_retime} {
    sim::figure ${c}_transistors [mos_count [sim::path spice/$c.spice]] %d
}

if {[llength $failures]} {
    sim::fail "[llength $failures] check(s) failed (run folder $dir): [join $failures {; }]"
}
puts "div bench: all checks passed at $corner (run folder $dir)"
