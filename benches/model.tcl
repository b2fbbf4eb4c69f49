# model.tcl: bench `model`, the blocks measured at the corner and the behavioural loop run with them

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib lock.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [file join [file dirname [info script]] .. model model.tcl]
source [file join [file dirname [info script]] .. model response.tcl]

set G_STAR    0.0135
set F0        4.0e9
set T_REF     8e-9
set COLD_CYC  2000        ;# 16 us against the 15 us of the cold-start row
set WAKE_CYC  250         ;# each wake's span, 2 us
set STBY_CYC  20          ;# each standby; the die moves 40 C inside it
set PM_FREQS  {0.5e6 1e6 2e6 3e6 4e6 6e6}
set PM_SKIP   300         ;# cycles from the start to the first one read
set PM_CYC    5000        ;# cycles read: whole periods of every tone
set RAMP_RATE 2.0         ;# C/us
set RUN_MEAN  128         ;# running mean of the edge in the ramp, cycles

set dir [sim::rundir model]
set corner [sim::corner]
set tc [sim::temp]
set t_start [clock seconds]
set points [dict create]
set misses {}

proc note {text} { puts "# $text"; flush stdout }
proc spent {what n} {
    global points
    dict set points $what $n
    note "$what: $n time points"
}
# A section that cannot measure its figure says why and prints none, so that
# its row fails as not measured; the others still run. A failed simulation
# ends the bench (sim::fail).
proc miss {text} {
    global misses dir
    lappend misses $text
    puts "# NOT MEASURED: $text ($dir)"
    puts stderr "NOT MEASURED: $text ($dir)"
}
proc edges {from n} {
    set ks {}
    for {set k $from} {$k < $from + $n} {incr k} { lappend ks $k }
    return $ks
}

# transistor fits, side by side, one process and one ngspice thread each:
# the DCO (code table, GCB k table, drift, start), the ÷2, ÷16 and retiming
# flop at the reference codes, and the TDC and dither. Their output and
# figures are printed below in the order they always had.
set base [dict create aic 2 cap 16 aif 4 fine 128 gcb 0]
set fits [fit::side_by_side [list \
    [list dco [file join $dir dco] dco [file join $dir dco]] \
    [list div [file join $dir div] dividers [file join $dir div] $base] \
    [list tdc [file join $dir tdc] tdc $dir]]]
proc fitted {name} {
    global fits
    puts -nonewline [dict get $fits $name out]
    flush stdout
    set fit::points [dict get $fits $name points]
    return [dict get $fits $name result]
}

# transistor DCO: code table, GCB k table, drift, start
set dres [fitted dco]
set dfit [dict get $dres fit]
spent dco_fit $fit::points
foreach row [dict get $dres checks] {
    lassign $row cd t fm fmod
    note [format "DCO %-38s at %4s C: %.4f GHz, fit %+.3f MHz" $cd $t [expr {$fm / 1e9}] [expr {($fmod - $fm) / 1e6}]]
}
set serr 0.0
foreach row [dict get $dres start] {
    lassign $row t meas fitted
    note [format "DCO start: %5.1f ns after en: %+8.0f ppm, fit %+8.0f ppm" [expr {$t * 1e9}] [expr {$meas * 1e6}] [expr {$fitted * 1e6}]]
    if {$t >= 14e-9 && abs($meas - $fitted) > $serr} { set serr [expr {abs($meas - $fitted)}] }
}
sim::figure start_fit_err_ppm [expr {$serr * 1e6}] %.1f
sim::figure fit_err_mhz [expr {abs([dict get $dres err_hz]) / 1e6}] %.3f
set f [open [file join $dir dco_fit.txt] w]
puts $f $dfit
close $f
sim::figure kdco_native_khz [expr {[model::kdco $dfit $base $tc] / 1e3}] %.2f
note "GCB k table: [lmap g [lsort -integer [lmap k [dict keys $dfit k*] {string range $k 1 end}]] {format %.3f [dict get $dfit k$g]}]"
foreach t {-40 27 125} {
    sim::figure drift_[string map {- m} $t]c_mhz [expr {([model::freq $dfit $base $t] - [model::freq $dfit $base $tc]) / 1e6}] %.2f
}

# transistor ÷2, ÷16 and retiming flop: DIV_RT's delay after the DCO's edge
set div [fitted div]
spent dividers $fit::points
set div_ps [expr {([dict get $div t_ck] + [dict get $div t_q]) * 1e12}]
note [format "dividers: ck2c %.1f ps after the tank's rise, DIV_RT %.1f ps after ck2c" \
    [expr {[dict get $div t_ck] * 1e12}] [expr {[dict get $div t_q] * 1e12}]]

# transistor TDC and dither
set tres [fitted tdc]
set thr [dict get $tres thr]
set dith [dict get $tres dither]
# the tuning fits |e| <= 13, codes 3 to 28: the step over that span of the
# codes' edges (the sorted flip points)
set sorted [lsort -real $thr]
set dt_ps [expr {([lindex $sorted 28] - [lindex $sorted 2]) / 26.0}]
sim::figure tdc_step_ps $dt_ps %.3f
# lock uses codes 15 and 16, either side of the lock point
set dt_lock_ps [expr {([lindex $sorted 16] - [lindex $sorted 14]) / 2.0}]
sim::figure tdc_lock_step_ps $dt_lock_ps %.3f
sim::figure dither_step_ps [expr {([lindex $dith 7] - [lindex $dith 0]) / 7.0}] %.3f
# the dithered detector's gain K_TDC where the loop sits, printed as 1/K_TDC:
# the mean code's rise over one dither period there, from the thresholds and
# the dither step. A code 15 or 16 narrower than the dither's span lets the
# loop reach code 14's or 17's edges too.
lassign [response::detector_gain $thr $dith] k_tdc x_det
sim::figure detector_step_ps [expr {1.0 / $k_tdc}] %.3f

# the logic's k table (registers 16 to 31, k 256 LSB) from the transistor
# DCO: KDCO at GCB g over KDCO at GCB 0, at the reference codes
set ktab {}
set kwrites {}
set kd [model::kdco $dfit $base $tc]
for {set g 0} {$g < 16} {incr g} {
    set k [expr {[model::kdco $dfit [dict replace $base gcb $g] $tc] / $kd}]
    lappend ktab [format %.3f $k]
    lappend kwrites [expr {1 + $g}] [expr {16 + $g}] [expr {min(1023, max(256, int(round($k * 256))))}]
}
note "k table written to the logic: $ktab"

set p [model::defaults]
dict set p dco $dfit
dict set p tdc_thr_ps $thr
dict set p dither_ps $dith
dict set p div_delay_ps $div_ps
# the divider's preset as the system stores it for this die: the Johnson
# state and retiming edge that centre the landing window (the DCO's start
# phase and ÷2 state, 500 ps) on the TDC's lock point (the code 15 to 16
# flip point behind the mean dither delay), from the dividers' and the
# TDC's measured delays
set x_lock [expr {([lindex $dith 3] + [lindex $dith 4]) / 2 + [lindex $sorted 15]}]
lassign [model::preset $p $x_lock $F0] pidx ppsel pc
note [format "TDC lock point %.1f ps behind REF; preset Johnson state %d, psel %d (landing %+.0f ps from it at the window's middle)" \
    $x_lock $pidx $ppsel [expr {($pc - 1) / $F0 * -1e12}]]
# the logic's DCO constants for this die, from the fit at the reference
# codes: AIF codes a CAP trade moves (n), FINE's reach at GCB 0 in W3
# counts (1.95 MHz), the AIF step in half counts
set fa [expr {[model::freq $dfit [dict replace $base aif 5] $tc] - [model::freq $dfit $base $tc]}]
set fcap [expr {[model::freq $dfit $base $tc] - [model::freq $dfit [dict replace $base cap 17] $tc]}]
set freach [expr {min([model::freq $dfit [dict replace $base fine 255] $tc] - [model::freq $dfit $base $tc], \
    [model::freq $dfit $base $tc] - [model::freq $dfit [dict replace $base fine 0] $tc])}]
set nn [expr {max(1, min(7, int(round($fcap / $fa))))}]
set reach [expr {max(1, min(15, int($freach / 1.953125e6)))}]
set aifc [expr {max(1, min(15, int(round($fa / 0.9765625e6))))}]
note [format "DCO steps at the reference codes: AIF %.2f MHz, CAP %.2f MHz, FINE reach %.2f MHz; logic constants n %d, reach %d, AIF step %d half counts" \
    [expr {$fa / 1e6}] [expr {$fcap / 1e6}] [expr {$freach / 1e6}] $nn $reach $aifc]
# search, tuning, tracking and dither all on
dict set p presets [dict create P_CTRL 15 P_PRE [logic::johnson $pidx] P_PSEL $ppsel \
    P_N $nn P_REACH $reach P_AIF_COUNTS $aifc]
dict set p writes $kwrites

# ---------------------------------------------------------------------------
# cold start, then standby and wake, in one run: each wake 40 C from where
# the codes were stored, each way that stays inside -40 ... 125 C, over 8
# start phases and both ÷2 states
set away {}
foreach t [list [expr {$tc + 40}] [expr {$tc - 40}]] {
    if {$t >= -40 && $t <= 125} { lappend away $t }
}
set starts [list 0.5 0]
set standby {}
set temp_pwl [list 0 $tc]
set wakes {}
set stored $tc
set k $COLD_CYC
set n 0
foreach div2 {0 1} {
    foreach phase {0.0 0.125 0.25 0.375 0.5 0.625 0.75 0.875} {
        set woken [expr {$stored == $tc ? [lindex $away [expr {($n / 2) % [llength $away]}]] : $tc}]
        lappend standby $k 1 [expr {$k + $STBY_CYC}] 0
        lappend temp_pwl [expr {[model::edge [expr {$k + 2}]] * 1e6}] $stored \
            [expr {[model::edge [expr {$k + $STBY_CYC - 2}]] * 1e6}] $woken
        lappend starts $phase $div2
        lappend wakes [list [expr {$k + $STBY_CYC}] $stored $woken $phase $div2]
        set stored $woken
        incr k [expr {$STBY_CYC + $WAKE_CYC}]
        incr n
    }
}
dict set p standby $standby
dict set p temp $temp_pwl
dict set p starts $starts
dict set p cycles $k
dict set p maxpoints [expr {20 * $k}]
# STATUS, and the LOOP register (s) over the cold start's last cycles
dict set p read_addr [list 0 8 [expr {$COLD_CYC - 4}] 1 $COLD_CYC 8]
set r [model::run [file join $dir cold] $p]
spent cold_and_relock [dict get $r points]
set xall [dict get $r xall]

# cold start: locked from the first cycle that stays locked to the standby
set rel {}
foreach kr [dict get $r releases] { if {$kr < $COLD_CYC} { lappend rel $kr } }
set cold_ok 0
if {[llength $rel] == 0} {
    miss "cold start: the divider was never released"
} else {
    set s [lock::settle [lrange $xall 0 [expr {$COLD_CYC - 1}]] [lindex $rel 0]]
    set kl [expr {$COLD_CYC - 1}]
    if {[dict get $s cycle] < 0} {
        # unmet: the run's span is a lower bound; what follows needs lock codes
        note [format "cold start: no lock in %.0f us (%.1f ppm, %.1f ps over its last cycles; search_fail %d); taken as %.0f us, a lower bound" \
            [expr {$COLD_CYC * $T_REF * 1e6}] [dict get $s freq_err_ppm] [dict get $s phase_err_ps] \
            [lindex [dict get $r search_fail] $kl] [expr {$COLD_CYC * $T_REF * 1e6}]]
        sim::figure cold_lock_us [expr {$COLD_CYC * $T_REF * 1e6}] %.3f
    } else {
        set kc [dict get $s cycle]
        set cold_ok 1
        sim::figure cold_lock_us [expr {[model::edge $kc] * 1e6}] %.3f
        note "cold start, from the logic's outputs (us): [model::events $r $COLD_CYC $kc]"
        # breakdown from the outputs: DCO on, the search's release, the
        # restart (second release), the tuning's first GCB choice, the A
        # measurement's first AIF step, the C measurement's last CAP step
        # (the A step when there is none), cal_done or the criterion
        set kd [lsearch [dict get $r cal_done] 1]
        set kg ""
        if {[llength $rel] >= 2} { set kg [model::change $r gcb [expr {[lindex $rel 1] + 1}] $COLD_CYC] }
        set ka [model::change $r aif $kg $COLD_CYC]
        set kt [model::change $r cap $ka $COLD_CYC]
        if {$kt ne ""} {
            set kn [model::change $r cap [expr {$kt + 1}] $COLD_CYC]
            if {$kn ne "" && $kn < $kd} { set kt $kn }
        } else {
            set kt $ka
        }
        if {[llength $rel] >= 2 && $kg ne "" && $ka ne "" && $kd > 0} {
            set marks [list 0 [lsearch [dict get $r en_dco] 1] {*}[lrange $rel 0 1] $kg $ka $kt [expr {max($kd, $kc)}]]
            set names {bias "DCO start" search "restart, acquisition and tuning" "in-lock gain" "A and C" "re-centre and lock"}
            set parts {}
            foreach a [lrange $marks 0 end-1] b [lrange $marks 1 end] nm $names {
                lappend parts [format "%s %.3f" $nm [expr {($b - $a) * $T_REF * 1e6}]]
            }
            note "cold start breakdown (us, from the logic's outputs): [join $parts {, }]"
        } else {
            note "cold start breakdown: the logic's outputs do not show every step (releases $rel, GCB choice '$kg', A '$ka', cal_done $kd)"
        }
    }
    set lockcodes [dict create]
    foreach c {aic cap aif fine gcb pre psel} { dict set lockcodes $c [lindex [dict get $r $c] $kl] }
    set sfield [expr {([lindex [dict get $r rdata] [expr {$COLD_CYC - 2}]] >> 8) & 7}]
    set shift [expr {$sfield >= 4 ? $sfield - 8 : $sfield}]
    note "codes at the end of the cold start: $lockcodes, s $shift"
}

# relock: each wake's span, from the REF edge that wakes the logic
set worst ""
foreach w $wakes {
    lassign $w kw from to phase div2
    set s [lock::settle [lrange $xall $kw [expr {$kw + $WAKE_CYC - 1}]] 0]
    if {[dict get $s cycle] < 0} {
        # unmet, not unmeasured: the wake's whole span is a lower bound
        set us [expr {$WAKE_CYC * $T_REF * 1e6}]
        note [format "wake at cycle %d: stored %g C, woken %g C, start phase %.3f, ÷2 %d: no lock within %.1f us (taken as %.1f, a lower bound)" \
            $kw $from $to $phase $div2 $us $us]
        if {$worst eq "" || $us > $worst} { set worst $us }
        continue
    }
    set us [expr {[dict get $s cycle] * $T_REF * 1e6}]
    note [format "wake at cycle %d: stored %g C, woken %g C, start phase %.3f, ÷2 %d: relock %.3f us" $kw $from $to $phase $div2 $us]
    if {$worst eq "" || $us > $worst} { set worst $us }
}
if {$cold_ok && $worst ne ""} { sim::figure relock_us $worst %.3f }

# ---------------------------------------------------------------------------
# loop gain at the codes the tuning picked, on the transistor DCO and TDC:
#   G 2^s = KDCO 2^s T_REF K_TDC / F0
# with KDCO at the lock codes (FINE +-16) and K_TDC the dithered detector's
# gain at its lock point
if {$cold_ok} {
    set codes [dict create aic [dict get $lockcodes aic] cap [dict get $lockcodes cap] \
        aif [dict get $lockcodes aif] fine [dict get $lockcodes fine] gcb [dict get $lockcodes gcb]]
    set fit::points 0
    set kd0 [fit::kdco_at [file join $dir dco] kdco_gcb0 [dict replace $codes gcb 0]]
    set kdg $kd0
    if {[dict get $codes gcb] != 0} {
        set kdg [fit::kdco_at [file join $dir dco] kdco_gcb[dict get $codes gcb] $codes]
    }
    spent kdco_at_lock $fit::points
    set g [expr {$kdg * 2.0 ** $shift * $T_REF * $k_tdc * 1e12 / $F0}]
    note [format "transistor DCO at the lock codes: KDCO %.2f kHz/LSB at GCB 0, %.2f at GCB %d (k %.3f); the fit gives %.2f" \
        [expr {$kd0 / 1e3}] [expr {$kdg / 1e3}] [dict get $codes gcb] [expr {$kdg / $kd0}] [expr {[model::kdco $dfit $codes $tc 16] / 1e3}]]
    note [format "TDC at its lock point (%.1f ps behind REF): %.3f ps a code as the dithered detector sees it, %.3f ps the mean width of codes 15 and 16 (G %+.2f %% with that)" \
        $x_det [expr {1.0 / $k_tdc}] $dt_lock_ps [expr {100 * ($g / ($k_tdc * $dt_lock_ps) / $G_STAR - 1)}]]
    sim::figure loop_gain $g %.5f
    sim::figure loop_gain_err_pct [expr {100 * ($g / $G_STAR - 1)}] %.2f
} else {
    miss "loop gain: no codes from the tuning (the cold start did not lock)"
}

# ---------------------------------------------------------------------------
# bandwidth and peaking in lock: 1 ps of REF phase modulation at each
# frequency, all six tones in one run (starting phases spread so that their
# sum stays within about 3 ps), from the lock codes with search, tuning and
# tracking off. H = Y/M for each tone over PM_CYC cycles, whole periods of
# every tone, so the others drop out; the loop model's gain (response::loop,
# with the logic's output delay) is fitted to every point by complex least
# squares, and gives the -3 dB point and the peak.
if {$cold_ok} {
    set late [expr {[dict get $p out_delay] / $T_REF}]
    set q [model::defaults]
    foreach key {dco tdc_thr_ps dither_ps div_delay_ps} { dict set q $key [dict get $p $key] }
    dict set q temp $tc
    dict set q cycles [expr {$PM_SKIP + $PM_CYC}]
    dict set q maxpoints [expr {20 * ($PM_SKIP + $PM_CYC)}]
    dict set q presets [dict create P_AIC [dict get $codes aic] P_CAP [dict get $codes cap] \
        P_AIF [dict get $codes aif] P_GCB [dict get $codes gcb] P_FINE [dict get $codes fine] \
        P_S [expr {$shift & 7}] P_PRE [dict get $lockcodes pre] P_PSEL [dict get $lockcodes psel] \
        P_BIAS_LEN 1 P_DCO_LEN 8 P_CTRL 8]
    set ntone [llength $PM_FREQS]
    set phases {}
    for {set i 0} {$i < $ntone} {incr i} { lappend phases [expr {-3.141592653589793 * $i * ($i - 1) / $ntone}] }
    dict set q pm_ps 1.0
    dict set q pm_hz $PM_FREQS
    dict set q pm_rad $phases
    set rr [model::run [file join $dir pm] $q]
    spent pm [dict get $rr points]
    set xs [lrange [dict get $rr xall] $PM_SKIP end]
    # in lock while read: every edge within 20 ps of the mean and no loss of
    # lock (the 16-cycle frequency window is not held: the dithered
    # detector alone moves it by some 50 ppm over thousands of windows)
    set j [lock::judge $xs 0]
    set lol [lsearch [lrange [dict get $rr lol] $PM_SKIP end] 1]
    if {[dict get $j phase_err_ps] > 20 || $lol >= 0} {
        miss [format "in-lock response: not in lock while modulated (%.1f ps; loss of lock at read cycle %d)" \
            [dict get $j phase_err_ps] $lol]
    } else {
        set pts {}
        foreach fm $PM_FREQS ph $phases {
            set h [response::transfer $xs [edges $PM_SKIP [llength $xs]] 1.0 $fm $ph]
            lappend pts [list $fm {*}$h]
            note [format "1 ps at %.2f MHz: |H| %+.2f dB, %+.1f deg" [expr {$fm / 1e6}] [response::db $h] \
                [expr {atan2([lindex $h 1], [lindex $h 0]) * 180 / 3.141592653589793}]]
        }
        set geff [response::fit_gain $pts $shift $late]
        lassign [response::bandwidth $geff $shift $late] f3 pk
        note [format "in-lock loop gain fitted to the %d points: G 2^s = %.5f (%.2f of G*)" [llength $pts] \
            [expr {$geff * 2.0 ** $shift}] [expr {$geff * 2.0 ** $shift / $G_STAR}]]
        sim::figure loop_gain_inlock [expr {$geff * 2.0 ** $shift}] %.5f
        sim::figure loop_gain_inlock_err_pct [expr {100 * ($geff * 2.0 ** $shift / $G_STAR - 1)}] %.2f
        sim::figure bw_mhz [expr {$f3 / 1e6}] %.3f
        sim::figure peaking_db $pk %.3f
    }
} else {
    miss "bandwidth and peaking: no lock codes (the cold start did not lock)"
}

# ---------------------------------------------------------------------------
# temperature ramp in lock: a cold start at -40 C, then -40 -> 125 -> -40 C
# at RAMP_RATE with the DCO drifting as the transistor DCO's fit does at
# this corner's process and supply. 2 C/us is about forty times the
# fastest a die's hot spot moves under a load step; a slower ramp leaves the
# tracking more time between its carries, so this one bounds it. It costs
# about 22,600 REF cycles.
set ramp_us [expr {165.0 / $RAMP_RATE}]
set t0_us [expr {[model::edge $COLD_CYC] * 1e6}]
set q [model::defaults]
foreach key {dco tdc_thr_ps dither_ps div_delay_ps presets writes} { dict set q $key [dict get $p $key] }
dict set q temp [list 0 -40 $t0_us -40 [expr {$t0_us + $ramp_us}] 125 [expr {$t0_us + 2 * $ramp_us}] -40]
set ncyc [expr {$COLD_CYC + int(ceil(2 * $ramp_us * 1e-6 / $T_REF)) + 16}]
dict set q cycles $ncyc
dict set q maxpoints [expr {20 * $ncyc}]
set rt [model::run [file join $dir track] $q]
spent track [dict get $rt points]
set xt [dict get $rt xall]
set rel [dict get $rt releases]
set s [lock::settle [lrange $xt 0 [expr {$COLD_CYC - 1}]] [expr {[llength $rel] ? [lindex $rel 0] : 0}]]
if {[llength $rel] == 0 || [dict get $s cycle] < 0} {
    miss "temperature ramp: no lock at -40 C before the ramp"
} else {
    set lol 0
    set prev [lindex [dict get $rt lol] [expr {$COLD_CYC - 1}]]
    foreach v [lrange [dict get $rt lol] $COLD_CYC end] {
        if {$v && !$prev} { incr lol }
        set prev $v
    }
    set worst 0.0
    set kw $COLD_CYC
    set sum 0.0
    for {set k [expr {$COLD_CYC - $RUN_MEAN}]} {$k < $COLD_CYC} {incr k} { set sum [expr {$sum + [lindex $xt $k]}] }
    for {set k $COLD_CYC} {$k < $ncyc} {incr k} {
        set x [lindex $xt $k]
        set d [expr {abs($x - $sum / $RUN_MEAN)}]
        if {$d > $worst} { set worst $d; set kw $k }
        set sum [expr {$sum + $x - [lindex $xt [expr {$k - $RUN_MEAN}]]}]
    }
    note [format "ramp at %.1f C/us, %.1f us each way; AIF %s and CAP %s during it; worst edge error at cycle %d" $RAMP_RATE $ramp_us \
        [lsort -integer -unique [lrange [dict get $rt aif] $COLD_CYC end]] \
        [lsort -integer -unique [lrange [dict get $rt cap] $COLD_CYC end]] $kw]
    sim::figure track_lol $lol %d
    sim::figure track_phase_ps $worst %.3f
}

# ---------------------------------------------------------------------------
# jitter at tt, from the noise budget with this run's loop
if {$corner eq "tt"} {
    if {$cold_ok} {
        source [file join [file dirname [info script]] lib noise.tcl]
        set nb [noise::budget $dir [dict create kdco_hz $kdg dt_ps $dt_ps s $shift gcb [dict get $codes gcb] \
            codes $codes f0 $F0 latency [expr {1 + $late}]]]
        spent noise [dict get $nb points]
        dict for {src v} [dict get $nb sources] { note [format "jitter from %s: %.3f ps" $src $v] }
        sim::figure jitter_ps [dict get $nb jitter_ps] %.3f
    } else {
        miss "jitter: no loop parameters (the cold start did not lock)"
    }
}

set total 0
dict for {k v} $points { incr total $v }
note "time points in all: $total; [expr {[clock seconds] - $t_start}] s on the clock"
if {[llength $misses] > 0} { note "[llength $misses] figures not measured; their rows fail as such" }
