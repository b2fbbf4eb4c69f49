# tdc.tcl: the project bench `tdc` (rows tdc_step, tdc_dnl).
#
# Cell: leeway_tdc, transistors, at the corner and mismatch sample that signoff
# gives ($SIGNOFF_HEADER: mos_tt_mismatch and `.option seed=N` for a sample).
# Alone: CORNER=tt tclsh benches/tdc.tcl (nominal models, no mismatch).
#
# Prints (row units):
#   step_ps = mean step of the thermometer, ps: (T31 - T0) / 31 over the
#             sorted flip points (code transition levels)
#   dnl_lsb = worst |DNL| over codes 1..31, LSB: width of code k is
#             T(k) - T(k-1) of the sorted flip points, over step_ps, minus 1
# and, as text lines, the flip points, the saturation codes, the latency,
# the reset timing, the power at 125 MHz and the count of time points.
#
# Method. Every figure comes from the real cell's flip points: the stop lag
# at which each thermometer bit q_k changes from 0 to 1, located by
# bisection on transistor transients. The arbiters' offsets and the stage
# mismatch are therefore both in it.
#  1. Timing deck, REF at 125 MHz with 50 % duty and rst = REF low (rst rises
#     30 ps after REF falls, falls 30 ps after REF rises): four cycles at lags
#     L0, -3.5 ns, +3.5 ns, L0 (L0 = 180 ps, mid-range), then en low. It
#     checks saturation (codes 0 and 32, sampled on the falling REF edge as
#     the logic does), that a late DIV_RT does not spill into the next cycle
#     (cycle 4 reads as cycle 1), that q clears >= 200 ps after rst rises,
#     that the cell re-arms before REF rises, q low and leakage with en low;
#     it reports the latency and the supply power over cycle 1. In cycle 1 it
#     also records when start and stop cross vdd/2 at every tap: tap k's race
#     is balanced near lag L0 - (t_stop,k - t_start,k), a prior P_k for T_k
#     (not a result: it only places the first pairs).
#  2. Bisection rounds. Each round is one transient: a train of start/stop
#     pairs, one for each arbiter still open, each at a lag inside that
#     arbiter's bracket. A pair rises start, then stop after the lag; q is
#     sampled just before rst rises; the cell clears and re-arms by itself
#     (checked before each pair). Every pair updates every arbiter's bracket
#     [lo_k, hi_k] (largest lag read 0, smallest read 1); a bit that reads 1
#     below a lag where it read 0 fails the bench. Next lag for arbiter k:
#     round 1 at P_k; round 2 on a straight line refitted to all codes read
#     in rounds 0 and 1 (if inside the bracket); then a galloping search from the nearer
#     bound with steps g, 2g, 4g... (g = 0.1 LSB of the prior) until the flip
#     is bracketed, then bisection, until hi_k - lo_k <= 0.1 LSB.
#     Resolution: each flip point is known to +-0.05 LSB (half a bracket),
#     so a code width, and its DNL, to +-0.1 LSB at worst (+-0.04 typical).
#     An arbiter that reads 0 and 1 across a span of lags (its grey zone: the
#     decision there does not follow the lag alone; the simulator's time
#     points or the state the previous pair left may tip it) keeps that span
#     as its bracket if it is at most 0.15 LSB wide, and fails the bench if
#     wider; its flip point is then known to +-0.075 LSB. The count of grey
#     zones is printed.
#  Pair timing follows the corner: sampling after 1.25 line traversals plus
#  0.3 ns, start high for 1.3x the range plus 0.25 ns, next pair once the
#  clear is over (from the timing deck's measured delays).
#
# Cost: the timing deck about 2,500 time points; a bisection round about
# 230 points a pair at the 20 ps step. About 110-150 pairs in 6-9 rounds:
# about 28,000-35,000 time points in all at tt nominal (the total is
# printed). One thread; fixed seeds.

source [file join [file dirname [info script]] lib sim.tcl]

set dir [sim::rundir tdc]
set hdr [sim::header $dir]
set net [sim::netlist $dir leeway_tdc]
set vdd [sim::vdd]
set ntap 32
set edge 40e-12          ;# 0-100 % ramp of start and stop (~32 ps 10-90 %)
# Largest time step: 20 ps. Inside every switching event the step control
# takes far smaller steps anyway; against 10 ps it costs 37 % fewer Newton
# iterations, and of 1,024 arbiter readings of one round at tt 6 differ, all
# within the grey-zone tolerance below (at 5 ps, 3 differ from 10 ps).
set tmax 20p
set total_points 0

proc fmt {x} { return [format %.6e $x] }

# Deck head: models, cells, supply, the cell under test.
proc deckhead {title} {
    global hdr net vdd ntap
    set qs ""
    for {set i 0} {$i < $ntap} {incr i} { append qs " q$i" }
    set d "* $title\n.include $hdr\n.include $net\n"
    append d "vvdd vdd 0 $vdd\nvvss vss 0 0\n"
    append d "xdut vdd vss en start stop rst$qs leeway_tdc\n"
    # operating point straight by source stepping: the cell's floating stack
    # nodes defeat gmin stepping (1,600 iterations otherwise)
    append d ".options noopiter gminsteps=0\n"
    return $d
}

# A PWL source from a list of (time level) steps, each step a ramp of `edge`.
proc pwl {name node steps} {
    global edge vdd
    set s "v$name $node 0 pwl(0 [expr {[lindex $steps 0 1] * $vdd}]"
    set lv [lindex $steps 0 1]
    foreach st [lrange $steps 1 end] {
        lassign $st t v
        if {$v == $lv} continue
        append s " [fmt [expr {$t - $edge/2}]] [expr {$lv * $vdd}] [fmt [expr {$t + $edge/2}]] [expr {$v * $vdd}]"
        set lv $v
    }
    return "$s)\n"
}

# All 'name = value' lines of a log, as a dict.
proc values {out} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $out] {
        if {[string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}
proc need {vals name where} {
    if {![dict exists $vals $name]} { sim::fail "no value for '$name' in $where" }
    return [dict get $vals $name]
}

# Tap node names in the schematic: even tap 2j is sa<j> / pa<j> (a port of
# pair j), odd tap 2j+1 is s<j+1> / p<j+1>, between pairs.
proc tapnode {line k} {
    set j [expr {$k / 2}]
    if {$k % 2 == 0} { return "xdut.${line}a$j" }
    return "xdut.$line[expr {$j + 1}]"
}

# ---------------------------------------------------------------------------
# 1. Timing deck: real REF timing.
set T 8e-9
set t0 1e-9
set L0 180e-12
set lags [list $L0 -3.5e-9 3.5e-9 $L0]
set ncyc [llength $lags]
set ref {{0 0}}; set rst {{0 1}}; set stp {{0 0}}
for {set c 0} {$c < $ncyc} {incr c} {
    set tr [expr {$t0 + $c*$T}]
    lappend ref [list $tr 1] [list [expr {$tr + $T/2}] 0]
    lappend rst [list [expr {$tr + 30e-12}] 0] [list [expr {$tr + $T/2 + 30e-12}] 1]
}
# DIV_RT: 50 % duty, its rising edge at REF + lag in each cycle
set ev {}
for {set c 0} {$c < $ncyc} {incr c} {
    set tp [expr {$t0 + $c*$T + [lindex $lags $c]}]
    lappend ev [list $tp 1] [list [expr {$tp + $T/2}] 0]
}
foreach e [lsort -real -index 0 $ev] { if {[lindex $e 0] > 0.1e-9} { lappend stp $e } }
set tend [expr {$t0 + $ncyc*$T + 1.5e-9}]
set d [deckhead "tdc timing: REF 125 MHz, rst = REF low, lags L0 -3.5n +3.5n L0, then en low"]
append d [pwl ref start $ref] [pwl rst rst $rst] [pwl stp stop $stp]
# en: high from 0.2 ns (the cell starts cleared), low after the last cycle
set ten [expr {$t0 + $ncyc*$T}]
append d [pwl en en [list {0 0} {0.2e-9 1} [list $ten 0]]]
append d ".tran 5p [fmt $tend] 0 $tmax\n.control\nrun\nrusage all\n"
# codes, sampled 20 ps before REF falls (the logic samples on that edge)
for {set c 0} {$c < $ncyc} {incr c} {
    set ts [expr {$t0 + $c*$T + $T/2 - 20e-12}]
    for {set i 0} {$i < $ntap} {incr i} { append d "meas tran c${c}_$i find v(q$i) at=[fmt $ts]\n" }
}
# cycle 1: tap crossings at vdd/2 (even taps rise, odd taps fall on an event)
set half [expr {$vdd/2}]
set w0 [fmt [expr {$t0 - 0.1e-9}]]
for {set k 0} {$k < $ntap} {incr k} {
    set edir [expr {$k % 2 == 0 ? "rise" : "fall"}]
    foreach line {s p} {
        append d "meas tran t${line}_$k when v([tapnode $line $k])=$half $edir=1 td=$w0\n"
    }
}
append d "meas tran tref1 when v(start)=$half rise=1 td=$w0\n"
append d "meas tran tstp1 when v(stop)=$half rise=1 td=$w0\n"
append d "meas tran tend1 when v(xdut.s16)=$half fall=1 td=$w0\n"
append d "meas tran tq0_up when v(q0)=$half rise=1 td=$w0\n"
# no clear while a measurement is on (cycles 1 and 4, REF high): the
# lines' holds (clrn high) closed from 0.25 ns after REF rises (rst falls
# 30 ps after it) to REF's fall; a launch itself needs no clrn
foreach c {0 3} {
    set tr [expr {$t0 + $c*$T}]
    append d "meas tran pmax$c min v(xdut.clrn) from=[fmt [expr {$tr + 0.25e-9}]] to=[fmt [expr {$tr + $T/2}]]\n"
}
# reset timing in cycle 1: rst rises at REF fall + 30 ps; the clear starts when clrn falls
set trst [expr {$t0 + $T/2 + 30e-12}]
# (the clear: clrn falls and the lines' holds open; re-armed when both
# lines' ends, tap 31, are back idle)
append d "meas tran tpre_up when v(xdut.clrn)=$half fall=1 td=[fmt [expr {$trst - 0.05e-9}]]\n"
append d "meas tran tq0_dn when v(q0)=$half fall=1 td=[fmt [expr {$trst - 0.05e-9}]]\n"
append d "meas tran tsi_up when v(xdut.s16)=$half rise=1 td=[fmt [expr {$trst - 0.05e-9}]]\n"
append d "meas tran tpi_up when v(xdut.p16)=$half rise=1 td=[fmt [expr {$trst - 0.05e-9}]]\n"
# power over cycle 1 (lag L0: REF rise to REF rise, clear and re-arm included)
set p0 $t0
append d "meas tran iavg avg i(vvdd) from=[fmt $p0] to=[fmt [expr {$p0 + $T}]]\n"
# en low: leakage over the last 1 ns, and q
append d "meas tran ileak avg i(vvdd) from=[fmt [expr {$tend - 0.5e-9}]] to=[fmt $tend]\n"
for {set i 0} {$i < $ntap} {incr i} { append d "meas tran e_$i find v(q$i) at=[fmt [expr {$tend - 10e-12}]]\n" }
append d ".endc\n.end\n"
set out [sim::run $dir timing.cir $d 4000]
set npts [sim::points $out $dir/timing.log]
incr total_points $npts
set v [values $out]

proc code {v pfx} {
    global ntap vdd
    set b ""
    for {set i 0} {$i < $ntap} {incr i} { append b [expr {[need $v ${pfx}_$i timing.log] > $vdd/2 ? 1 : 0}] }
    return $b
}
set codes {}
for {set c 0} {$c < $ncyc} {incr c} { lappend codes [code $v c$c] }
puts "timing deck ($npts time points): codes sampled on the falling REF edge"
foreach L $lags b $codes {
    puts [format "  lag %+8.1f ps: code %2d  q0..q31 %s" [expr {$L*1e12}] [regexp -all 1 $b] $b]
}
set sat_lo [regexp -all 1 [lindex $codes 1]]
set sat_hi [regexp -all 1 [lindex $codes 2]]
puts "saturation: lag -3.5 ns -> code $sat_lo (want 0), lag +3.5 ns -> code $sat_hi (want 32)"
if {$sat_lo != 0 || $sat_hi != 32} { sim::fail "saturation codes $sat_lo and $sat_hi, want 0 and 32 ($dir/timing.log)" }
if {[lindex $codes 3] ne [lindex $codes 0]} {
    sim::fail "the cycle after a +3.5 ns lag reads [lindex $codes 3], not [lindex $codes 0] as at the same lag before ($dir/timing.log)"
}
# latency: the last race is at tap 31, when the first of its two edges
# arrives; add an arbiter's decision and output delay (tap 0 to q0, cycle 1)
set tref [need $v tref1 timing.log]
set tstp [need $v tstp1 timing.log]
set race31 [expr {min([need $v ts_31 timing.log], [need $v tp_31 timing.log])}]
set tout [expr {[need $v tq0_up timing.log] - [need $v ts_0 timing.log]}]
set lat [expr {$race31 + $tout - max($tref, $tstp)}]
puts [format "latency at lag %.0f ps: last race (tap 31) plus decision and output (%.0f ps): q valid %.2f ns after the later edge" \
    [expr {$L0*1e12}] [expr {$tout*1e12}] [expr {$lat*1e9}]]
set tpu [need $v tpre_up timing.log]
set tpd [expr {max([need $v tsi_up timing.log], [need $v tpi_up timing.log])}]
set tq0 [need $v tq0_dn timing.log]
set clr_delay [expr {$tq0 - $trst}]
set arm_margin [expr {$t0 + $T - $tpd}]
puts [format "reset: q0 clears %.0f ps after rst rises (want >= 200); lines idle (re-armed) %.2f ns before REF rises" \
    [expr {$clr_delay*1e12}] [expr {$arm_margin*1e9}]]
if {$clr_delay < 200e-12} { sim::fail "q clears [expr {$clr_delay*1e12}] ps after rst, less than 200 ps" }
if {$arm_margin < 0.2e-9} { sim::fail "the cell re-arms only [expr {$arm_margin*1e12}] ps before REF rises" }
set pw [expr {-[need $v iavg timing.log] * $vdd}]
set pl [expr {-[need $v ileak timing.log] * $vdd}]
puts [format "power at 125 MHz, lag %.0f ps: %.3f mW; en low: %.2f uW" [expr {$L0*1e12}] [expr {$pw*1e3}] [expr {$pl*1e6}]]
foreach c {0 3} {
    if {[need $v pmax$c timing.log] < 0.9*$vdd} { sim::fail "the clear (clrn low) came during cycle [expr {$c+1}]'s measurement ($dir/timing.log)" }
}
set eq [code $v e]
if {[regexp -all 1 $eq] != 0} { sim::fail "q not low with en low: $eq" }

# prior for each flip point, from the tap crossings of cycle 1
set prior {}
for {set k 0} {$k < $ntap} {incr k} {
    lappend prior [expr {$L0 - ([need $v tp_$k timing.log] - [need $v ts_$k timing.log])}]
}
# prior LSB: least-squares slope of P_k over k
set n $ntap; set sx 0; set sy 0; set sxx 0; set sxy 0
for {set k 0} {$k < $n} {incr k} {
    set y [lindex $prior $k]
    set sx [expr {$sx + $k}]; set sy [expr {$sy + $y}]
    set sxx [expr {$sxx + $k*$k}]; set sxy [expr {$sxy + $k*$y}]
}
set lsb0 [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
if {$lsb0 < 3e-12 || $lsb0 > 40e-12} { sim::fail "prior step [expr {$lsb0*1e12}] ps is not plausible" }
puts [format "prior: step %.2f ps, P0 %.1f ps, P31 %.1f ps" [expr {$lsb0*1e12}] [expr {[lindex $prior 0]*1e12}] [expr {[lindex $prior end]*1e12}]]

# pair timing for this corner: q sampled 0.3 ns after the start line has
# been traversed (every race is over by then); start high for the lag plus
# 0.35 ns (stop stays high until start falls, so every arbiter keeps both
# inputs for 0.35 ns at least); the next pair once the lines are idle and the
# clear is over and both lines are idle again (measured here from rst's
# rise, plus 0.15 ns; the arm is checked at every pair).
set tline [expr {[need $v tend1 timing.log] - $tref}]
set Ts [expr {$tline + 0.3e-9}]
set dclr [expr {$tpu - $trst}]
set darm [expr {$tpd - $trst + 0.15e-9}]
puts [format "pairs: sample %.2f ns after start; clear from %.2f ns after rst, re-armed by %.2f ns" [expr {$Ts*1e9}] [expr {$dclr*1e9}] [expr {$darm*1e9}]]

# ---------------------------------------------------------------------------
# 2. Bisection rounds.
proc train {round lagl} {
    global ntap Ts tline darm vdd dir total_points tmax
    set wmax 0
    foreach L $lagl { set wmax [expr {max($wmax, max($L, 0) + 0.35e-9)}] }
    set P [expr {max($Ts + $darm, $wmax + $tline + 0.25e-9) + 0.15e-9}]
    set tp0 0.8e-9
    set ref {{0 0}}; set stp {{0 0}}; set rst {{0 1} {0.4e-9 0}}
    set j 0
    foreach L $lagl {
        set tr [expr {$tp0 + $j*$P}]
        set W [expr {max($L, 0) + 0.35e-9}]
        lappend ref [list $tr 1] [list [expr {$tr + $W}] 0]
        lappend stp [list [expr {$tr + $L}] 1] [list [expr {$tr + $W + 0.05e-9}] 0]
        if {$j > 0} { lappend rst [list [expr {$tr - 0.1e-9}] 0] }
        lappend rst [list [expr {$tr + $Ts}] 1]
        incr j
    }
    set np $j
    set tend [expr {$tp0 + $np*$P}]
    set d [deckhead "tdc bisection round $round: $np pairs"]
    append d [pwl ref start $ref] [pwl stp stop $stp] [pwl rst rst $rst]
    append d [pwl en en {{0 0} {0.2e-9 1}}]
    append d ".tran 5p [fmt $tend] 0 $tmax\n.control\nrun\nrusage all\n"
    for {set j 0} {$j < $np} {incr j} {
        set tr [expr {$tp0 + $j*$P}]
        # armed: holds closed (clrn high) from start to the sample, and both
        # lines idle (tap 31 high) when start rises
        append d "meas tran a_$j min v(xdut.clrn) from=[fmt [expr {$tr - 20e-12}]] to=[fmt [expr {$tr + $Ts - 10e-12}]]\n"
        append d "meas tran b_$j min v(xdut.s16) from=[fmt [expr {$tr - 0.1e-9}]] to=[fmt [expr {$tr - 20e-12}]]\n"
        append d "meas tran bp_$j min v(xdut.p16) from=[fmt [expr {$tr - 0.1e-9}]] to=[fmt [expr {$tr - 20e-12}]]\n"
        if {$j > 0} {
            # the clear after the previous pair did happen (clrn low), and it
            # cleared every arbiter (all q low before this pair)
            append d "meas tran c_$j min v(xdut.clrn) from=[fmt [expr {$tr - $P + $Ts}]] to=[fmt $tr]\n"
            for {set i 0} {$i < $ntap} {incr i} {
                append d "meas tran e_${j}_$i find v(q$i) at=[fmt [expr {$tr - 20e-12}]]\n"
            }
        }
        for {set i 0} {$i < $ntap} {incr i} {
            append d "meas tran r_${j}_$i find v(q$i) at=[fmt [expr {$tr + $Ts - 10e-12}]]\n"
        }
    }
    append d ".endc\n.end\n"
    set out [sim::run $dir round$round.cir $d [expr {int(($tp0 + $np*$P)/10e-12*1.2) + 200}]]
    set pts [sim::points $out $dir/round$round.log]
    incr total_points $pts
    set v [values $out]
    set res {}
    for {set j 0} {$j < $np} {incr j} {
        if {[need $v a_$j round$round.log] < 0.75*$vdd || [need $v b_$j round$round.log] < 0.75*$vdd || [need $v bp_$j round$round.log] < 0.75*$vdd} {
            sim::fail "round $round pair $j: the cell was not armed from start to the sample ($dir/round$round.log)"
        }
        if {$j > 0} {
            set qhi 0
            for {set i 0} {$i < $ntap} {incr i} { if {[need $v e_${j}_$i round$round.log] > 0.1*$vdd} { incr qhi } }
            if {[need $v c_$j round$round.log] > 0.1*$vdd || $qhi > 0} {
                sim::fail "round $round pair $j: the cell was not cleared after the previous pair ($qhi q high) ($dir/round$round.log)"
            }
        }
        set b {}
        for {set i 0} {$i < $ntap} {incr i} { lappend b [expr {[need $v r_${j}_$i round$round.log] > $vdd/2 ? 1 : 0}] }
        lappend res $b
    }
    return [list $pts $res]
}

set inf 1.0
for {set k 0} {$k < $ntap} {incr k} { set lo($k) -$inf; set hi($k) $inf }
# A reading that contradicts an arbiter's bracket by at most grey_tol (a bit
# read 1 at a lag below one where it read 0) is taken as the arbiter's grey
# zone: within it the decision does not follow the lag alone (the time points
# or the previous pair may tip it), so bisection cannot go finer there. The
# bracket becomes the zone (its flip point the middle), the arbiter takes no
# more pairs, and the widest zone is printed. A larger contradiction fails.
set grey_tol_lsb 0.15
proc update {lagl res} {
    global ntap lo hi dir grey lsb0 grey_tol_lsb
    set tol [expr {$grey_tol_lsb * $lsb0}]
    foreach L $lagl b $res {
        for {set k 0} {$k < $ntap} {incr k} {
            set one [lindex $b $k]
            if {[info exists grey($k)]} {
                # inside the zone: nothing new; outside it against its side: widen
                if {$one && $L < $lo($k)} { set lo($k) $L }
                if {!$one && $L > $hi($k)} { set hi($k) $L }
            } elseif {$one && $L <= $lo($k)} {
                set a $L; set z $lo($k); set lo($k) $a; set hi($k) $z; set grey($k) 1
            } elseif {!$one && $L >= $hi($k)} {
                set a $hi($k); set lo($k) $a; set hi($k) $L; set grey($k) 1
            } elseif {$one} {
                if {$L < $hi($k)} { set hi($k) $L }
            } else {
                if {$L > $lo($k)} { set lo($k) $L }
            }
            if {[info exists grey($k)] && $hi($k) - $lo($k) > $tol} {
                sim::fail "q$k is not monotonic in the lag: it reads 0 and 1 over [format %.2f [expr {($hi($k) - $lo($k))*1e12}]] ps, more than [format %.2f [expr {$tol*1e12}]] ps ($grey_tol_lsb LSB) ($dir)"
            }
        }
    }
}
# Round 0: four pairs at P_3, P_10, P_17, P_24. The crossings miss the
# arbiters' kick-back on the taps, which adds to the step; so the prior is
# rescaled to these codes and cycle 1's: the lag L of each pair lies
# between T(c-1) and T(c) of its code c, taken as T(c - 0.5) = L in a
# least-squares line a + b k; the crossings' own deviations from their line
# stay in the prior (they carry the stage mismatch).
set lag0 {}
foreach k {3 10 17 24} { lappend lag0 [expr {round([lindex $prior $k]*1e15)*1e-15}] }
lassign [train 0 $lag0] pts res
puts "round 0: 4 pairs, $pts time points"
update $lag0 $res
set pts_l [list $L0]; set pts_c [list [regexp -all 1 [lindex $codes 0]]]
foreach L $lag0 b $res { lappend pts_l $L; lappend pts_c [expr {[llength [lsearch -all $b 1]]}] }
proc linfit {xs ys} {
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set b [expr {($n*$sxy - $sx*$sy) / ($n*$sxx - $sx*$sx)}]
    return [list [expr {($sy - $b*$sx)/$n}] $b]
}
set xs {}
foreach c $pts_c { lappend xs [expr {$c - 0.5}] }
lassign [linfit $xs $pts_l] a1 b1
set ks {}; for {set k 0} {$k < $ntap} {incr k} { lappend ks $k }
lassign [linfit $ks $prior] aP bP
set prior_x $prior
set p2 {}
for {set k 0} {$k < $ntap} {incr k} {
    lappend p2 [expr {$a1 + $b1*$k + ([lindex $prior_x $k] - $aP - $bP*$k)*$b1/$bP}]
}
set prior $p2
set lsb0 $b1
if {$lsb0 < 3e-12 || $lsb0 > 40e-12} { sim::fail "rescaled step [expr {$lsb0*1e12}] ps is not plausible" }
puts [format "prior rescaled to the codes: step %.2f ps, P0 %.1f ps, P31 %.1f ps" [expr {$lsb0*1e12}] [expr {[lindex $prior 0]*1e12}] [expr {[lindex $prior end]*1e12}]]
for {set k 0} {$k < $ntap} {incr k} { set g($k) [expr {0.1*$lsb0}] }
set res_target [expr {0.1*$lsb0}]
set round 0
while 1 {
    incr round
    if {$round > 10} { sim::fail "bisection did not converge in 10 rounds" }
    set lagl {}
    for {set k 0} {$k < $ntap} {incr k} {
        set a $lo($k); set b $hi($k)
        if {$b - $a <= $res_target || [info exists grey($k)]} continue
        if {$round <= 2 && [lindex $prior $k] > $a && [lindex $prior $k] < $b} {
            set L [lindex $prior $k]
        } elseif {$a > -$inf && $b < $inf && $b - $a <= 2*$g($k)} {
            set L [expr {($a + $b)/2}]
        } elseif {$b < $inf && ($a == -$inf || [lindex $prior $k] - $a > $b - [lindex $prior $k])} {
            set L [expr {$b - $g($k)}]; set g($k) [expr {2*$g($k)}]
            if {$a > -$inf && $L <= $a} { set L [expr {($a + $b)/2}] }
        } else {
            set L [expr {$a + $g($k)}]; set g($k) [expr {2*$g($k)}]
            if {$b < $inf && $L >= $b} { set L [expr {($a + $b)/2}] }
        }
        lappend lagl [expr {round($L*1e15)*1e-15}]
    }
    if {[llength $lagl] == 0} break
    lassign [train $round $lagl] pts res
    puts "round $round: [llength $lagl] pairs, $pts time points"
    update $lagl $res
    foreach L $lagl b $res { lappend pts_l $L; lappend pts_c [expr {[llength [lsearch -all $b 1]]}] }
    if {$round == 1} {
        # Refit the prior to every code read so far (rounds 0 and 1 and
        # cycle 1: about 37 codes, whose quantization errors average out,
        # where round 0's 5 codes left the line up to half an LSB off); round
        # 2 places each open arbiter's pair at this prior, and the galloping
        # restarts from there with steps of 0.1 LSB. Only the cost depends
        # on the prior: every flip point is still bracketed by readings.
        set xs {}; set ys {}
        foreach L $pts_l c $pts_c {
            if {$c > 0 && $c < $ntap} { lappend xs [expr {$c - 0.5}]; lappend ys $L }
        }
        lassign [linfit $xs $ys] a1 b1
        if {$b1 < 3e-12 || $b1 > 40e-12} { sim::fail "refitted step [expr {$b1*1e12}] ps is not plausible" }
        # a straight line: the crossings' deviations are left out here, as
        # they carry a bow of about +-0.5 LSB (the arbiters' decisions in
        # cycle 1 load the lines) that the flip points do not show (tt:
        # within +-0.14 LSB of their line)
        set p2 {}
        for {set k 0} {$k < $ntap} {incr k} { lappend p2 [expr {$a1 + $b1*$k}] }
        set prior $p2
        set lsb0 $b1
        for {set k 0} {$k < $ntap} {incr k} { set g($k) [expr {0.1*$lsb0}] }
        set res_target [expr {0.1*$lsb0}]
        puts [format "prior refitted to %d codes: step %.2f ps, P0 %.1f ps, P31 %.1f ps" [llength $xs] [expr {$lsb0*1e12}] [expr {[lindex $prior 0]*1e12}] [expr {[lindex $prior end]*1e12}]]
    }
}

# ---------------------------------------------------------------------------
# Figures from the flip points.
set th {}
for {set k 0} {$k < $ntap} {incr k} { lappend th [expr {($lo($k) + $hi($k))/2}] }
set ts [lsort -real $th]
set step [expr {([lindex $ts end] - [lindex $ts 0]) / ($ntap - 1)}]
set worst 0; set wk 0
set line "flip points (ps, bit order):"
foreach t $th { append line [format " %.2f" [expr {$t*1e12}]] }
puts $line
set line "DNL (LSB, codes 1..31):"
for {set k 1} {$k < $ntap} {incr k} {
    set dnl [expr {([lindex $ts $k] - [lindex $ts [expr {$k-1}]])/$step - 1}]
    append line [format " %+.3f" $dnl]
    if {abs($dnl) > $worst} { set worst [expr {abs($dnl)}]; set wk $k }
}
puts $line
set maxb 0
set ngrey 0
for {set k 0} {$k < $ntap} {incr k} {
    set maxb [expr {max($maxb, $hi($k) - $lo($k))}]
    if {[info exists grey($k)]} { incr ngrey }
}
puts "grey zones (a bit reads 0 and 1 within the bracket): $ngrey of $ntap arbiters, none wider than $grey_tol_lsb LSB"
puts [format "resolution: widest bracket %.3f LSB; worst DNL at code %d; bisection %d rounds; %d time points in all" \
    [expr {$maxb/$step}] $wk [expr {$round - 1}] $total_points]
sim::figure step_ps [expr {$step*1e12}]
sim::figure dnl_lsb $worst
