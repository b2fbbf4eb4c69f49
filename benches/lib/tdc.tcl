# tdc.tcl: TDC and dither measurements, shared by the tdc and model benches

namespace eval tdc {
    variable ntap 32
    variable period 8e-9
    variable edge 40e-12
    variable points 0
    # the most time points of all TDC decks in one run (15 to 25 ms a point
    # on this machine's cores, depending on their load)
    variable limit 19000
    variable options "noopiter gminsteps=0"
    # at ss and -40 C source stepping alone finds no operating point, and
    # the simulator's own order (gmin stepping first) does
    variable retry ".options"
}

proc tdc::fmt {x} { return [format %.6e $x] }

# Every deck of a run holds the same circuit, so that a mismatch sample draws
# the same devices in every deck; only the sources and the analysis differ.
proc tdc::circuit {dir title {idle ""}} {
    variable ntap
    variable options
    set vdd [sim::vdd]
    set hdr [sim::header $dir]
    set net [sim::netlist $dir {leeway_dither leeway_tdc}]
    set qs ""
    for {set i 0} {$i < $ntap} {incr i} { append qs " q$i" }
    set d "* $title\n.include $hdr\n.include $net\n"
    append d "vvdd vdd 0 $vdd\nvvdt vddt 0 $vdd\nvvdb vddb 0 $vdd\nvvss vss 0 0\n"
    append d ".subckt tdcbench_inv vdd vss a y w=1u\n"
    append d "XN y a vss vss sg13_lv_nmos w={w} l=0.13u\nXP y a vdd vdd sg13_lv_pmos w={2*w} l=0.13u\n.ends\n"
    # REF from a clock buffer, DIV_RT from the retiming flop's output stage
    append d "xref1 vddb vss refsrc refb tdcbench_inv w=1u\nxref2 vddb vss refb ref tdcbench_inv w=2u\n"
    append d "xstp1 vddb vss stpsrc stpb tdcbench_inv w=0.5u\nxstp2 vddb vss stpb stop tdcbench_inv w=1u\n"
    append d "xdith vddt vss en ref d0 d1 d2 start leeway_dither\n"
    append d "xdut vdd vss en start stop rst$qs leeway_tdc\n"
    # the logic's sampling flops
    for {set i 0} {$i < $ntap} {incr i} { append d "cq$i q$i 0 2f\n" }
    # operating point by source stepping at once: the arbiters' latches
    # defeat gmin stepping. Given the idle state as node sets, Newton starts
    # there and needs a few iterations instead of about a hundred.
    if {$idle eq ""} {
        append d ".options $options\n"
    } else {
        append d ".options [string map {noopiter ""} $options]\n$idle"
    }
    return $d
}

# A PWL source from a list of (time level) steps, each a ramp of `edge`.
proc tdc::pwl {name node steps} {
    variable edge
    set vdd [sim::vdd]
    set lv [lindex $steps 0 1]
    set s "v$name $node 0 pwl(0 [expr {$lv * $vdd}]"
    foreach st [lrange $steps 1 end] {
        lassign $st t v
        if {$v == $lv} continue
        append s " [fmt [expr {$t - $edge/2}]] [expr {$lv * $vdd}] [fmt [expr {$t + $edge/2}]] [expr {$v * $vdd}]"
        set lv $v
    }
    return "$s)\n"
}

# All 'name = value' lines of a log, as a dict.
proc tdc::values {out} {
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*=\s*(\S+)} $out] {
        if {[string is double -strict $v]} { dict set d $k $v }
    }
    return $d
}

proc tdc::need {vals name where} {
    if {![dict exists $vals $name]} { sim::fail "no value for '$name' in $where" }
    return [dict get $vals $name]
}

# Run a deck; count its time points (every transient of it, from `rusage`
# after each) against its own limit.
proc tdc::run {dir name text cap} {
    variable points
    variable limit
    variable retry
    set out [sim::run $dir $name $text 0 $retry]
    set n 0
    foreach {- p} [regexp -all -inline {Transient timepoints\s*=\s*(\d+)} $out] { set n $p }
    if {$n == 0} { sim::fail "no time points reported in $dir/[file rootname $name].log" }
    # rusage counts from the start of the session
    if {$n > $cap} { sim::fail "$dir/$name took $n time points, more than its limit of $cap" }
    incr points $n
    if {$points > $limit} { sim::fail "the TDC decks took $points time points in all, more than $limit ($dir)" }
    return [list $out $n]
}

# Tap node of the start (s) or stop (p) line: even tap 2j is sa<j> or pa<j>,
# odd tap 2j+1 is s<j+1> or p<j+1>.
proc tdc::tap {line k} {
    set j [expr {$k / 2}]
    if {$k % 2 == 0} { return "xdut.${line}a$j" }
    return "xdut.$line[expr {$j + 1}]"
}

# Latch nodes of arbiter k, the start side first: read inside the latch, not
# at q, because near balance an output stage can swing fully before the latch
# has decided. Even taps (NAND2 latch): the start side falls when start wins;
# odd taps (NOR2 latch): it rises.
proc tdc::latch {k} {
    set j [expr {$k / 2}]
    if {$k % 2 == 0} { return [list xdut.xp$j.xae.x xdut.xp$j.xae.y] }
    return [list xdut.xp$j.xao.x xdut.xp$j.xao.y]
}

# ---------------------------------------------------------------------------
# Timing deck: REF at 125 MHz through the dither, rst = REF low, four cycles
# at lags L0, -3.5 ns, +3.5 ns and L0, then en low with one more REF pulse.
# Returns a dict of the checks' figures and cycle 1's tap crossings.
proc tdc::timing {dir} {
    variable ntap
    variable period
    set vdd [sim::vdd]
    set half [expr {$vdd/2}]
    set T $period
    set t0 1e-9
    set L0 180e-12
    set lags [list $L0 -3.5e-9 3.5e-9 $L0]
    set dseq {0 5 7 0}
    set ncyc [llength $lags]
    set ref {{0 0}}; set rst {{0 1}}; set stp {{0 0}}
    for {set c 0} {$c < $ncyc} {incr c} {
        set tr [expr {$t0 + $c*$T}]
        lappend ref [list $tr 1] [list [expr {$tr + $T/2}] 0]
        lappend rst [list [expr {$tr + 30e-12}] 0] [list [expr {$tr + $T/2 + 30e-12}] 1]
    }
    set ten [expr {$t0 + $ncyc*$T}]
    lappend ref [list [expr {$ten + 0.3e-9}] 1] [list [expr {$ten + 1.3e-9}] 0]
    set tend [expr {$ten + 2.0e-9}]
    # DIV_RT: 50 % duty, rising at REF + lag in each cycle
    set ev {}
    for {set c 0} {$c < $ncyc} {incr c} {
        set tp [expr {$t0 + $c*$T + [lindex $lags $c]}]
        lappend ev [list $tp 1] [list [expr {$tp + $T/2}] 0]
    }
    foreach e [lsort -real -index 0 $ev] { if {[lindex $e 0] > 0.1e-9} { lappend stp $e } }
    # d changes on the falling REF edge before the cycle it delays
    set dsteps {}
    foreach b {0 1 2} { set dl($b) [list [list 0 [expr {([lindex $dseq 0] >> $b) & 1}]]] }
    for {set c 1} {$c < $ncyc} {incr c} {
        set tf [expr {$t0 + ($c - 1)*$T + $T/2 + 0.1e-9}]
        foreach b {0 1 2} { lappend dl($b) [list $tf [expr {([lindex $dseq $c] >> $b) & 1}]] }
    }
    set d [circuit $dir "tdc timing: REF 125 MHz through the dither, rst = REF low, lags L0 -3.5n +3.5n L0, then en low"]
    append d [pwl ref refsrc $ref] [pwl rst rst $rst] [pwl stp stpsrc $stp]
    foreach b {0 1 2} { append d [pwl d$b d$b $dl($b)] }
    append d [pwl en en [list {0 0} {0.2e-9 1} [list $ten 0]]]
    append d ".tran 20p [fmt $tend] 0 20p\n.control\nrun\nrusage all\n"
    for {set c 0} {$c < $ncyc} {incr c} {
        set tr [expr {$t0 + $c*$T}]
        set ts [expr {$tr + $T/2 - 20e-12}]
        for {set i 0} {$i < $ntap} {incr i} { append d "meas tran c${c}_$i find v(q$i) at=[fmt $ts]\n" }
        set w [fmt [expr {$tr - 0.3e-9}]]
        append d "meas tran tref$c when v(ref)=$half rise=1 td=$w\n"
        append d "meas tran tsta$c when v(start)=$half rise=1 td=$w\n"
    }
    set w0 [fmt [expr {$t0 - 0.1e-9}]]
    set w2 [fmt [expr {$t0 + 2*$T - 0.1e-9}]]
    for {set k 0} {$k < $ntap} {incr k} {
        set edir [expr {$k % 2 == 0 ? "rise" : "fall"}]
        foreach line {s p} {
            append d "meas tran t${line}_$k when v([tap $line $k])=$half $edir=1 td=$w0\n"
            append d "meas tran h${line}_$k when v([tap $line $k])=$half $edir=1 td=$w2\n"
        }
    }
    append d "meas tran hstp when v(stop)=$half rise=1 td=[fmt [expr {$t0 + 2*$T + 0.1e-9}]]\n"
    append d "meas tran tstp0 when v(stop)=$half rise=1 td=$w0\n"
    append d "meas tran tend0 when v(xdut.s16)=$half fall=1 td=$w0\n"
    append d "meas tran tq0_up when v(q0)=$half rise=1 td=$w0\n"
    # no clear while a measurement is on (cycles 1 and 4, REF high)
    foreach c {0 3} {
        set tr [expr {$t0 + $c*$T}]
        append d "meas tran pmax$c min v(xdut.clrn) from=[fmt [expr {$tr + 0.25e-9}]] to=[fmt [expr {$tr + $T/2}]]\n"
    }
    # clear and re-arm after cycle 1
    set trst [expr {$t0 + $T/2 + 30e-12}]
    set w1 [fmt [expr {$trst - 0.05e-9}]]
    append d "meas tran tclr when v(xdut.clrn)=$half fall=1 td=$w1\n"
    append d "meas tran tq0_dn when v(q0)=$half fall=1 td=$w1\n"
    append d "meas tran tsi_up when v(xdut.s16)=$half rise=1 td=$w1\n"
    append d "meas tran tpi_up when v(xdut.p16)=$half rise=1 td=$w1\n"
    # power over cycle 1, REF rise to REF rise
    append d "meas tran itdc avg i(vvdd) from=[fmt $t0] to=[fmt [expr {$t0 + $T}]]\n"
    # the dither at d = 7, every unit switched (cycle 3)
    append d "meas tran idit avg i(vvdt) from=[fmt [expr {$t0 + 2*$T}]] to=[fmt [expr {$t0 + 3*$T}]]\n"
    # en low: start held low through a REF pulse, q low, leakage at the end
    append d "meas tran smax max v(start) from=[fmt [expr {$ten + 0.2e-9}]] to=[fmt $tend]\n"
    append d "meas tran ltdc avg i(vvdd) from=[fmt [expr {$tend - 0.4e-9}]] to=[fmt $tend]\n"
    append d "meas tran ldit avg i(vvdt) from=[fmt [expr {$tend - 0.4e-9}]] to=[fmt $tend]\n"
    for {set i 0} {$i < $ntap} {incr i} { append d "meas tran e_$i find v(q$i) at=[fmt [expr {$tend - 10e-12}]]\n" }
    append d ".endc\n.end\n"
    lassign [run $dir timing.cir $d 4000] out npts
    set v [values $out]
    set where $dir/timing.log

    set r [dict create points $npts]
    set codes {}
    for {set c 0} {$c < $ncyc} {incr c} {
        set b ""
        for {set i 0} {$i < $ntap} {incr i} { append b [expr {[need $v c${c}_$i $where] > $half ? 1 : 0}] }
        lappend codes $b
    }
    dict set r codes $codes
    dict set r lags $lags
    dict set r dseq $dseq
    set sat_lo [regexp -all 1 [lindex $codes 1]]
    set sat_hi [regexp -all 1 [lindex $codes 2]]
    if {$sat_lo != 0 || $sat_hi != $ntap} { sim::fail "saturation codes $sat_lo and $sat_hi, want 0 and $ntap ($where)" }
    if {[lindex $codes 3] ne [lindex $codes 0]} {
        sim::fail "the cycle after a +3.5 ns lag reads [lindex $codes 3], not [lindex $codes 0] as at the same lag before ($where)"
    }
    foreach c {0 3} {
        if {[need $v pmax$c $where] < 0.9*$vdd} { sim::fail "the clear came during cycle [expr {$c + 1}]'s measurement ($where)" }
    }
    # dither delays seen in the cycles (a cross-check of tdc::dither)
    set dd {}
    for {set c 0} {$c < $ncyc} {incr c} { lappend dd [expr {[need $v tsta$c $where] - [need $v tref$c $where]}] }
    dict set r dither_delays $dd
    # cycle 1: lag at the TDC's ports, tap crossings from its start crossing
    set ta [need $v tsta0 $where]
    dict set r start_delay [expr {$ta - $t0}]
    dict set r source_offset [expr {$L0 - ([need $v tstp0 $where] - $ta)}]
    dict set r lag0 [expr {[need $v tstp0 $where] - $ta}]
    set ts {}; set tp {}
    for {set k 0} {$k < $ntap} {incr k} {
        lappend ts [expr {[need $v ts_$k $where] - $ta}]
        lappend tp [expr {[need $v tp_$k $where] - $ta}]
    }
    dict set r ts $ts
    dict set r tp $tp
    # cycle 3 (+3.5 ns): every arbiter has decided on the start edge before
    # the stop edge comes; each line's taps from its own port crossing
    set hs {}; set hp {}
    set ta2 [need $v tsta2 $where]
    set tb2 [need $v hstp $where]
    for {set k 0} {$k < $ntap} {incr k} {
        lappend hs [expr {[need $v hs_$k $where] - $ta2}]
        lappend hp [expr {[need $v hp_$k $where] - $tb2}]
    }
    dict set r hs $hs
    dict set r hp $hp
    # latency: the last race (tap 31) plus tap 0's decision and output delay
    set tout [expr {[need $v tq0_up $where] - [need $v ts_0 $where]}]
    set race [expr {min([lindex $ts end], [lindex $tp end]) + $ta}]
    dict set r latency [expr {$race + $tout - max($ta, [need $v tstp0 $where])}]
    dict set r line [expr {[need $v tend0 $where] - $ta}]
    set tclr [need $v tclr $where]
    dict set r clear [expr {[need $v tq0_dn $where] - $trst}]
    dict set r clear_start [expr {$tclr - $trst}]
    set tarm [expr {max([need $v tsi_up $where], [need $v tpi_up $where])}]
    dict set r armed [expr {$tarm - $trst}]
    dict set r arm_margin [expr {$t0 + $T - $tarm}]
    if {[dict get $r clear] < 200e-12} { sim::fail "q clears [format %.0f [expr {[dict get $r clear]*1e12}]] ps after rst rises, less than 200 ps ($where)" }
    if {[dict get $r arm_margin] < 0.2e-9} { sim::fail "the TDC re-arms only [format %.0f [expr {[dict get $r arm_margin]*1e12}]] ps before REF rises ($where)" }
    dict set r power_tdc [expr {-[need $v itdc $where] * $vdd}]
    dict set r power_dither [expr {-[need $v idit $where] * $vdd}]
    dict set r leak_tdc [expr {-[need $v ltdc $where] * $vdd}]
    dict set r leak_dither [expr {-[need $v ldit $where] * $vdd}]
    if {[need $v smax $where] > 0.1*$vdd} { sim::fail "start rose to [need $v smax $where] V with en low ($where)" }
    set e ""
    for {set i 0} {$i < $ntap} {incr i} { append e [expr {[need $v e_$i $where] > 0.1*$vdd ? 1 : 0}] }
    if {[regexp -all 1 $e] != 0} { sim::fail "q not low with en low: $e ($where)" }
    return $r
}

# ---------------------------------------------------------------------------
# Dither delays: one REF edge for each d = 0..7, REF (vdd/2) to the TDC's
# start input (vdd/2), the TDC enabled as its load. Returns 8 delays in s.
proc tdc::dither_delays {dir} {
    set vdd [sim::vdd]
    set half [expr {$vdd/2}]
    set tr 0.3e-9
    set d [circuit $dir "tdc dither: one REF edge for each d"]
    append d [pwl ref refsrc [list {0 0} [list $tr 1]]] [pwl stp stpsrc {{0 0}}]
    append d [pwl rst rst {{0 1} {0.05e-9 0}}] [pwl en en {{0 1}}]
    foreach b {0 1 2} { append d "vd$b d$b 0 0\n" }
    append d ".control\n"
    for {set c 0} {$c < 8} {incr c} {
        foreach b {0 1 2} { append d "alter vd$b dc = [expr {(($c >> $b) & 1) * $vdd}]\n" }
        append d "tran 15p [fmt [expr {$tr + 0.2e-9}]] 0 15p\n"
        append d "meas tran tr$c when v(ref)=$half rise=1\nmeas tran ts$c when v(start)=$half rise=1\n"
    }
    append d "rusage all\n.endc\n.end\n"
    lassign [run $dir dither.cir $d 1200] out npts
    set v [values $out]
    set r {}
    for {set c 0} {$c < 8} {incr c} {
        lappend r [expr {[need $v ts$c $dir/dither.log] - [need $v tr$c $dir/dither.log]}]
    }
    return $r
}

proc tdc::dither {dir} {
    set r {}
    foreach t [dither_delays $dir] { lappend r [expr {$t*1e12}] }
    return $r
}

# ---------------------------------------------------------------------------
# Flip points. Every probe is a transient of its own from the idle cell: one
# start and one stop edge, run until arbiter k has decided, which is well
# before the whole line has been traversed for most k. A session (one deck)
# holds one probe for each arbiter still open, each after an `alter` of the
# stop source. Arbiter k's bracket [lo, hi] is the largest lag it read 0 at
# and the smallest it read 1 at; lags are measured at the TDC's ports.

# The probes' sources; each probe sets the stop edge with an alter.
proc tdc::probe_sources {tr} {
    set d [pwl ref refsrc [list {0 0} [list $tr 1]]]
    append d "vstp stpsrc 0 pwl(0 0 1 0)\n"
    append d [pwl rst rst {{0 1} {0.03e-9 0}}] [pwl en en {{0 1}}]
    foreach b {0 1 2} { append d "vd$b d$b 0 0\n" }
    return $d
}

# The probes' operating point (every probe starts from it), as node sets.
proc tdc::idle {dir} {
    set d [circuit $dir "tdc flip points: the idle state"]
    append d [probe_sources 0.1e-9] ".control\nop\nprint all\n.endc\n.end\n"
    variable retry
    set out [sim::run $dir idle.cir $d 0 $retry]
    set sets ""
    foreach {- node v} [regexp -all -inline -line {^(\S+) = (\S+)$} $out] {
        # device-internal nodes and branch currents take no node set
        if {[string first # $node] >= 0 || ![string is double -strict $v]} continue
        append sets ".nodeset v($node)=$v\n"
    }
    if {$sets eq ""} { sim::fail "no node voltages in $dir/idle.log" }
    return $sets
}

# One session: probes is a list of {k lag tstop}, lag the target at the
# ports. Returns {k lag b decided} for each.
#
# A probe stops as soon as one side of its latch has passed a quarter of the
# supply from its idle level: the other side's pull-down (NAND2) or pull-up
# (NOR2) is then off, so the reading can no longer change. Up to that point the
# transient is the same as one run to tstop, so the reading is too. The first
# step is the largest one, because the first breakpoints set the steps anyway.
proc tdc::session {dir name probes offset start_delay idle} {
    set vdd [sim::vdd]
    set half [expr {$vdd/2}]
    set tr 0.1e-9
    set d [circuit $dir "tdc flip points: [llength $probes] probes" $idle]
    append d [probe_sources $tr] ".control\n"
    set i 0
    foreach p $probes {
        lassign $p k L tstop
        set ts [expr {$tr + $L + $offset}]
        set e 20e-12
        append d "alter @vstp\[pwl\] = \[ 0 0 [fmt [expr {$ts - $e}]] 0 [fmt [expr {$ts + $e}]] $vdd \]\n"
        lassign [latch $k] x y
        # decided: the winner's side a quarter of the supply from its idle level
        if {$k % 2 == 0} {
            set cond "< [expr {0.25*$vdd}]"
        } else {
            set cond "> [expr {0.75*$vdd}]"
        }
        foreach node [list $x $y] {
            append d "stop when v(start) > $half when v(stop) > $half when v($node) $cond\n"
        }
        set tend [expr {$tr + $start_delay + $tstop}]
        append d "tran 15p [fmt $tend] 0 15p\nrusage all\n"
        append d "meas tran ta$i when v(start)=$half rise=1\nmeas tran tb$i when v(stop)=$half rise=1\n"
        append d "let vx$i = v($x)\[length(v($x)) - 1\]\nlet vy$i = v($y)\[length(v($y)) - 1\]\n"
        append d "print vx$i\nprint vy$i\ndelete all\n"
        # A condition first met on the transient's last point leaves its pause
        # pending, and the next transient would stop at its first point. A
        # short transient takes that pause instead.
        append d "let held = 0\nif time\[length(time) - 1\] > [fmt [expr {$tend - 1e-12}]]\n"
        foreach node {x y} {
            append d "if v$node$i $cond\nlet held = 1\nend\n"
        }
        append d "end\nif held > 0\necho \"$sim::held\"\ntran 15p 15p\nend\n"
        incr i
    }
    append d ".endc\n.end\n"
    # points: rusage after each transient counts from the session's start
    lassign [run $dir $name.cir $d [expr {400 * [llength $probes] + 200}]] out npts
    set v [values $out]
    set where $dir/$name.log
    set res {}
    set i 0
    foreach p $probes {
        lassign $p k
        set lag [expr {[need $v tb$i $where] - [need $v ta$i $where]}]
        set vx [need $v vx$i $where]
        set vy [need $v vy$i $where]
        if {$k % 2 == 0} { set b [expr {$vx < $vy}] } else { set b [expr {$vx > $vy}] }
        lappend res [list $k $lag $b [expr {abs($vx - $vy) > 0.05*$vdd}]]
        incr i
    }
    return [list $res $npts]
}

# The figures of a set of flip points (bit order): step, DNL of codes 1..31
# over the sorted points, their worst, and the worst of codes 15 and 16.
proc tdc::figures {th} {
    set ts [lsort -real $th]
    set n [llength $ts]
    set step [expr {([lindex $ts end] - [lindex $ts 0]) / ($n - 1)}]
    set dnl {}
    set worst 0; set wk 0
    for {set k 1} {$k < $n} {incr k} {
        set x [expr {([lindex $ts $k] - [lindex $ts [expr {$k - 1}]]) / $step - 1}]
        lappend dnl $x
        if {abs($x) > $worst} { set worst [expr {abs($x)}]; set wk $k }
    }
    set mid [expr {max(abs([lindex $dnl 14]), abs([lindex $dnl 15]))}]
    return [dict create step $step dnl $dnl worst $worst worst_code $wk mid $mid]
}

# Readings against a bracket. A reading inside the bracket narrows it. One
# that contradicts it (a 1 at or below lo, a 0 at or above hi) by at most
# 0.05 LSB is taken as the arbiter's grey zone, where the decision does not
# follow the lag alone at the simulator's resolution: the bracket becomes the
# zone and the arbiter takes no more probes. A larger contradiction fails.
proc tdc::update_bracket {k L b lsb where} {
    upvar lo lo hi hi grey grey
    if {$b && $L <= $lo($k)} {
        set z $lo($k); set lo($k) $L; set hi($k) $z; set grey($k) 1
    } elseif {!$b && $L >= $hi($k)} {
        set z $hi($k); set lo($k) $z; set hi($k) $L; set grey($k) 1
    } elseif {$b} {
        set hi($k) [expr {min($hi($k), $L)}]
    } else {
        set lo($k) [expr {max($lo($k), $L)}]
    }
    if {[info exists grey($k)] && $hi($k) - $lo($k) > 0.05*$lsb} {
        sim::fail "q$k is not monotonic in the lag: it reads 0 and 1 over [format %.2f [expr {($hi($k) - $lo($k))*1e12}]] ps, more than 0.05 LSB ($where)"
    }
}

# Arbiters whose flip points the figures need finer than the rest: those
# beside codes 15 and 16 and, in rounds 3 to 5, the two bounding the code of
# the worst DNL, all in the order of the flip points' middles. The worst code
# can move as brackets close; three rounds bound the cost.
proc tdc::refine_list {los his round} {
    set mids [lmap a $los b $his {expr {($a + $b)/2}}]
    set order [lsort -real -indices $mids]
    set need [lrange $order 14 16]
    if {$round <= 5} {
        set c [dict get [figures $mids] worst_code]
        lappend need [lindex $order $c] [lindex $order [expr {$c - 1}]]
    }
    return [lsort -unique -integer $need]
}

# The search. Returns a dict: lo, hi (bit order), prior, lsb, rounds, probes.
# Round 1 probes every arbiter at its prior, round 2 on the other side of
# that reading. Later rounds bisect (or, where no bracket is yet closed, step
# out by doubling) until every bracket is within 0.5 LSB (of the prior's
# step), and within 0.06 LSB for the arbiters that refine_list names.
proc tdc::search {dir tm} {
    variable ntap
    set hs [dict get $tm hs]
    set hp [dict get $tm hp]
    set offset [dict get $tm source_offset]
    set sdel [dict get $tm start_delay]
    set idle [idle $dir]
    # prior: arbiter k sees the lag less hs_k - hp_k, the start line's lead
    # at tap k (cycle 3, every arbiter already decided), and flips near zero
    set prior {}
    for {set k 0} {$k < $ntap} {incr k} { lappend prior [expr {[lindex $hs $k] - [lindex $hp $k]}] }
    set lsb [expr {([lindex $prior end] - [lindex $prior 0]) / ($ntap - 1)}]
    if {$lsb < 3e-12 || $lsb > 40e-12} { sim::fail "prior step [format %.2f [expr {$lsb*1e12}]] ps is not plausible ($dir/timing.log)" }
    for {set k 0} {$k < $ntap} {incr k} { set lo($k) -1.0; set hi($k) 1.0 }
    set wide 0.35
    set far 0.6
    set res_all 0.5
    set res_fine 0.06
    set nprobe 0
    set redo {}
    set rounds 0
    for {set round 1} {$round <= 12} {incr round} {
        set fine {}
        if {$round > 2} {
            set los {}; set his {}
            for {set k 0} {$k < $ntap} {incr k} { lappend los $lo($k); lappend his $hi($k) }
            set fine [refine_list $los $his $round]
        }
        set probes {}
        for {set k 0} {$k < $ntap} {incr k} {
            set a $lo($k); set b $hi($k)
            if {[info exists grey($k)]} continue
            set want [expr {[lsearch $fine $k] >= 0 ? $res_fine : $res_all}]
            set lags {}
            if {[lsearch $redo $k] >= 0} {
                set lags [list $last($k)]
            } elseif {$round == 1} {
                set lags [list [lindex $prior $k]]
            } elseif {$round == 2 && ($a <= -1.0 || $b >= 1.0)} {
                # the other side of round 1's reading, further where most
                # arbiters of this type read alike (a common offset)
                set t [expr {$k % 2}]
                set w [expr {($hi($k) < 1.0 && $ones($t) > 0.75) || ($lo($k) > -1.0 && $ones($t) < 0.25) ? $far : $wide}]
                set lags [list [expr {$a <= -1.0 ? $b - $w*$lsb : $a + $w*$lsb}]]
            } elseif {$a > -1.0 && $b < 1.0} {
                if {$b - $a <= $want*$lsb} continue
                set lags [list [expr {($a + $b)/2}]]
            } else {
                set g($k) [expr {[info exists g($k)] ? 2*$g($k) : $wide*$lsb}]
                set lags [list [expr {$a <= -1.0 ? $b - $g($k) : $a + $g($k)}]]
            }
            foreach L $lags {
                # run until arbiter k has decided: its later tap plus 0.25 ns,
                # or 0.5 ns more for a probe run again
                set tl [expr {max([lindex $hs $k], [lindex $hp $k] + $L)}]
                set extra [expr {[lsearch $redo $k] >= 0 ? 0.5e-9 : 0}]
                lappend probes [list $k $L [expr {$tl + 0.25e-9 + $extra}]]
            }
        }
        if {[llength $probes] == 0} break
        set rounds $round
        lassign [session $dir round$round $probes $offset $sdel $idle] res npts
        set sumoff 0
        set undecided {}
        foreach p $probes q $res {
            lassign $q k L b ok
            incr nprobe
            set sumoff [expr {$sumoff + [lindex $p 1] - $L}]
            set last($k) [lindex $p 1]
            if {!$ok} {
                # still deciding at the end of its probe: run it again, longer.
                # Still undecided 0.75 ns after its later tap (at ss and -40 C),
                # the lag sits inside the arbiter's grey zone, so the flip
                # point is taken there.
                if {[lsearch $redo $k] >= 0} {
                    set lo($k) [expr {$L - 0.02*$lsb}]
                    set hi($k) [expr {$L + 0.02*$lsb}]
                    set grey($k) 1
                    puts [format "arbiter %d undecided 0.75 ns after its later tap at %.2f ps: its flip point is taken there" $k [expr {$L*1e12}]]
                    continue
                }
                lappend undecided $k
                continue
            }
            set last($k) $L
            update_bracket $k $L $b $lsb $dir/round$round.log
        }
        set redo $undecided
        set offset [expr {$offset + $sumoff/[llength $probes]}]
        if {$round == 1} {
            foreach t {0 1} {
                set n 0; set m 0
                for {set k $t} {$k < $ntap} {incr k 2} {
                    if {$hi($k) < 1.0} { incr m }
                    if {$hi($k) < 1.0 || $lo($k) > -1.0} { incr n }
                }
                set ones($t) [expr {$n > 0 ? double($m)/$n : 0.5}]
            }
            puts [format "round 1: %.0f %% of the rising-tap and %.0f %% of the falling-tap arbiters read 1 at their prior" [expr {100*$ones(0)}] [expr {100*$ones(1)}]]
        }
    }
    set los {}; set his {}
    for {set k 0} {$k < $ntap} {incr k} {
        if {$lo($k) <= -1.0 || $hi($k) >= 1.0 || [lsearch $redo $k] >= 0} { sim::fail "arbiter $k not bracketed after 12 rounds ($dir)" }
        lappend los $lo($k); lappend his $hi($k)
    }
    return [dict create lo $los hi $his prior $prior lsb $lsb rounds $rounds probes $nprobe grey [array size grey]]
}

proc tdc::thresholds {dir {tm {}}} {
    if {$tm eq {}} { set tm [timing $dir] }
    set s [search $dir $tm]
    return [lmap a [dict get $s lo] b [dict get $s hi] {expr {($a + $b)/2*1e12}}]
}
