# outbuf.tcl: leeway_outbuf at one corner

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

# Gate rating of the kit's low-voltage MOS: |VGS| <= 1.65 V at 125 C (SG13G2
# Process Specification Rev. 1.2, sections 2.1 and 2.2), held here for the
# gate against source, drain and bulk alike. The largest |VDS| is printed
# beside the models' stated maximum drain-source voltage of 1.5 V (header of
# cornerMOSlv.lib), a model-validity statement that is not checked.
set rating_gate_v 1.65

# Every MOS of the block as {name d g s b}, read from the netlist under test.
proc mos_list {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set inside 0
    set devs {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+leeway_outbuf\s} $line]} { set inside 1; continue }
        if {$inside && [regexp -nocase {^\.ends} $line]} break
        if {!$inside} continue
        set toks [regexp -all -inline {\S+} [lindex [split $line ";"] 0]]
        if {[llength $toks] >= 6 && [string match -nocase sg13_lv_?mos [lindex $toks 5]]} {
            lappend devs [lrange $toks 0 4]
        }
    }
    if {[llength $devs] == 0} { sim::fail "no MOS devices of leeway_outbuf in $file" }
    return $devs
}
# A block node as the bench's decks name it (X1 vdd 0 ip in en ibb out).
proc top_node {n} {
    switch -- $n {
        vdd { return "v(vdd)" }
        vss { return "0" }
        ip - in - en - out { return "v($n)" }
        ib_buf { return "v(ibb)" }
        default { return "v(x1.$n)" }
    }
}
# Control lines that print, for every device, the largest |VGS|, |VGD|, |VGB|
# and |VDS| after time t0: "stress NAME KIND = value".
proc stress_lines {devs t0 tstop} {
    set l {}
    set i 0
    foreach dev $devs {
        lassign $dev name d g s b
        foreach {kind x y} [list gs $g $s gd $g $d gb $g $b ds $d $s] {
            lappend l "let st$i = abs([top_node $x] - [top_node $y])"
            lappend l "meas tran mst$i max st$i from=$t0 to=$tstop"
            lappend l "echo \"stress $name $kind = \$&mst$i\""
            incr i
        }
    }
    return [join $l \n]
}
# The largest gate and drain-source voltages in a log: {gate {v what} ds {v
# what}}. A garbled value or a count other than four a device is an error.
proc stress_scan {out ndev} {
    set worst [dict create gate {-1 none} ds {-1 none}]
    set n 0
    foreach line [split $out \n] {
        if {![regexp {^stress (\S+) (\w+) = (\S+)} $line -> name kind v]} continue
        if {![string is double -strict $v]} { error "unparsed stress line '$line'" }
        incr n
        set k [expr {$kind eq "ds" ? "ds" : "gate"}]
        if {$v > [lindex [dict get $worst $k] 0]} { dict set worst $k [list $v "$name $kind"] }
    }
    if {$n != 4 * $ndev} { error "$n device voltages, expected [expr {4 * $ndev}]" }
    return $worst
}
proc stress_read {out log} {
    global stress
    if {[catch {stress_scan $out [llength $::devices]} w]} { sim::fail "$w in $log" }
    foreach k {gate ds} {
        lassign [dict get $w $k] v what
        if {$v > [lindex $stress($k) 0]} { set stress($k) [list $v $what $log] }
    }
}

# stress measurement self-test
# The worst is kept in either order, and a garbled or missing figure fails.
set w1 [stress_scan "stress XA gs = 1.2\nstress XA gd = 0.1\nstress XA gb = 0.2\nstress XA ds = 0.3\nstress XB gs = 0.9\nstress XB gd = 0.1\nstress XB gb = 0.2\nstress XB ds = 0.6" 2]
set w2 [stress_scan "stress XB gs = 0.9\nstress XB gd = 0.1\nstress XB gb = 0.2\nstress XB ds = 0.6\nstress XA gs = 1.2\nstress XA gd = 0.1\nstress XA gb = 0.2\nstress XA ds = 0.3" 2]
foreach w [list $w1 $w2] {
    if {[dict get $w gate] ne {1.2 {XA gs}} || [dict get $w ds] ne {0.6 {XB ds}}} { sim::fail "stress self-test: worst picked as $w" }
}
if {![catch {stress_scan "stress XA gs = nan-ish\nstress XA gd = 0\nstress XA gb = 0\nstress XA ds = 0" 1}]} { sim::fail "stress self-test: a garbled value passed" }
if {![catch {stress_scan "stress XA gs = 1\nstress XA gd = 0\nstress XA gb = 0" 1}]} { sim::fail "stress self-test: a missing value passed" }
# Known answer: two NMOS stand in for the block, gates on a 0.6 +- 0.5 V sine
# at ip, drains on out at 0.2 V; |VGS| peaks at 1.1 V, |VDS| at 0.2 V.
set tdir [file join $dir selftest]
file mkdir $tdir
set f [open [file join $tdir block.spice] w]
puts $f ".subckt leeway_outbuf vdd vss ip in en ib_buf out\nXA out ip vss vss sg13_lv_nmos w=1u l=0.13u\nXB out in vss vss sg13_lv_nmos w=1u l=0.13u\n.ends"
close $f
set tdevs [mos_list [file join $tdir block.spice]]
set out [sim::run $tdir known.cir ".include $header\n.include [file join $tdir block.spice]\nVdd vdd 0 {vdd}\nVip ip 0 sin(0.6 0.5 1e9)\nVin in 0 0.3\nVout out 0 0.2\nX1 vdd 0 ip in 0 0 out leeway_outbuf\n.control\ntran 5p 2n 0 5p\nrusage all\n[stress_lines $tdevs 0.1e-9 2e-9]\n.endc\n.end" 2000]
set w [stress_scan $out 2]
lassign [dict get $w gate] v what
if {abs($v - 1.1) > 0.01 || $what ne "XA gs"} { sim::fail "stress self-test: [dict get $w gate], expected 1.1 V on XA gs ($tdir)" }
lassign [dict get $w ds] v what
if {abs($v - 0.2) > 0.01} { sim::fail "stress self-test: [dict get $w ds], expected 0.2 V ($tdir)" }

set devices [mos_list $cells]
array set stress {gate {-1 none none} ds {-1 none none}}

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

# input load and parked state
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

# steady clock over the matrix: 30 ns each at <= 2 ps steps; duty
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
        set out [sim::run $dir $name [deck run.cir [list @FREQ@ $freq @AMP@ $amp @TSTOP@ $tstop @TM1@ $tm1 @WAVE@ $wave @STRESS@ [stress_lines $devices 1e-9 $tstop]]] 40000]
        set log "($dir/[file rootname $name].log)"
        stress_read $out $log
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
    }
}
sim::figure outbuf.duty_min_pct $dmin
sim::figure outbuf.duty_max_pct $dmax
sim::figure outbuf.edge_max_ps $emax

# en falls at every phase of the clock: 22 ns each; the duty loop's
# node starts settled and the rest settles by ~12 ns (slow); en falls at 18 ns
set stopmin 1e9
set glitch 0
set iend_max 0
set idd_run [expr {$pw_run / $vdd * 1e3}]
foreach {freq amp nph} {3.5e9 0.3 6 4e9 0.3 12 4.6e9 0.3 6 4.6e9 0.8 6} {
    set per [expr {1.0 / $freq}]
    for {set k 0} {$k < $nph} {incr k} {
        set ten [expr {18e-9 + $k * $per / $nph}]
        set tag [string map {. p} "f[format %g [expr {$freq / 1e9}]]_a${amp}_$k"]
        set wave [file join $dir stop_$tag.txt]
        set out [sim::run $dir stop_$tag.cir [deck stop.cir [list @FREQ@ $freq @AMP@ $amp @TEN@ $ten @TEN2@ [expr {$ten + 50e-12}] @TSTOP@ 22e-9 @TEND@ 22.1e-9 @TI1@ 21e-9 @FIC@ $fic($freq,$amp) @WAVE@ $wave @STRESS@ [stress_lines $devices 1e-9 22e-9]]] 25000]
        stress_read $out "($dir/stop_$tag.log)"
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

# start from the parked state: en rises at 5 ns, 60 ns at 4 GHz
set wave [file join $dir start.txt]
set out [sim::run $dir start.cir [deck start.cir [list @FREQ@ 4e9 @AMP@ 0.3 @TSTOP@ 60e-9 @WAVE@ $wave @STRESS@ [stress_lines $devices 1e-9 60e-9]]] 60000]
stress_read $out "($dir/start.log)"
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

# largest device voltages of every run against the kit's ratings
lassign $stress(gate) v what log
sim::figure outbuf.vgate_max_v $v %.3f
puts "# largest gate voltage: $what $log"
if {$v > $rating_gate_v} { lappend failures "$what sees [format %.3f $v] V, over the rating of $rating_gate_v V" }
lassign $stress(ds) v what log
sim::figure outbuf.vds_max_v $v %.3f
puts "# largest drain-source voltage: $what $log (model maximum 1.5 V)"

if {[llength $failures]} {
    foreach f $failures { puts stderr "CHECK FAILED: $f" }
    sim::fail "leeway_outbuf at $corner: [llength $failures] check(s) failed (run folder $dir)"
}
puts "outbuf bench at $corner: all checks passed (run folder $dir)"
