# loopdeck.tcl: the whole transistor loop's decks and the measurements on its waveforms.

if {[info commands sim::run] eq ""} {
    source [file join [file dirname [info script]] sim.tcl]
}
if {[info commands logic::compile] eq ""} {
    source [file join [file dirname [info script]] logic.tcl]
}
if {[info commands dco::near_lock] eq ""} {
    source [file join [file dirname [info script]] dco.tcl]
}

namespace eval loopdeck {
    variable cells {leeway_dco_core leeway_coil leeway_div2_cml leeway_div16_tspc
                    leeway_retime leeway_dither leeway_tdc leeway_bias leeway_outbuf}
    variable t_ref 8e-9
    variable t_edge0 1.01e-9     ;# REF edge 0 crosses vdd/2: 1 ns plus half its 20 ps rise
    variable tmax_ps 5           ;# 50 steps a DCO cycle at 4 GHz
    variable r_ref 50            ;# REF's source impedance, ohm
    variable f_target 4.0e9
    variable align_points 30000
    variable cal_points 8000
}

# ---------------------------------------------------------------------------
# Measurements on waveforms

# Columns of an ngspice wrdata file written with wr_singlescale and
# wr_vecnames: a dict from each name in `names` to its list of values.
proc loopdeck::read_table {path names} {
    if {![file readable $path]} { error "loopdeck: no waveform table $path" }
    set f [open $path]
    set head [gets $f]
    set cols [regexp -all -inline {\S+} $head]
    set index {}
    foreach n $names {
        set i [lsearch -exact $cols $n]
        if {$i < 0} { close $f; error "loopdeck: column '$n' not in $path (header: $head)" }
        lappend index $i
    }
    set out [dict create]
    foreach n $names { dict set out $n {} }
    set row 1
    while {[gets $f line] >= 0} {
        incr row
        set v [regexp -all -inline {\S+} $line]
        if {[llength $v] == 0} continue
        if {[llength $v] != [llength $cols]} {
            close $f
            error "loopdeck: row $row of $path has [llength $v] values, the header [llength $cols]"
        }
        foreach n $names i $index {
            set x [lindex $v $i]
            if {![string is double -strict $x]} {
                close $f
                error "loopdeck: '$x' in row $row of $path is not a number"
            }
            dict lappend out $n $x
        }
    }
    close $f
    if {$row < 3} { error "loopdeck: $path holds no rows" }
    return $out
}

# Times at which v crosses level, rising or falling, by linear interpolation
# between the simulator's points. The time list must increase.
proc loopdeck::crossings {ts vs level sense} {
    if {[llength $ts] != [llength $vs] || [llength $ts] < 2} {
        error "loopdeck::crossings: [llength $ts] times against [llength $vs] values"
    }
    if {$sense ni {rise fall}} { error "loopdeck::crossings: sense '$sense'" }
    set out {}
    set t0 [lindex $ts 0]
    set v0 [expr {[lindex $vs 0] - $level}]
    foreach t [lrange $ts 1 end] v [lrange $vs 1 end] {
        set v [expr {$v - $level}]
        if {$t < $t0} { error "loopdeck::crossings: time runs back at $t" }
        if {($sense eq "rise" && $v0 < 0 && $v >= 0) || ($sense eq "fall" && $v0 > 0 && $v <= 0)} {
            lappend out [expr {$t0 + ($t - $t0) * $v0 / ($v0 - $v)}]
        }
        set t0 $t
        set v0 $v
    }
    return $out
}

# Value of a waveform at time t (linear between points).
proc loopdeck::at {ts vs t} {
    set n [llength $ts]
    if {$n < 2 || $t < [lindex $ts 0] || $t > [lindex $ts end]} {
        error "loopdeck::at: $t s lies outside the waveform"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $ts $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set ta [lindex $ts $lo]
    set tb [lindex $ts $hi]
    set va [lindex $vs $lo]
    set vb [lindex $vs $hi]
    if {$tb == $ta} { return $vb }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

# DCO cycles in each REF cycle [edges(i), edges(i+1)): the tank's phase
# advance, phase counted in rising crossings and interpolated linearly in
# time between them. Counting the crossings inside each interval instead
# would flip between 31 and 33 whenever a crossing sits within the loop's
# few ps of jitter from a REF edge.
proc loopdeck::cycles {edges crossings} {
    if {[llength $edges] < 2} { error "loopdeck::cycles: fewer than two edges" }
    set out {}
    set prev {}
    foreach t $edges {
        if {$prev ne "" && $t <= $prev} { error "loopdeck::cycles: edges out of order at $t" }
        set i [lsearch -sorted -real -bisect $crossings $t]
        if {$i < 0 || $i >= [llength $crossings] - 1} {
            error "loopdeck::cycles: REF edge at $t s lies outside the tank's crossings"
        }
        set a [lindex $crossings $i]
        set b [lindex $crossings [expr {$i + 1}]]
        set phase [expr {$i + ($t - $a) / ($b - $a)}]
        if {$prev ne ""} { lappend out [expr {$phase - $prev_phase}] }
        set prev $t
        set prev_phase $phase
    }
    return $out
}

# The largest |count - n| over the cycles, each count rounded to whole cycles.
proc loopdeck::count_err {counts n} {
    if {[llength $counts] == 0} { error "loopdeck::count_err: no cycles" }
    set worst 0
    foreach c $counts {
        if {![string is double -strict $c]} { error "loopdeck::count_err: count '$c'" }
        set d [expr {abs(round($c) - $n)}]
        if {$d > $worst} { set worst $d }
    }
    return $worst
}

# Cycles whose FINE correction has the wrong sign for the sampled error.
# errors: e in TDC steps; corrections: FINE after the next edge less I
# before it, in LSB. A cycle is judged where |e| >= min_err, since a smaller
# error may round to no correction. Returns a dict: wrong, judged, cycles
# (the wrong ones, counted from 1).
proc loopdeck::wrong_sign {errors corrections min_err} {
    if {[llength $errors] != [llength $corrections] || [llength $errors] == 0} {
        error "loopdeck::wrong_sign: [llength $errors] errors against [llength $corrections] corrections"
    }
    set wrong 0
    set judged 0
    set which {}
    set k 0
    foreach e $errors c $corrections {
        incr k
        if {![string is double -strict $e] || ![string is double -strict $c]} {
            error "loopdeck::wrong_sign: cycle $k reads e '$e', correction '$c'"
        }
        if {abs($e) < $min_err} continue
        incr judged
        if {$e * $c <= 0} {
            incr wrong
            lappend which $k
        }
    }
    if {$judged == 0} { error "loopdeck::wrong_sign: no cycle has |e| >= $min_err" }
    return [dict create wrong $wrong judged $judged cycles $which]
}

# The model's lag response against the transistors', after a step: both
# lists are the change of the DIV_RT lag from its value at the step, ps, one
# a REF cycle. The step's size is the transistors' largest excursion over
# the span; the error is the largest difference over that size, percent.
# Returns a dict: err_pct, size_ps, worst_cycle (from 1).
proc loopdeck::step_err {trans model {min_size 2.0}} {
    if {[llength $trans] != [llength $model] || [llength $trans] == 0} {
        error "loopdeck::step_err: [llength $trans] transistor cycles against [llength $model] of the model"
    }
    set size 0.0
    foreach x $trans {
        if {![string is double -strict $x]} { error "loopdeck::step_err: lag '$x'" }
        if {abs($x) > $size} { set size [expr {abs($x)}] }
    }
    if {$size < $min_size} {
        error "loopdeck::step_err: the transistors' response peaks at $size ps, under $min_size ps: no step seen"
    }
    set worst 0.0
    set worst_k 0
    set k 0
    foreach a $trans b $model {
        incr k
        if {![string is double -strict $b]} { error "loopdeck::step_err: model lag '$b'" }
        set d [expr {abs($a - $b)}]
        if {$d > $worst} { set worst $d; set worst_k $k }
    }
    return [dict create err_pct [expr {100.0 * $worst / $size}] size_ps $size worst_cycle $worst_k]
}

# Fourier coefficient of the piecewise-linear waveform (ts, vs) at frequency
# f over [ta, tb], exact for the linear interpolant: {re im}, normalised so
# that a sine of amplitude A at f gives magnitude A/2.
proc loopdeck::fourier {ts vs f ta tb} {
    set w [expr {2 * acos(-1) * $f}]
    set re 0.0
    set im 0.0
    set n [llength $ts]
    set prev_t {}
    foreach t $ts v $vs {
        if {$t < $ta} { set prev_t $t; set prev_v $v; continue }
        if {$prev_t eq "" } { set prev_t $t; set prev_v $v; continue }
        set a $prev_t
        set va $prev_v
        set b $t
        set vb $v
        if {$a < $ta} {
            set va [expr {$va + ($vb - $va) * ($ta - $a) / ($b - $a)}]
            set a $ta
        }
        if {$b > $tb} {
            set vb [expr {$va + ($vb - $va) * ($tb - $a) / ($b - $a)}]
            set b $tb
        }
        set h [expr {$b - $a}]
        if {$h > 0} {
            # integral of (va + s (t - a)) exp(-j w t) over [a, b]
            set s [expr {($vb - $va) / $h}]
            set ca [expr {cos($w * $a)}]
            set sa [expr {-sin($w * $a)}]
            set cb [expr {cos($w * $b)}]
            set sb [expr {-sin($w * $b)}]
            # 1/(-j w) = j/w; 1/(-j w)^2 = -1/w^2
            set dre [expr {$cb - $ca}]
            set dim [expr {$sb - $sa}]
            set i1re [expr {-$dim / $w}]
            set i1im [expr {$dre / $w}]
            set i2re [expr {-$h * $sb / $w + $dre / ($w * $w)}]
            set i2im [expr {$h * $cb / $w + $dim / ($w * $w)}]
            set re [expr {$re + $va * $i1re + $s * $i2re}]
            set im [expr {$im + $va * $i1im + $s * $i2im}]
        }
        if {$t >= $tb} break
        set prev_t $t
        set prev_v $v
    }
    set span [expr {$tb - $ta}]
    return [list [expr {$re / $span}] [expr {$im / $span}]]
}

# Reference spur of the output over [ta, tb]: the larger of the two
# sidebands at f_c - f_ref and f_c + f_ref against the carrier f_c, dBc.
# The span should hold a whole number of REF cycles, so that carrier and
# sidebands fall on exact bins. Returns a dict: spur_dbc, lower_dbc, upper_dbc.
proc loopdeck::spur {ts vs f_c f_ref ta tb} {
    if {$tb <= $ta || $ta < [lindex $ts 0] || $tb > [lindex $ts end]} {
        error "loopdeck::spur: span $ta to $tb s lies outside the waveform"
    }
    set mag {}
    foreach f [list $f_c [expr {$f_c - $f_ref}] [expr {$f_c + $f_ref}]] {
        lassign [loopdeck::fourier $ts $vs $f $ta $tb] re im
        lappend mag [expr {hypot($re, $im)}]
    }
    lassign $mag c lo hi
    if {$c <= 0} { error "loopdeck::spur: no carrier at $f_c Hz" }
    set dlo [expr {20 * log10(max($lo, 1e-300) / $c)}]
    set dhi [expr {20 * log10(max($hi, 1e-300) / $c)}]
    return [dict create spur_dbc [expr {max($dlo, $dhi)}] lower_dbc $dlo upper_dbc $dhi]
}

# ---------------------------------------------------------------------------
# Decks

# The levels above the leaves (leeway_dco, leeway_pll) copied into the run
# folder once, so that every deck of a run sees the same files while others
# edit the tree. Returns the folder of the copies.
proc loopdeck::snapshot {dir} {
    set to [file join $dir above]
    file mkdir $to
    foreach f {leeway_dco.spice leeway_pll.spice} {
        file copy -force [sim::path spice/$f] [file join $to $f]
    }
    return $to
}

# The DCO's frequency at one code setting as the loop deck runs it: the
# real bias block feeds the DCO, and the CML ÷2 and the output buffer (into
# 100 fF) hang on the tank with their bias from it; en is high from the
# operating point and the tank is kicked 50 mV either side of vdd. Counted
# over the rising crossings from `settle` to tstop. header and netlist: the
# bench's own, so that every deck of a run sees the same cells. Returns a
# dict: f_hz, points.
proc loopdeck::dco_freq {dir header netlist tag codes tstop {settle 6e-9}} {
    variable tmax_ps
    set ncyc [expr {int(($tstop - $settle) * 3.2e9) - 1}]
    set d {}
    lappend d "* Leeway-clockgen: the DCO with the loop's bias and loads, codes $codes"
    lappend d ".include $header"
    lappend d ".include $netlist"
    lappend d ".include [file join $dir above leeway_dco.spice]"
    lappend d "vdd vdd 0 {vdd}"
    lappend d "ven en 0 {vdd}"
    lappend d [dco::code_sources $codes]
    lappend d "xbias vdd 0 ib_dco ib_ai ib_div ib_buf leeway_bias"
    lappend d "xdco [join $dco::ports] leeway_dco"
    lappend d "xdiv2 vdd 0 tp tn ck2p ck2n vdd ib_div leeway_div2_cml"
    lappend d "xbuf vdd 0 tp tn vdd ib_buf out leeway_outbuf"
    lappend d "cout out 0 100f"
    lappend d ".ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}"
    lappend d ".options method=trap"
    lappend d ".control"
    lappend d "tran ${tmax_ps}p $tstop 0 ${tmax_ps}p"
    lappend d "rusage all"
    lappend d "let vd = v(tp) - v(tn)"
    lappend d "meas tran ta when vd=0 rise=1 from=$settle"
    lappend d "meas tran tb when vd=0 rise=[expr {$ncyc + 1}] from=$settle"
    lappend d "let fosc = $ncyc/(tb - ta)"
    lappend d "print fosc"
    lappend d ".endc"
    lappend d ".end"
    set maxpts [expr {int(1.25 * $tstop / ($tmax_ps * 1e-12)) + 400}]
    set out [sim::run $dir dco_$tag.cir [join $d \n] $maxpts]
    set where "($dir/dco_$tag.log)"
    sim::value $out ta $where
    sim::value $out tb $where
    set f [sim::value $out fosc $where]
    if {$f < 1e9 || $f > 1e10} { sim::fail "dco_freq: $f Hz out of any sense $where" }
    return [dict create f_hz $f points [sim::points $out "$dir/dco_$tag.log"]]
}

# Near-lock codes: the search's three steps (successive approximation, MSB
# first, the later codes at mid-scale, FINE 128, GCB 0) on dco_freq, then
# KDCO from FINE 96 and 160 and the FINE that gives 4.0 GHz. The tank is
# still settling by about 150 ppm after the 6 ns that the search's runs
# allow, so the frequency that sets FINE is counted again from 22 to 30 ns.
# Returns a dict: aic cap aif fine gcb, f_hz (at FINE 128), kdco_hz, runs,
# points.
proc loopdeck::near_lock {dir header netlist {tstop 14e-9}} {
    variable f_target
    set seen [dict create]
    set points 0
    set run {{aic cap aif fine} {
        upvar 1 seen seen dir dir header header netlist netlist tstop tstop points points
        set key [list $aic $cap $aif $fine]
        if {![dict exists $seen $key]} {
            set r [loopdeck::dco_freq $dir $header $netlist nl_${aic}_${cap}_${aif}_$fine \
                [dict create aic $aic cap $cap aif $aif fine $fine gcb 0] $tstop]
            dict set seen $key [dict get $r f_hz]
            incr points [dict get $r points]
        }
        return [dict get $seen $key]
    }}
    set target $f_target

    # AIC and AIF: higher code, higher frequency; CAP: higher code, lower
    set aic 0
    foreach b {1 0} {
        set t [expr {$aic | (1 << $b)}]
        if {[apply $run $t 16 4 128] <= $target} { set aic $t }
    }
    set cap 0
    foreach b {4 3 2 1 0} {
        set t [expr {$cap | (1 << $b)}]
        if {[apply $run $aic $t 4 128] >= $target} { set cap $t }
    }
    set aif 0
    foreach b {2 1 0} {
        set t [expr {$aif | (1 << $b)}]
        if {[apply $run $aic $cap $t 128] <= $target} { set aif $t }
    }

    # the nearer of AIF and AIF + 1 among those measured
    set best {}
    foreach a [list $aif [expr {$aif + 1}]] {
        set key [list $aic $cap $a 128]
        if {[dict exists $seen $key]} {
            set e [expr {abs([dict get $seen $key] - $target)}]
            if {$best eq "" || $e < [lindex $best 1]} { set best [list $a $e] }
        }
    }
    if {$best eq ""} {
        apply $run $aic $cap $aif 128
        set best [list $aif 0]
    }
    set aif [lindex $best 0]
    set r [loopdeck::dco_freq $dir $header $netlist nl_${aic}_${cap}_${aif}_128_settled \
        [dict create aic $aic cap $cap aif $aif fine 128 gcb 0] 30e-9 22e-9]
    set f128 [dict get $r f_hz]
    incr points [dict get $r points]

    set flo [apply $run $aic $cap $aif 96]
    set fhi [apply $run $aic $cap $aif 160]
    set kdco [expr {($fhi - $flo) / 64.0}]
    if {$kdco <= 0} { sim::fail "near_lock: KDCO $kdco Hz/LSB is not positive (codes $aic $cap $aif, $dir)" }
    set fine [expr {int(round(128 + ($target - $f128) / $kdco))}]
    if {$fine < 0 || $fine > 255} {
        sim::fail "near_lock: FINE $fine needed for [expr {$target / 1e9}] GHz is outside 0 to 255 (codes $aic $cap $aif, $dir)"
    }
    return [dict create aic $aic cap $cap aif $aif fine $fine gcb 0 f_hz $f128 kdco_hz $kdco \
        runs [expr {[dict size $seen] + 1}] points $points]
}

# The logic's output delay in the deck (d_cosim's `delay`), s: 1 ns, as in
# the model bench (model::out_delay says why not the logic's 0.49 ns).
proc loopdeck::out_delay {} {
    return 1e-9
}

# REF as a PWL with 20 ps edges and 50 % duty up to tstop. Every rising edge
# from number `from` on (and the falling edge after it) comes `shift` s late.
proc loopdeck::ref_pwl {tstop {from -1} {shift 0}} {
    variable t_ref
    set p {0 0}
    for {set k 0} {1e-9 + $k * $t_ref < $tstop} {incr k} {
        set t [expr {1e-9 + $k * $t_ref + ($from >= 0 && $k >= $from ? $shift : 0)}]
        lappend p [format %.6e $t] 0 [format %.6e [expr {$t + 20e-12}]] "\{vdd\}"
        lappend p [format %.6e [expr {$t + 4e-9 - 20e-12}]] "\{vdd\}" [format %.6e [expr {$t + 4e-9}]] 0
    }
    return "pwl([join $p])"
}

# Register bus sources: idle at address `addr` with we low; each write
# {edge register value} is set up 4 ns before REF edge `edge` (at the
# falling edge before it) and taken away 4 ns after.
proc loopdeck::bus {addr writes} {
    variable t_ref
    set levels [dict create we {} addr {} wdata {}]
    set lines {}
    set bits [dict create we 1 addr 5 wdata 16]
    dict for {name width} $bits {
        for {set i 0} {$i < $width} {incr i} {
            switch $name {
                we    { set idle 0 }
                addr  { set idle [expr {($addr >> $i) & 1}] }
                wdata { set idle 0 }
            }
            set node [expr {$name eq "we" ? "we" : "$name$i"}]
            set p [list 0 [expr {$idle ? "\{vdd\}" : 0}]]
            foreach w $writes {
                lassign $w edge reg value
                switch $name {
                    we    { set on 1 }
                    addr  { set on [expr {($reg >> $i) & 1}] }
                    wdata { set on [expr {($value >> $i) & 1}] }
                }
                set ta [expr {1e-9 + $edge * $t_ref - 4e-9}]
                set tb [expr {1e-9 + $edge * $t_ref + 4e-9}]
                set von [expr {$on ? "\{vdd\}" : 0}]
                set vidle [expr {$idle ? "\{vdd\}" : 0}]
                lappend p [format %.6e $ta] $vidle [format %.6e [expr {$ta + 50e-12}]] $von \
                          [format %.6e $tb] $von [format %.6e [expr {$tb + 50e-12}]] $vidle
            }
            lappend lines "v$node $node 0 pwl([join $p])"
        }
    }
    return $lines
}

# The whole deck. presets: the logic's parameters; tstop in s; extra:
# .control lines after the transient; pll: the file that defines leeway_pll;
# opts: ref_from/ref_shift (a REF phase step), addr (idle address), writes.
proc loopdeck::deck {dir header netlist presets tstop extra pll {opts {}}} {
    variable tmax_ps
    variable r_ref
    set o [dict merge [dict create ref_from -1 ref_shift 0 addr 0 writes {}] $opts]
    set vvp [logic::compile $dir $presets]
    set d {}
    lappend d "* Leeway-clockgen: the whole transistor loop"
    lappend d ".include $header"
    lappend d ".include $netlist"
    lappend d ".include [file join [file dirname $pll] leeway_dco.spice]"
    lappend d ".include $pll"
    lappend d "* supply, REF 125 MHz through its source impedance, reset released after REF edge 0"
    lappend d "vdd vdd 0 {vdd}"
    lappend d "vref ref_src 0 [loopdeck::ref_pwl $tstop [dict get $o ref_from] [dict get $o ref_shift]]"
    lappend d "rref ref_src ref $r_ref"
    lappend d "vrst rst_n 0 pwl(0 0 5n 0 5.02n {vdd})"
    lappend d "vstandby standby 0 0"
    lappend d "* register bus"
    foreach l [loopdeck::bus [dict get $o addr] [dict get $o writes]] { lappend d $l }
    set addr {}
    for {set i 0} {$i < 5} {incr i} { lappend addr addr$i }
    set wdata {}
    for {set i 0} {$i < 16} {incr i} { lappend wdata wdata$i }
    set rdata {}
    for {set i 0} {$i < 16} {incr i} { lappend rdata rdata$i }
    lappend d "xpll vdd 0 ref rst_n standby we [join $addr] [join $wdata] [join $rdata] lock lol sfail cdone out leeway_pll"
    lappend d "* the link's forwarding driver"
    lappend d "cload out 0 100f"
    lappend d ".model leeway_logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=[format %.4g [loopdeck::out_delay]]"
    lappend d ".control"
    lappend d "tran 1p $tstop 0 ${tmax_ps}p"
    lappend d "rusage all"
    foreach l $extra { lappend d $l }
    lappend d ".endc"
    lappend d ".end"
    return [join $d \n]
}

# The TDC's entry as a subcircuit of its own (leeway_tdc_entry: en, start,
# stop and rst, no outputs): the leeway_tdc of the netlist with its first
# `keep` stage pairs and none after, its outputs left as inner nodes. Start
# and stop then drive the same gates in the same states as in the whole TDC,
# at a small part of its cost: a fixed load in their place put the first
# DIV_RT edge 7 to 10 ps late at fast. Fails if the netlist has no
# leeway_tdc built of leeway_tdc_pair stages (a flat extracted TDC).
proc loopdeck::tdc_entry {netlist {keep 2}} {
    set f [open $netlist]
    set raw [split [read $f] \n]
    close $f
    set lines {}
    foreach l $raw {
        if {[string match "+*" $l] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}
    set inside 0
    set found 0
    set pairs 0
    foreach l $lines {
        set words [regexp -all -inline {[^\s;]+} [lindex [split $l ";"] 0]]
        if {!$inside} {
            if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq "leeway_tdc"} {
                set ports [lrange $words 2 7]
                if {$ports ne {vdd vss en start stop rst}} {
                    sim::fail "tdc_entry: leeway_tdc's first ports are '$ports', not vdd vss en start stop rst ($netlist)"
                }
                set inside 1
                set found 1
                lappend out ".subckt leeway_tdc_entry vdd vss en start stop rst"
            }
            continue
        }
        if {[string tolower [lindex $words 0]] eq ".ends"} {
            lappend out ".ends leeway_tdc_entry"
            break
        }
        if {[string match -nocase "x*" [lindex $words 0]] && "leeway_tdc_pair" in $words} {
            incr pairs
            if {$pairs > $keep} continue
        }
        lappend out $l
    }
    if {!$found} { sim::fail "tdc_entry: no leeway_tdc subcircuit in $netlist" }
    if {$pairs <= $keep} {
        sim::fail "tdc_entry: leeway_tdc in $netlist has $pairs leeway_tdc_pair stages, no more than the $keep kept"
    }
    return $out
}

# leeway_pll with its TDC stood in for by the TDC's entry (loopdeck::tdc_entry)
# and its 32 outputs held low, written into the run folder. The logic reads
# no TDC output before the release. Fails if the instance is not found.
proc loopdeck::align_pll {dir netlist} {
    set f [open [file join $dir above leeway_pll.spice]]
    set lines [split [read $f] \n]
    close $f
    set out [loopdeck::tdc_entry $netlist]
    set inst {}
    set in_tdc 0
    foreach l $lines {
        if {[regexp {^xtdc\s} $l]} { set inst $l; set in_tdc 1; continue }
        if {$in_tdc && [string match "+*" $l]} { append inst " [string range $l 1 end]"; continue }
        if {$in_tdc} {
            set in_tdc 0
            set nodes [regexp -all -inline {\S+} $inst]
            lassign [lrange $nodes 1 6] vdd vss en start stop rst
            set qs [lrange $nodes 7 end-1]
            if {[llength $qs] != 32} { sim::fail "align_pll: the TDC instance has [llength $qs] outputs, not 32" }
            lappend out "* alignment run: the TDC's entry alone, its outputs held low"
            lappend out "xtdc $vdd $vss $en $start $stop $rst leeway_tdc_entry"
            foreach q $qs { lappend out "v$q $q $vss 0" }
        }
        lappend out $l
    }
    if {$inst eq ""} { sim::fail "align_pll: no xtdc instance in leeway_pll ($dir)" }
    set p [file join $dir above leeway_pll_align.spice]
    set f [open $p w]
    puts $f [join $out \n]
    close $f
    return $p
}

# The first DIV_RT rise after the release, from the alignment deck stopped
# just after it. Returns a dict: lag_ps (behind the nearest REF edge), points.
proc loopdeck::first_lag {dir header netlist tag presets} {
    variable t_ref
    variable t_edge0
    variable align_points
    set vdd [sim::vdd]
    set k0 [logic::release_edge $presets]
    set t_rel [expr {$t_edge0 + $k0 * $t_ref}]
    # the first rise comes within one REF cycle and the ÷16's count of it
    set tstop [expr {$t_rel + $t_ref + 1.5e-9}]
    set extra [list \
        "meas tran t_first when v(xpll.div_rt)=[expr {$vdd/2}] rise=1 from=$t_rel"]
    set deck [loopdeck::deck $dir $header $netlist $presets $tstop $extra [loopdeck::align_pll $dir $netlist]]
    set out [sim::run $dir $tag.cir $deck $align_points]
    set t [sim::value $out t_first "($dir/$tag.log)"]
    set n [expr {round(($t - $t_edge0) / $t_ref)}]
    return [dict create lag_ps [expr {($t - ($t_edge0 + $n * $t_ref)) * 1e12}] \
        points [sim::points $out "$dir/$tag.log"]]
}

# pre and psel that move a first edge at lag0 (ps, pre 0, psel 0) nearest to
# target. Each Johnson step of the preset brings the first edge 500 ps (one
# CK2 cycle) earlier; psel high makes it 250 ps later. An advance of `half`
# 250 ps steps is m Johnson steps less psel: half = 2 m - psel.
# Returns {pre psel predicted_lag_ps}.
proc loopdeck::align {lag0 target} {
    set half [expr {round(($lag0 - $target) / 250.0)}]
    set half [expr {(($half % 32) + 32) % 32}]
    set psel [expr {$half % 2}]
    set pre [logic::johnson [expr {($half + $psel) / 2}]]
    set lag [expr {$lag0 - $half * 250.0}]
    while {$lag < -4000} { set lag [expr {$lag + 8000}] }
    while {$lag >= 4000} { set lag [expr {$lag - 8000}] }
    return [list $pre $psel $lag]
}

# The dither and the TDC alone at the corner, fed as in the loop (REF through
# its source impedance, rst from the logic's timing, stop from two
# inverters), for the alignment target: eight pairs, d = 0 and d = 7 in turn,
# stop 20 to 335 ps behind REF (plus the inverters' delay). Returns a dict: t0_ps
# (start delay at d = 0), dstep_ps (dither step), step_ps (TDC step, the
# fitted slope), mid_ps (lag behind the start at code 15.5), codes, lags_ps,
# points.
proc loopdeck::tdc_line {dir header netlist} {
    variable t_ref
    variable r_ref
    variable cal_points
    set vdd [sim::vdd]
    set npair 8
    set dly [loopdeck::out_delay]
    set tstop [expr {1e-9 + ($npair + 1) * $t_ref}]
    set rst [list 0 $vdd]
    set ds {0 0}
    set stop [list 0 0]
    for {set k 1} {$k <= $npair} {incr k} {
        set tr [expr {1e-9 + $k * $t_ref}]
        # rst low from REF rise + the logic's delay to REF fall + that delay
        lappend rst [expr {$tr + $dly}] $vdd [expr {$tr + $dly + 50e-12}] 0 \
                    [expr {$tr + 4e-9 + $dly}] 0 [expr {$tr + 4e-9 + $dly + 50e-12}] $vdd
        # d for edge k is set after edge k - 1
        set dv [expr {$k % 2 ? 0 : $vdd}]
        set tp [expr {$tr - $t_ref + $dly}]
        lappend ds $tp [lindex $ds end] [expr {$tp + 50e-12}] $dv
        # stop rises 20 + 45 (k - 1) ps after REF, falls 4 ns later
        set ts [expr {$tr + (20 + 45 * ($k - 1)) * 1e-12}]
        lappend stop $ts 0 [expr {$ts + 30e-12}] $vdd [expr {$ts + 4e-9}] $vdd [expr {$ts + 4e-9 + 30e-12}] 0
    }
    set qs {}
    for {set i 0} {$i < 32} {incr i} { lappend qs q$i }
    set d {}
    lappend d "* Leeway-clockgen: dither and TDC, the alignment target"
    lappend d ".include $header"
    lappend d ".include $netlist"
    lappend d "vdd vdd 0 {vdd}"
    lappend d "ven en 0 {vdd}"
    lappend d "vref ref_src 0 [loopdeck::ref_pwl $tstop]"
    lappend d "rref ref_src ref $r_ref"
    lappend d "vrst rst 0 pwl([join $rst])"
    lappend d "vd d 0 pwl([join $ds])"
    lappend d "vstop stop_src 0 pwl([join $stop])"
    lappend d "* stop through two inverters, as a flop's output would reach it"
    lappend d "xs1n stopm stop_src 0 0 sg13_lv_nmos w=1u l=0.13u"
    lappend d "xs1p stopm stop_src vdd vdd sg13_lv_pmos w=2u l=0.13u"
    lappend d "xs2n stopx stopm 0 0 sg13_lv_nmos w=1u l=0.13u"
    lappend d "xs2p stopx stopm vdd vdd sg13_lv_pmos w=2u l=0.13u"
    lappend d "rstop stopx stop 100"
    lappend d "xdither vdd 0 en ref d d d start leeway_dither"
    lappend d "xtdc vdd 0 en start stop rst [join $qs] leeway_tdc"
    lappend d ".options method=trap"
    lappend d ".control"
    lappend d "tran 1p $tstop 0 20p"
    lappend d "rusage all"
    set terms [lmap q $qs {string cat "v($q)"}]
    lappend d "let codev = ([join $terms +])/$vdd"
    lappend d "let k = 1"
    lappend d "while k <= $npair"
    lappend d "  meas tran tref when v(ref)=[expr {$vdd / 2}] rise=\$&k from=1.5n"
    lappend d "  meas tran tstart when v(start)=[expr {$vdd / 2}] rise=\$&k from=1.5n"
    lappend d "  meas tran tstop when v(stop)=[expr {$vdd / 2}] rise=\$&k from=1.5n"
    lappend d "  let tk = 1e-9 + k * $t_ref + 4e-9 - 20e-12"
    lappend d "  meas tran code find codev at=\$&tk"
    lappend d "  let k = k + 1"
    lappend d "end"
    lappend d ".endc"
    lappend d ".end"
    set out [sim::run $dir tdc_line.cir [join $d \n] $cal_points]
    set where "($dir/tdc_line.log)"
    set cols [dict create tref {} tstart {} tstop {} code {}]
    foreach line [split $out \n] {
        if {[regexp {^\s*(tref|tstart|tstop|code)\s*=\s*(\S+)} $line -> n v]} { dict lappend cols $n $v }
    }
    dict for {n vs} $cols {
        if {[llength $vs] != $npair} { sim::fail "tdc_line: [llength $vs] values of $n, not $npair $where" }
    }
    set d0 {}
    set d7 {}
    set fit {}
    set codes {}
    set lags {}
    for {set k 0} {$k < $npair} {incr k} {
        set delay [expr {([lindex [dict get $cols tstart] $k] - [lindex [dict get $cols tref] $k]) * 1e12}]
        if {$k % 2 == 0} { lappend d0 $delay } else { lappend d7 $delay }
        set lag [expr {([lindex [dict get $cols tstop] $k] - [lindex [dict get $cols tstart] $k]) * 1e12}]
        set c [lindex [dict get $cols code] $k]
        if {abs($c - round($c)) > 0.05} { sim::fail "tdc_line: code $c of pair [expr {$k + 1}] is not settled $where" }
        set c [expr {int(round($c))}]
        lappend codes $c
        lappend lags $lag
        if {$c >= 1 && $c <= 31} { lappend fit $lag $c }
    }
    if {[llength $fit] < 6} { sim::fail "tdc_line: [expr {[llength $fit] / 2}] pairs inside the TDC's range, fewer than 3 $where" }
    lassign [loopdeck::line_fit $fit] a b
    if {$b <= 0} { sim::fail "tdc_line: the code falls with the lag $where" }
    set t0 [expr {[tcl::mathop::+ {*}$d0] / [llength $d0]}]
    set t7 [expr {[tcl::mathop::+ {*}$d7] / [llength $d7]}]
    return [dict create t0_ps $t0 dstep_ps [expr {($t7 - $t0) / 7.0}] step_ps [expr {1.0 / $b}] \
        mid_ps [expr {(15.5 - $a) / $b}] codes $codes lags_ps $lags \
        points [sim::points $out "$dir/tdc_line.log"]]
}

# Least-squares line y = a + b x through the pairs {x y x y ...}: {a b}.
proc loopdeck::line_fit {xy} {
    set n 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $xy {
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set den [expr {$n * $sxx - $sx * $sx}]
    if {$n < 2 || $den == 0} { error "loopdeck::line_fit: $n points, no line" }
    set b [expr {($n * $sxy - $sx * $sy) / $den}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}
