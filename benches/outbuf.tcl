# outbuf.tcl: block bench of leeway_outbuf at one corner.
#
# Run alone:  CORNER=tt tclsh benches/outbuf.tcl   (also slow, fast)
# Stimulus: the tank nodes tp/tn as two ideal sines around vdd (the design notes:
# the tank sits at vdd in DC), ib_buf an ideal 50 uA from its own supply, en
# an ideal CMOS level with 50 ps edges, 100 fF on out (the link's driver).
# Decks (benches/outbuf/):
#   dc.cir     input load a side at 4 GHz (small signal, en high)
#   off.cir    parked operating point (en low): leakage, out level
#   run.cir    steady clock, one per (frequency, amplitude) of the matrix
#              3.5 / 4.0 / 4.6 GHz x 0.3 / 0.8 V peak a side: power, input-pair
#              gate voltages, the duty loop's node; out's waveform, from which
#              this script takes duty and 20-80 % edges over every cycle
#   stop.cir   en falls at 12 phases of one 4 GHz period (0.3 V) and at
#              6 phases of one 4.6 GHz period (0.8 V), 18 ns into the run:
#              every high pulse of out is measured from its waveform; after
#              the last one out must stay below 0.1 vdd
#   start.cir  en rises from the parked state at 4 GHz, 0.3 V
# Figures (name = number): outbuf.cin_ff, outbuf.ioff_ua,
#   outbuf.duty_pct_f<GHz>_a<V>, outbuf.tr_ps_..., outbuf.tf_ps_... (dots as p),
#   outbuf.duty_min_pct, outbuf.duty_max_pct, outbuf.edge_max_ps,
#   outbuf.power_mw (4 GHz, 0.3 V), outbuf.power_mw_a0p8, outbuf.vgs_max_v,
#   outbuf.vgd_max_v, outbuf.vgb_max_v, outbuf.stop_*, outbuf.start_*.
# Checks (non-zero exit on a miss): duty 45..55 % (cycle-to-cycle spread
#   <= 2 %, frequency = the input's) and edges <= 40 ps in every case of the
#   matrix; input load <= 20 fF a side; power <= 4.8 mW at tt;
#   parked supply current <= 1 uA and out low; on every en fall, no high pulse
#   shorter than 95 % of the shortest normal one (nor than 45 % of the period)
#   and no glitch above 0.1 vdd after the last pulse, out still within 2 ns;
#   supply current 3-4 ns after a stop <= 5 % of the running current.

source [file join [file dirname [info script]] lib sim.tcl]

set dir    [sim::rundir outbuf]
set header [sim::header $dir]
set cells  [sim::netlist $dir leeway_outbuf]
set vdd    [sim::vdd]
set corner [sim::corner]
set failures {}

proc deck {name subst} {
    global header cells vdd
    set f [open [sim::path benches/outbuf/$name]]
    set t [read $f]
    close $f
    return [string map [concat [list @HEADER@ $header @NETLIST@ $cells @VDD@ $vdd] $subst] $t]
}

# A waveform written by wrdata (time, value): the crossings of a threshold,
# linearly interpolated, as a list of {time sign} (sign +1 rising, -1 falling).
proc wave_read {file} {
    set f [open $file]
    set t {}
    set v {}
    while {[gets $f line] >= 0} {
        if {[scan $line "%g %g" a b] == 2} { lappend t $a; lappend v $b }
    }
    close $f
    if {[llength $t] < 10} { sim::fail "no waveform in $file" }
    return [list $t $v]
}
proc crossings {tv th} {
    lassign $tv t v
    set out {}
    for {set i 0} {$i < [llength $t] - 1} {incr i} {
        set a [lindex $v $i]
        set b [lindex $v [expr {$i + 1}]]
        if {($a - $th) * ($b - $th) < 0} {
            set ta [lindex $t $i]
            set tb [lindex $t [expr {$i + 1}]]
            set tc [expr {$ta + ($th - $a) * ($tb - $ta) / ($b - $a)}]
            lappend out [list $tc [expr {$b > $a ? 1 : -1}]]
        }
    }
    return $out
}
# High pulses (start, width) from a crossing list.
proc high_pulses {cr} {
    set p {}
    for {set i 0} {$i < [llength $cr] - 1} {incr i} {
        lassign [lindex $cr $i] t0 s0
        lassign [lindex $cr [expr {$i + 1}]] t1 s1
        if {$s0 > 0 && $s1 < 0} { lappend p [list $t0 [expr {$t1 - $t0}]] }
    }
    return $p
}
# Largest value of a waveform after time t0.
proc wave_max_after {tv t0} {
    lassign $tv t v
    set m -1e9
    foreach a $t b $v { if {$a > $t0 && $b > $m} { set m $b } }
    return $m
}

# Clock figures of a waveform after t0: mean duty (%), its spread from cycle
# to cycle (max - min, %), frequency (Hz), mean 20-80 % rise and fall (ps).
# Empty when fewer than 4 whole cycles are found.
proc clock_figures {tv t0 vdd} {
    set mid [crossings $tv [expr {$vdd / 2}]]
    set lo  [crossings $tv [expr {0.2 * $vdd}]]
    set hi  [crossings $tv [expr {0.8 * $vdd}]]
    set r {}
    set f {}
    foreach c $mid {
        lassign $c t s
        if {$t < $t0} continue
        if {$s > 0} { lappend r $t } else { lappend f $t }
    }
    set duties {}
    for {set i 0} {$i < [llength $r] - 1} {incr i} {
        set ta [lindex $r $i]
        set tb [lindex $r [expr {$i + 1}]]
        foreach tf $f { if {$tf > $ta && $tf < $tb} { lappend duties [expr {100.0 * ($tf - $ta) / ($tb - $ta)}]; break } }
    }
    if {[llength $duties] < 4} { return "" }
    set per [expr {([lindex $r end] - [lindex $r 0]) / ([llength $r] - 1)}]
    set sum 0
    foreach d $duties { set sum [expr {$sum + $d}] }
    set duty [expr {$sum / [llength $duties]}]
    set spread [expr {[tcl::mathfunc::max {*}$duties] - [tcl::mathfunc::min {*}$duties]}]
    # edges: each 20 % crossing paired with the next 80 % crossing of the same sense
    set tr {}
    set tfl {}
    foreach c $lo {
        lassign $c t s
        if {$t < $t0} continue
        foreach d $hi {
            lassign $d u z
            if {$u > $t && $z == $s} {
                if {$s > 0} { lappend tr [expr {$u - $t}] }
                break
            }
        }
    }
    foreach c $hi {
        lassign $c t s
        if {$t < $t0 || $s > 0} continue
        foreach d $lo {
            lassign $d u z
            if {$u > $t && $z < 0} { lappend tfl [expr {$u - $t}]; break }
        }
    }
    if {[llength $tr] < 2 || [llength $tfl] < 2} { return "" }
    set a 0
    foreach x $tr { set a [expr {$a + $x}] }
    set b 0
    foreach x $tfl { set b [expr {$b + $x}] }
    return [list $duty $spread [expr {1.0 / $per}] [expr {1e12 * $a / [llength $tr]}] [expr {1e12 * $b / [llength $tfl]}]]
}

# ---- (1) input load and parked state
set out [sim::run $dir dc.cir [deck dc.cir {}]]
set cp [sim::value $out cin_p_ff "($dir/dc.log)"]
set cn [sim::value $out cin_n_ff "($dir/dc.log)"]
set cin [expr {max($cp, $cn)}]
sim::figure outbuf.cin_ff $cin
if {$cin > 20} { lappend failures "input load $cin fF a side > 20 fF" }

set out [sim::run $dir off.cir [deck off.cir {}]]
set ioff [sim::value $out ioff_ua "($dir/off.log)"]
set voff [sim::value $out vout_off_v "($dir/off.log)"]
sim::figure outbuf.ioff_ua $ioff %.3g
sim::figure outbuf.vout_off_v $voff %.3g
if {$ioff > 1.0} { lappend failures "parked supply current $ioff uA > 1 uA" }
if {$voff > 0.1 * $vdd} { lappend failures "parked out at $voff V, not low" }

# ---- (2) steady clock over the matrix: 30 ns each at <= 2 ps steps; duty
# and edges from every cycle of out in 22..30 ns (the loop has settled)
set tstop 30e-9
set tm1 22e-9
set dmin 100
set dmax 0
set emax 0
array set fic {}
foreach freq {3.5e9 4e9 4.6e9} {
    foreach amp {0.3 0.8} {
        set tag [string map {. p} "f[format %g [expr {$freq / 1e9}]]_a$amp"]
        set name run_$tag.cir
        set wave [file join $dir run_$tag.txt]
        set out [sim::run $dir $name [deck run.cir [list @FREQ@ $freq @AMP@ $amp @TSTOP@ $tstop @TM1@ $tm1 @WAVE@ $wave]] 40000]
        set log "($dir/[file rootname $name].log)"
        set fic($freq,$amp) [sim::value $out f_final_v $log]
        set cl [clock_figures [wave_read $wave] $tm1 $vdd]
        if {$cl eq ""} {
            lappend failures "out is not a clock at $tag (fewer than 4 whole cycles in the window)"
            set dmin 0
            continue
        }
        lassign $cl duty dspread fr tr tf
        sim::figure outbuf.duty_pct_$tag $duty
        sim::figure outbuf.tr_ps_$tag $tr
        sim::figure outbuf.tf_ps_$tag $tf
        set dmin [expr {min($dmin, $duty)}]
        set dmax [expr {max($dmax, $duty)}]
        set emax [expr {max($emax, $tr, $tf)}]
        if {$duty < 45 || $duty > 55} { lappend failures "duty $duty % at $tag" }
        if {$dspread > 2} { lappend failures "duty moves [format %.1f $dspread] % from cycle to cycle at $tag" }
        if {abs($fr / $freq - 1) > 0.01} { lappend failures "out runs at [format %.3g $fr] Hz at $tag, not the input's frequency" }
        if {max($tr, $tf) > 40} { lappend failures "edge [expr {max($tr, $tf)}] ps at $tag" }
        if {$freq == 4e9} {
            set pw [sim::value $out power_mw $log]
            if {$amp == 0.3} {
                set pw_run $pw
                sim::figure outbuf.power_mw $pw
                if {$corner eq "tt" && $pw > 4.8} { lappend failures "power $pw mW > 4.8 mW at 4 GHz" }
            } else {
                sim::figure outbuf.power_mw_a0p8 $pw
            }
        }
        if {$freq == 4.6e9 && $amp == 0.8} {
            # largest swing and frequency: the input pair's oxide stress
            sim::figure outbuf.vgs_max_v [sim::value $out vgs_max_v $log]
            sim::figure outbuf.vgd_max_v [sim::value $out vgd_max_v $log]
            sim::figure outbuf.vgb_max_v [sim::value $out vgb_max_v $log]
        }
    }
}
sim::figure outbuf.duty_min_pct $dmin
sim::figure outbuf.duty_max_pct $dmax
sim::figure outbuf.edge_max_ps $emax

# ---- (3) en falls at every phase of the clock: 22 ns each; the duty loop's
# node starts settled and the rest settles by ~12 ns (slow); en falls at 18 ns
set stopmin 1e9
set glitch 0
set iend_max 0
set idd_run [expr {$pw_run / $vdd * 1e3}]
foreach {freq amp nph} {4e9 0.3 12 4.6e9 0.8 6} {
    set per [expr {1.0 / $freq}]
    for {set k 0} {$k < $nph} {incr k} {
        set ten [expr {18e-9 + $k * $per / $nph}]
        set tag [string map {. p} "f[format %g [expr {$freq / 1e9}]]_$k"]
        set wave [file join $dir stop_$tag.txt]
        set out [sim::run $dir stop_$tag.cir [deck stop.cir [list @FREQ@ $freq @AMP@ $amp @TEN@ $ten @TEN2@ [expr {$ten + 50e-12}] @TSTOP@ 22e-9 @TEND@ 22.1e-9 @TI1@ 21e-9 @FIC@ $fic($freq,$amp) @WAVE@ $wave]] 25000]
        set iend [sim::value $out iend_ua "($dir/stop_$tag.log)"]
        set iend_max [expr {max($iend_max, $iend)}]
        set tv [wave_read $wave]
        set cr [crossings $tv [expr {$vdd / 2}]]
        set normal 1e9
        set after 1e9
        set last 0
        foreach p [high_pulses $cr] {
            lassign $p t0 w
            if {$t0 > 12e-9 && $t0 + $w < $ten} { set normal [expr {min($normal, $w)}] }
            if {$t0 + $w >= $ten} { set after [expr {min($after, $w)}] }
        }
        foreach c $cr { set last [lindex $c 0] }
        if {$normal > 1} { sim::fail "no normal pulses before en fell in $wave" }
        if {$normal < 0.45 * $per} { lappend failures "clock not settled before en fell at $tag (shortest pulse [format %.1f [expr {$normal * 1e12}]] ps)" }
        if {[lindex [lindex $cr end] 1] != -1} { lappend failures "out did not end low after en fell at $tag"; continue }
        set g [wave_max_after $tv [expr {$last + 60e-12}]]
        set glitch [expr {max($glitch, $g)}]
        if {$after < 1} {
            set stopmin [expr {min($stopmin, $after / $normal)}]
            if {$after < 0.95 * $normal || $after < 0.45 * $per} {
                lappend failures "runt: [format %.1f [expr {$after * 1e12}]] ps pulse (normal [format %.1f [expr {$normal * 1e12}]] ps) with en falling at $tag"
            }
        }
        if {$g > 0.1 * $vdd} { lappend failures "glitch to [format %.3f $g] V after the last pulse, en falling at $tag" }
        if {$last > $ten + 2e-9} { lappend failures "out still toggling 2 ns after en fell at $tag" }
    }
}
# shortest pulse after en fell, as a fraction of the shortest normal one
sim::figure outbuf.stop_min_pulse_rel $stopmin
sim::figure outbuf.stop_glitch_v $glitch %.3g
# supply current 3-4 ns after the stop (still draining; parked DC is ioff)
sim::figure outbuf.stop_iend_ua $iend_max %.3g
if {$iend_max > 0.05 * $idd_run} { lappend failures "supply current $iend_max uA 3 ns after a stop, > 5 % of the running current" }

# ---- (4) start from the parked state: en rises at 5 ns, 60 ns at 4 GHz
set wave [file join $dir start.txt]
set out [sim::run $dir start.cir [deck start.cir [list @FREQ@ 4e9 @AMP@ 0.3 @TSTOP@ 60e-9 @WAVE@ $wave]] 60000]
set cr [crossings [wave_read $wave] [expr {$vdd / 2}]]
set first -1
set settle 0
set prev {}
for {set i 0} {$i < [llength $cr] - 2} {incr i} {
    lassign [lindex $cr $i] t0 s0
    lassign [lindex $cr [expr {$i + 1}]] t1 s1
    lassign [lindex $cr [expr {$i + 2}]] t2 s2
    if {$s0 > 0 && $first < 0} { set first [expr {$t0 - 5e-9}] }
    if {$s0 > 0 && $s1 < 0 && $s2 > 0} {
        set d [expr {($t1 - $t0) / ($t2 - $t0)}]
        if {$d < 0.45 || $d > 0.55} { set settle [expr {$t2 - 5e-9}] }
    }
}
if {$first < 0} { lappend failures "out never started after en rose" } else {
    sim::figure outbuf.start_first_ns [expr {$first * 1e9}]
    sim::figure outbuf.start_settle_ns [expr {$settle * 1e9}]
    if {$settle > 50e-9} { lappend failures "duty not in 45..55 % 50 ns after en rose" }
}

if {[llength $failures]} {
    foreach f $failures { puts stderr "CHECK FAILED: $f" }
    sim::fail "leeway_outbuf at $corner: [llength $failures] check(s) failed (run folder $dir)"
}
puts "outbuf bench at $corner: all checks passed (run folder $dir)"
