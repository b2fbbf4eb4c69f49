# loop.tcl: the whole Leeway-clockgen loop as transistors, from near lock, at
# the corner signoff gives (the rows bind it at tt). Bench `loop`, rows
# loop_lock_freq, loop_lock_phase and power (and the stretch row duty).
#
# Procedure (architecture: Benches and rows; Lock criterion):
# 1. Near-lock codes: a short transistor DCO sweep in this run (benches share no
#    results and keep no cache), with the real ÷2, output buffer and bias on
#    the tank, at the loop's own time step: AIC, CAP, AIF with FINE near
#    mid-code nearest 4.0 GHz, then the FINE code that gives 4.0 GHz
#    (dco::near_lock). These become the logic's presets.
# 2. Alignment: the first DIV_RT edge after the divider's release must fall
#    inside the TDC's range (the architecture's wake sequence does this with
#    the stored pre and psel; the search that finds them comes with the next
#    issue). A first run of the deck, stopped after that edge, gives its lag
#    with pre = 0 and psel = 0; pre (Johnson state, 500 ps a step) and psel
#    (250 ps) are chosen to bring it to the TDC's mid-range. The DCO starts the
#    same way in both runs (same codes, same blocks on the tank and the bias),
#    so the landing carries over; the loop run reports where the first edge
#    really fell (x at cycle 1). In this run the TDC is stood in for by the
#    load of its stop input, with its outputs low: before the release the
#    logic reads no TDC output, the TDC is 59 % of the deck's transistors, and
#    the run costs 40 % of the whole deck's.
#    The same run reports the DCO's frequency over the last 29 cycles before
#    the release (at tt about 20 MHz under its settled value: the DCO, started
#    from en without a kick, is still settling then; the loop absorbs that in
#    its first cycles, and the run's FINE record shows it).
# 3. The loop: the whole deck for `cycles` REF cycles after the release, trap,
#    at most 5 ps a step (50 steps a DCO cycle), at most 150,000 time points.
#    Measured: x_k = t(DIV_RT rise k) - t(REF rise k) for every cycle; FINE at
#    every REF edge; supply power over the judged span; output duty cycle.
# 4. Lock (benches/lib/lock.tcl) judged over cycles 24 to 40 (cycle 1: the
#    first DIV_RT edge after the release): the 16-cycle mean frequency error,
#    the worst per-cycle edge error from the final mean.
# Prints freq_err_ppm, phase_err_ps, power_mw, duty_pct and the codes found.
# Power is the transistor blocks' from vdd; the logic's comes from its flow.

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib lock.tcl]
source [file join [file dirname [info script]] lib logic.tcl]
source [file join [file dirname [info script]] lib dco.tcl]

set CELLS {leeway_dco_core leeway_coil leeway_div2_cml leeway_div16_tspc
           leeway_retime leeway_tdc leeway_bias leeway_outbuf}
set T_REF      8e-9
set T_EDGE0    1.01e-9   ;# REF crosses vdd/2 at 1 ns + half its 20 ps rise
set TMAX_PS    5         ;# 50 steps a DCO cycle at 4 GHz
set CYCLES     40        ;# REF cycles after the release (the issue: at least 40)
# LOOP_CYCLES: a shorter run while developing the bench (its figures then fail
# lock::judge, which needs 40 cycles); never set in the sign-off.
if {[info exists ::env(LOOP_CYCLES)]} { set CYCLES $::env(LOOP_CYCLES) }
set JUDGE_FROM 24        ;# lock judged from this cycle (counted from 1) to the end
set MAXPOINTS  150000    ;# the loop transient's cost, by count
set PRE_POINTS 30000     ;# each alignment run's cost
set F_TARGET   4.0e9
set TDC_MID_PS 192       ;# lag at mid-range, code 15.5: 16 steps of 12 ps (typical)
set NL_TSTOP   20e-9     ;# each near-lock DCO transient: 6 ns settling, ~55 cycles counted

# the sign-off's longest run: normal priority (benches/lib/sim.tcl, sim::nice)
set sim::nice 0
set dir [sim::rundir loop]
set header  [sim::header $dir]
set netlist [sim::netlist $dir $CELLS]
set vdd [sim::vdd]

# ---------------------------------------------------------------------------
# 1. near-lock codes from the transistor DCO with its real loads
set loads [list \
    "* the real loads of the tank: CML ÷2, output buffer (into 100 fF), bias" \
    "xlb vdd 0 lib_dco lib_ai lib_div lib_buf leeway_bias" \
    "xld2 vdd 0 tp tn lck2p lck2n vdd lib_div leeway_div2_cml" \
    "xlbf vdd 0 tp tn vdd lib_buf lout leeway_outbuf" \
    "clout lout 0 100f"]
set dco::step [expr {$TMAX_PS * 1e-12}]
set nl [dco::near_lock $dir $F_TARGET [join $loads \n] $NL_TSTOP]
set kdco [dict get $nl kdco_hz]
puts "near_lock: aic [dict get $nl aic] cap [dict get $nl cap] aif [dict get $nl aif] fine [dict get $nl fine] gcb [dict get $nl gcb], f [format %.6f [expr {[dict get $nl f_hz]/1e9}]] GHz, KDCO [format %.1f [expr {$kdco/1e3}]] kHz/LSB"

# ---------------------------------------------------------------------------
# The whole deck. presets: the logic's parameters; tstop in s; extra: .control lines.
# pll: the file that defines leeway_pll (the project's, or align_pll's).
proc loop_deck {dir presets tstop extra pll} {
    global header netlist T_EDGE0 TMAX_PS
    set vvp [logic::compile $dir $presets]
    set d {}
    lappend d "* Leeway-clockgen: the whole transistor loop (benches/loop.tcl)"
    lappend d ".include $header"
    lappend d ".include $netlist"
    lappend d ".include [sim::path spice/leeway_dco.spice]"
    lappend d ".include $pll"
    lappend d "* supply, REF 125 MHz (20 ps edges), reset released after REF edge 0"
    lappend d "vdd vdd 0 {vdd}"
    lappend d "vref ref 0 pulse(0 {vdd} 1n 20p 20p 3.98n 8n)"
    lappend d "vrst rst_n 0 pwl(0 0 5n 0 5.02n {vdd})"
    lappend d "vlo lo 0 0"
    set bus {}
    for {set i 0} {$i < 21} {incr i} { lappend bus lo }           ;# addr, wdata: idle
    set rd {}
    for {set i 0} {$i < 16} {incr i} { lappend rd rdata$i }
    lappend d "xpll vdd 0 ref rst_n lo lo [join $bus] [join $rd] lock lol sfail cdone out leeway_pll"
    lappend d "* the link's forwarding driver"
    lappend d "cload out 0 100f"
    lappend d ".model leeway_logic_model d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
    lappend d ".control"
    lappend d "tran 1p $tstop 0 ${TMAX_PS}p"
    lappend d "rusage all"
    foreach l $extra { lappend d $l }
    lappend d ".endc"
    lappend d ".end"
    return [join $d \n]
}

# leeway_pll for the alignment run, written into the run folder: the
# project's leeway_pll with its TDC instance replaced by the load of the TDC's
# stop input (the stop gate's 3 um NMOS and PMOS gates, ~10 fF, and the entry
# wire) and its 32 outputs held low. Fails if the instance is not found.
proc align_pll {dir} {
    set f [open [sim::path spice/leeway_pll.spice]]
    set lines [split [read $f] \n]
    close $f
    set out {}
    set in_tdc 0
    set found 0
    foreach l $lines {
        if {[regexp {^xtdc\s} $l]} { set in_tdc 1; set found 1; continue }
        if {$in_tdc && [string match "+*" $l]} continue
        if {$in_tdc} {
            set in_tdc 0
            lappend out "* alignment run: the TDC stood in for by its stop input's load, outputs low"
            lappend out "cstop_tdc div_rt vss 12f"
            for {set i 0} {$i < 32} {incr i} { lappend out "vq$i q$i vss 0" }
        }
        lappend out $l
    }
    if {!$found} { sim::fail "align_pll: no xtdc instance in spice/leeway_pll.spice" }
    set p [file join $dir leeway_pll_align.spice]
    set f [open $p w]
    puts $f [join $out \n]
    close $f
    return $p
}

# From a run of the alignment deck stopped just after the first DIV_RT rise
# after the release: that rise's lag behind the nearest REF edge (ps), and the
# DCO's frequency (Hz) over 29 cycles ending 0.3 ns or more before the release.
proc first_lag {dir tag presets} {
    global T_REF T_EDGE0 PRE_POINTS vdd
    set k0 [logic::release_edge $presets]
    set t_rel [expr {$T_EDGE0 + $k0 * $T_REF}]
    # the first rise after the release comes within one REF cycle and the
    # ÷16's count (8 ns) of it
    set tstop [expr {$t_rel + $T_REF + 1.5e-9}]
    set t_f0 [expr {$t_rel - 8e-9}]
    set extra [list \
        "meas tran t_first when v(xpll.div_rt)=[expr {$vdd/2}] rise=1 from=$t_rel" \
        "meas tran tz_a when v(xpll.tp)=v(xpll.tn) rise=1 from=$t_f0" \
        "meas tran tz_b when v(xpll.tp)=v(xpll.tn) rise=30 from=$t_f0"]
    set out [sim::run $dir $tag.cir [loop_deck $dir $presets $tstop $extra [align_pll $dir]] $PRE_POINTS]
    set where "($dir/$tag.log)"
    set t [sim::value $out t_first $where]
    set ta [sim::value $out tz_a $where]
    set tb [sim::value $out tz_b $where]
    if {$tb > $t_rel - 0.3e-9} { sim::fail "the DCO's 29 cycles end [expr {($tb - $t_rel)*1e9}] ns after the release $where" }
    set n [expr {round(($t - $T_EDGE0) / $T_REF)}]
    return [list [expr {($t - ($T_EDGE0 + $n * $T_REF)) * 1e12}] [expr {29.0 / ($tb - $ta)}]]
}

# ---------------------------------------------------------------------------
# 2. alignment
set presets [dict create P_AIC [dict get $nl aic] P_CAP [dict get $nl cap] \
    P_AIF [dict get $nl aif] P_GCB [dict get $nl gcb] P_FINE [dict get $nl fine] P_S 0 \
    P_PRE 0 P_PSEL 0 P_HOLD 8 P_ACQ 24 P_BIAS_LEN 1 P_DCO_LEN 3]
set target_ps $TDC_MID_PS
lassign [first_lag $dir align0 $presets] lag0 f_rel
puts "alignment run: DCO [format %.6f [expr {$f_rel/1e9}]] GHz over the 29 cycles before the release"
# Each Johnson step of the preset starts the count one CK2 cycle (500 ps) further
# on, so the first edge comes 500 ps earlier; psel high (the falling ck2c edge)
# makes it 250 ps later. An advance of `half` 250 ps steps is m Johnson steps
# less psel: half = 2 m - psel.
set need [expr {$target_ps - $lag0}]
set half [expr {round(-$need / 250.0)}]
set half [expr {(($half % 32) + 32) % 32}]
set psel [expr {$half % 2}]
dict set presets P_PRE [logic::johnson [expr {($half + $psel) / 2}]]
dict set presets P_PSEL $psel
set lag1 [expr {$lag0 - $half * 250.0}]
while {$lag1 < -4000} { set lag1 [expr {$lag1 + 8000}] }
while {$lag1 >= 4000} { set lag1 [expr {$lag1 - 8000}] }
puts "alignment: lag [format %.1f $lag0] ps with pre 0, psel 0; target [format %.1f $target_ps] ps; pre [dict get $presets P_PRE] psel [dict get $presets P_PSEL], predicted [format %.1f $lag1] ps"

# ---------------------------------------------------------------------------
# 3. the loop
set k0 [logic::release_edge $presets]
set t_rel [expr {$T_EDGE0 + $k0 * $T_REF}]
set tstop [expr {$t_rel + ($CYCLES + 0.5) * $T_REF}]
set half_vdd [expr {$vdd / 2}]
set t_from [expr {$t_rel + $JUDGE_FROM * $T_REF}]
set ctl {}
lappend ctl "* DIV_RT rises after the release, one a REF cycle"
lappend ctl "let k = 1"
lappend ctl "while k <= $CYCLES"
lappend ctl "  meas tran tdiv when v(xpll.div_rt)=$half_vdd rise=\$&k from=$t_rel"
lappend ctl "  let k = k + 1"
lappend ctl "end"
lappend ctl "* FINE set at each REF edge, from the logic's code levels, read 2 ns after the edge"
lappend ctl "* (the logic's outputs reach the deck 1 ns after the edge: d_cosim's output delay)"
set terms {}
for {set i 0} {$i < 4} {incr i} { lappend terms "[expr {1 << $i}]*v(xpll.fb$i)" }
for {set i 0} {$i < 15} {incr i} { lappend terms "16*v(xpll.fu$i)" }
lappend ctl "let finev = ([join $terms +])/$vdd"
lappend ctl "* the waveforms the figures come from, for a second look (not committed)"
lappend ctl "write [file join $dir loop.raw] v(xpll.div_rt) finev v(out) i(vdd) v(ref)"
lappend ctl "let k = 0"
lappend ctl "while k <= $CYCLES"
lappend ctl "  let tk = $t_rel + k * $T_REF + 2e-9"
lappend ctl "  meas tran fine find finev at=\$&tk"
lappend ctl "  let k = k + 1"
lappend ctl "end"
lappend ctl "* supply power over the judged span, mW"
lappend ctl "meas tran ivdd avg i(vdd) from=$t_from to=$tstop"
lappend ctl "let p_mw = -ivdd*$vdd*1e3"
lappend ctl "print p_mw"
lappend ctl "* output duty cycle into 100 fF: 21 rising and 21 falling crossings after the span's start"
lappend ctl "let k = 1"
lappend ctl "while k <= 21"
lappend ctl "  meas tran trise when v(out)=$half_vdd rise=\$&k from=$t_from"
lappend ctl "  meas tran tfall when v(out)=$half_vdd fall=\$&k from=$t_from"
lappend ctl "  let k = k + 1"
lappend ctl "end"
set out [sim::run $dir loop.cir [loop_deck $dir $presets $tstop $ctl [sim::path spice/leeway_pll.spice]] $MAXPOINTS]
puts "time_points = [sim::points $out $dir/loop.log]"

set tdiv {}
set fine {}
set trise {}
set tfall {}
foreach line [split $out \n] {
    if {[regexp {^\s*tdiv\s*=\s*(\S+)} $line -> v]} { lappend tdiv $v }
    if {[regexp {^\s*fine\s*=\s*(\S+)} $line -> v]} { lappend fine $v }
    if {[regexp {^\s*trise\s*=\s*(\S+)} $line -> v]} { lappend trise $v }
    if {[regexp {^\s*tfall\s*=\s*(\S+)} $line -> v]} { lappend tfall $v }
}
if {[llength $tdiv] != $CYCLES} { sim::fail "[llength $tdiv] DIV_RT edges of $CYCLES ($dir/loop.log)" }
if {[llength $fine] != $CYCLES + 1} { sim::fail "[llength $fine] FINE samples of [expr {$CYCLES + 1}] ($dir/loop.log)" }
if {[llength $trise] != 21 || [llength $tfall] != 21} { sim::fail "output edges missing ($dir/loop.log)" }

# x_k: lag of DIV_RT rise k behind its nearest REF edge
set xs {}
foreach t $tdiv {
    set n [expr {round(($t - $T_EDGE0) / $T_REF)}]
    lappend xs [expr {($t - ($T_EDGE0 + $n * $T_REF)) * 1e12}]
}
set j [lock::judge $xs [expr {$JUDGE_FROM - 1}]]
set p_mw [sim::value $out p_mw "($dir/loop.log)"]

# duty: high time over period, mean over 20 periods (each rise with the first
# fall after it)
if {[lindex $tfall 0] < [lindex $trise 0]} { set tfall [lrange $tfall 1 end] }
set dsum 0.0
for {set i 0} {$i < 20} {incr i} {
    set hi [expr {[lindex $tfall $i] - [lindex $trise $i]}]
    set per [expr {[lindex $trise [expr {$i + 1}]] - [lindex $trise $i]}]
    set dsum [expr {$dsum + $hi / $per}]
}
set duty [expr {100.0 * $dsum / 20}]

# the per-cycle record, for the lock-transient plot (doc/plots/plot_loop.py)
set f [open [file join $dir loop_cycles.csv] w]
puts $f "# whole transistor loop, [sim::corner]; cycle k from the divider release: x_k (ps), FINE at REF edge k"
puts $f "cycle,x_ps,fine"
for {set k 0} {$k < $CYCLES} {incr k} {
    puts $f "[expr {$k + 1}],[format %.3f [lindex $xs $k]],[format %.2f [lindex $fine [expr {$k + 1}]]]"
}
close $f
set f [open [file join $dir loop_summary.txt] w]
puts $f "corner [sim::corner]"
puts $f "codes aic [dict get $nl aic] cap [dict get $nl cap] aif [dict get $nl aif] gcb [dict get $nl gcb] fine0 [dict get $nl fine]"
puts $f "f_before_release_ghz [format %.6f [expr {$f_rel/1e9}]]"
puts $f "near_lock_f_ghz [format %.6f [expr {[dict get $nl f_hz]/1e9}]]"
puts $f "kdco_khz [format %.2f [expr {$kdco/1e3}]]"
puts $f "pre [dict get $presets P_PRE] psel [dict get $presets P_PSEL] predicted_lag_ps [format %.1f $lag1] first_lag_ps [format %.1f [lindex $xs 0]]"
puts $f "freq_err_ppm [format %.3f [dict get $j freq_err_ppm]]"
puts $f "phase_err_ps [format %.3f [dict get $j phase_err_ps]]"
puts $f "final_mean_ps [format %.3f [dict get $j final_mean_ps]]"
puts $f "power_mw [format %.3f $p_mw]"
puts $f "duty_pct [format %.2f $duty]"
puts $f "time_points [sim::points $out $dir/loop.log]"
close $f

puts "x_ps = [join [lmap x $xs {format %.1f $x}] { }]"
puts "fine = [join [lmap x $fine {format %.1f $x}] { }]"
sim::figure freq_err_ppm [dict get $j freq_err_ppm]
sim::figure phase_err_ps [dict get $j phase_err_ps]
sim::figure power_mw $p_mw
sim::figure duty_pct $duty
