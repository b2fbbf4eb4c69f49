# inlock.tcl: the whole transistor loop started in lock; at tt a FINE step against the model.

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]

set CYCLES      10       ;# REF cycles judged for count and sign
set LATE_STEPS  2        ;# the first edge this many TDC steps behind the lock point
set N_DIV       32
set MIN_ERR     0.5      ;# a smaller error may round to no correction
set STEP_LSB    64
set STEP_CYCLES 24
set A_FINE_OFS  7        ;# the logic's FINE offset register
set A_I         9        ;# the logic's I register (8.8), read between writes
set MAXPOINTS   [dict create tt 100000 slow 45000 fast 45000]

set corner [sim::corner]
set at_tt [expr {$corner eq "tt"}]
# at tt the run, with its FINE step, is as long as the 40-cycle loop: it
# keeps a core from the start too (benches/lib/sim.tcl, sim::nice)
if {$at_tt} { set sim::nice 0 }
set dir [sim::rundir inlock]
set header  [sim::header $dir]
set netlist [sim::netlist $dir $loopdeck::cells]
loopdeck::snapshot $dir
set vdd [sim::vdd]
set t_ref $loopdeck::t_ref
set t_edge0 $loopdeck::t_edge0
set dly [loopdeck::out_delay]
set started [clock seconds]
proc elapsed {} { return "[expr {[clock seconds] - $::started}] s" }

# near-lock codes
set nl [loopdeck::near_lock $dir $header $netlist]
set kdco [dict get $nl kdco_hz]
puts "near_lock: aic [dict get $nl aic] cap [dict get $nl cap] aif [dict get $nl aif] fine [dict get $nl fine] gcb [dict get $nl gcb], f [format %.6f [expr {[dict get $nl f_hz] / 1e9}]] GHz at FINE 128, KDCO [format %.1f [expr {$kdco / 1e3}]] kHz/LSB ([elapsed], [dict get $nl runs] runs, [dict get $nl points] time points)"

# lock point: the TDC's middle seen from REF, at the mean dither delay
set line [loopdeck::tdc_line $dir $header $netlist]
set step_ps [dict get $line step_ps]
set lock_ps [expr {[dict get $line t0_ps] + 3.5 * [dict get $line dstep_ps] + [dict get $line mid_ps]}]
set target_ps [expr {$lock_ps + $LATE_STEPS * $step_ps}]
puts "tdc_line: codes [dict get $line codes] at [join [lmap x [dict get $line lags_ps] {format %.1f $x}]] ps behind the start"
puts "tdc_line: step [format %.2f $step_ps] ps, code 15.5 at [format %.1f [dict get $line mid_ps]] ps behind the start, start [format %.1f [dict get $line t0_ps]] ps after REF at d = 0, dither [format %.2f [dict get $line dstep_ps]] ps a code ([dict get $line points] time points, [elapsed])"
puts "target: first edge [format %.1f $target_ps] ps behind REF, lock point [format %.1f $lock_ps] ps"

# alignment: pre and psel to 250 ps, then one REF phase step of at most
# 125 ps on the edge after the release, so that the first sample sees the
# edge two steps late. The loop acts from that edge on.
set presets [dict create P_AIC [dict get $nl aic] P_CAP [dict get $nl cap] \
    P_AIF [dict get $nl aif] P_GCB [dict get $nl gcb] P_FINE [dict get $nl fine] P_S 0 \
    P_PRE 0 P_PSEL 0 P_HOLD 0 P_ACQ 0 P_BIAS_LEN 1 P_DCO_LEN 4 P_CTRL 12]
set align [loopdeck::first_lag $dir $header $netlist align0 $presets]
set lag0 [dict get $align lag_ps]
lassign [loopdeck::align $lag0 $target_ps] pre psel lag1
dict set presets P_PRE $pre
dict set presets P_PSEL $psel
set shift_ps [expr {$lag1 - $target_ps}]
set k0 [logic::release_edge $presets]
puts "alignment: lag [format %.1f $lag0] ps with pre 0, psel 0; pre $pre psel $psel, predicted [format %.1f $lag1] ps; REF edges from [expr {$k0 + 1}] on [format %.1f $shift_ps] ps late ([dict get $align points] time points, [elapsed])"

# the run
set writes {}
set last [expr {$k0 + 1 + $CYCLES}]
if {$at_tt} {
    set k_write $last
    lappend writes [list $k_write $A_FINE_OFS $STEP_LSB]
    set last [expr {$k_write + $STEP_CYCLES}]
}
set tstop [expr {$t_edge0 + $last * $t_ref + $shift_ps * 1e-12 + $dly + 1.0e-9}]
set table [file join $dir inlock.txt]
set ctl {}
lappend ctl "* the waveforms the figures come from"
lappend ctl "let vd = v(xpll.tp) - v(xpll.tn)"
set terms {}
for {set i 0} {$i < 4} {incr i} { lappend terms "[expr {1 << $i}]*v(xpll.fb$i)" }
for {set i 0} {$i < 15} {incr i} { lappend terms "16*v(xpll.fu$i)" }
lappend ctl "let finev = ([join $terms +])/$vdd"
set terms {}
for {set i 0} {$i < 16} {incr i} { lappend terms "[expr {1 << $i}]*v(rdata$i)" }
lappend ctl "let iv = ([join $terms +])/$vdd/256"
set terms {}
for {set i 0} {$i < 32} {incr i} { lappend terms "v(xpll.q$i)" }
lappend ctl "let codev = ([join $terms +])/$vdd"
lappend ctl "let dv = (v(xpll.d0) + 2*v(xpll.d1) + 4*v(xpll.d2))/$vdd"
lappend ctl "set wr_singlescale"
lappend ctl "set wr_vecnames"
lappend ctl "wrdata $table v(ref) v(xpll.div_rt) vd finev iv codev dv"
set opts [dict create ref_from [expr {$k0 + 1}] ref_shift [expr {$shift_ps * 1e-12}] addr $A_I writes $writes]
set deck [loopdeck::deck $dir $header $netlist $presets $tstop $ctl [file join $dir above leeway_pll.spice] $opts]
set out [sim::run $dir inlock.cir $deck [dict get $MAXPOINTS $corner]]
set points [sim::points $out $dir/inlock.log]
set all_points [expr {[dict get $nl points] + [dict get $line points] + [dict get $align points] + $points}]
puts "time points: $points in the run, $all_points with the near-lock sweep, the TDC's line and the alignment ([elapsed])"

# per cycle
if {[catch {set w [loopdeck::read_table $table {time v(ref) v(xpll.div_rt) vd finev iv codev dv}]} err]} {
    sim::fail "$err ($dir)"
}
set ts [dict get $w time]
set half [expr {$vdd / 2}]
set ref_up [loopdeck::crossings $ts [dict get $w v(ref)] $half rise]
set div_up [loopdeck::crossings $ts [dict get $w v(xpll.div_rt)] $half rise]
set tank_up [loopdeck::crossings $ts [dict get $w vd] 0 rise]
if {[llength $ref_up] < $last + 1} { sim::fail "[llength $ref_up] REF edges, fewer than [expr {$last + 1}] ($dir)" }
proc wave {name t} {
    global ts w dir
    if {[catch {loopdeck::at $ts [dict get $w $name] $t} v]} { sim::fail "$name: $v ($dir)" }
    return $v
}
# lag of the DIV_RT rise nearest REF edge k, ps
proc lag {k} {
    global ref_up div_up t_ref dir
    set tr [lindex $ref_up $k]
    set best {}
    foreach t $div_up {
        if {abs($t - $tr) < $t_ref / 2 && ($best eq "" || abs($t - $tr) < abs($best - $tr))} { set best $t }
    }
    if {$best eq ""} { sim::fail "no DIV_RT edge within half a REF cycle of REF edge $k ($dir)" }
    return [expr {($best - $tr) * 1e12}]
}
proc level {name t} {
    set v [wave $name $t]
    if {abs($v - round($v)) > 0.05} { sim::fail "$name reads $v at [format %.4e $t] s, not a settled code ($::dir)" }
    return [expr {int(round($v))}]
}

set xs {}
set errors {}
set corrections {}
set codes {}
set ds {}
set fines {}
for {set j 1} {$j <= $CYCLES} {incr j} {
    set k [expr {$k0 + $j}]
    set tr [lindex $ref_up $k]
    lappend xs [lag $k]
    # the logic samples q on the falling edge; d delayed this edge
    set code [level codev [expr {$tr + 4e-9 - 30e-12}]]
    set d [level dv [expr {$tr - 0.2e-9}]]
    lappend codes $code
    lappend ds $d
    lappend errors [expr {$code - 15.5 + ($d - 3.5) / 8.0}]
    # I after edge k, FINE after edge k + 1
    set i_k [wave iv [expr {$tr + $dly + 0.5e-9}]]
    set fine [level finev [expr {[lindex $ref_up [expr {$k + 1}]] + $dly + 0.5e-9}]]
    lappend fines $fine
    lappend corrections [expr {$fine - $i_k}]
}
if {[catch {loopdeck::cycles [lrange $ref_up [expr {$k0 + 1}] [expr {$k0 + 1 + $CYCLES}]] $tank_up} counts]} {
    sim::fail "$counts ($dir)"
}
set count_err [loopdeck::count_err $counts $N_DIV]
set before [loopdeck::cycles [lrange $ref_up [expr {$k0 - 1}] $k0] $tank_up]
puts "DCO over the REF cycle before the release: [format %.4f [expr {[lindex $before 0] / $t_ref / 1e9}]] GHz"
if {[catch {loopdeck::wrong_sign $errors $corrections $MIN_ERR} sign]} { sim::fail "$sign ($dir)" }

set f [open [file join $dir inlock_cycles.csv] w]
puts $f "# whole transistor loop started in lock, $corner; cycle j after the release"
puts $f "cycle,x_ps,code,d,e,fine_less_i,dco_cycles"
puts "cycle  x_ps  code  d  e  FINE-I  DCO_cycles"
for {set j 0} {$j < $CYCLES} {incr j} {
    set row [list [expr {$j + 1}] [lindex $xs $j] [lindex $codes $j] [lindex $ds $j] \
        [lindex $errors $j] [lindex $corrections $j] [lindex $counts $j]]
    puts [format "%5d %7.1f %5d %2d %6.3f %7.2f %8.3f" {*}$row]
    puts $f [format "%d,%.3f,%d,%d,%.4f,%.3f,%.4f" {*}$row]
}
close $f
puts "sign: [dict get $sign judged] cycles judged (|e| >= $MIN_ERR), wrong in cycles: [dict get $sign cycles]"
if {abs([lindex $errors 0] - $LATE_STEPS) > 1.5} {
    sim::fail "the first sample reads e = [lindex $errors 0], not about $LATE_STEPS steps late ($dir)"
}
sim::figure count_err $count_err %d
sim::figure wrong_sign [dict get $sign wrong] %d

if {!$at_tt} exit

# ---------------------------------------------------------------------------
# tt: the FINE step and the model

# the transistors' response: the lag after each REF edge past the write,
# less the lag at the write's own edge
set x_write [lag $k_write]
set resp_t {}
for {set j 1} {$j <= $STEP_CYCLES} {incr j} { lappend resp_t [expr {[lag [expr {$k_write + $j}]] - $x_write}] }
set fine_step {}
for {set k [expr {$k_write - 1}]} {$k <= $k_write + 3} {incr k} {
    lappend fine_step [level finev [expr {[lindex $ref_up $k] + $dly + 0.5e-9}]]
}
puts "step: FINE around the write (edges [expr {$k_write - 1}] to [expr {$k_write + 3}]): $fine_step"

# the model with this run's fit: the DCO from the near-lock sweep, the
# TDC's thresholds and the dither's delays at the corner
source [sim::path model/model.tcl]
if {[file exists [sim::path benches/lib/tdc.tcl]]} { source [sim::path benches/lib/tdc.tcl] }
set mdir [file join $dir model]
file mkdir $mdir
set p [model::defaults]
dict set p vdd $vdd
set codes [dict create aic [dict get $nl aic] cap [dict get $nl cap] aif [dict get $nl aif] fine 128 gcb [dict get $nl gcb]]
dict set p dco [model::fit_local $codes [dict get $nl f_hz] $kdco]
if {[info commands tdc::thresholds] ne ""} {
    dict set p tdc_thr_ps [tdc::thresholds $mdir]
    dict set p dither_ps [tdc::dither $mdir]
    set tdc_fit "tdc::thresholds and tdc::dither"
} else {
    set thr {}
    # code 15.5 on the fitted line falls on threshold 15
    for {set i 0} {$i < 32} {incr i} { lappend thr [expr {[dict get $line mid_ps] + ($i - 15) * $step_ps}] }
    dict set p tdc_thr_ps $thr
    set dith {}
    for {set d 0} {$d < 8} {incr d} { lappend dith [expr {[dict get $line t0_ps] + $d * [dict get $line dstep_ps]}] }
    dict set p dither_ps $dith
    set tdc_fit "the line fitted by tdc_line"
}
dict set p presets $presets
dict set p writes [list $k_write $A_FINE_OFS $STEP_LSB]
dict set p read_addr $A_I
dict set p cycles [expr {$last + 2}]
dict set p out_delay $dly
# the divider's delay is set so that the model's first edge lands where the
# transistors' did (one model run to read it, a second with it)
set r [model::run $mdir $p]
set x_first [lindex $xs 0]
set xm [dict get $r x_ps]
dict set p div_delay_ps [expr {[dict get $p div_delay_ps] + $x_first - [lindex $xm 0]}]
set r [model::run $mdir $p]
set xm [dict get $r x_ps]
if {[llength $xm] < $last - $k0} { sim::fail "the model gave [llength $xm] cycles, fewer than [expr {$last - $k0}] ($mdir)" }
# x_ps index 0 is REF edge k0 + 1
set base [lindex $xm [expr {$k_write - $k0 - 1}]]
set resp_m {}
for {set j 1} {$j <= $STEP_CYCLES} {incr j} { lappend resp_m [expr {[lindex $xm [expr {$k_write - $k0 - 1 + $j}]] - $base}] }
if {[catch {loopdeck::step_err $resp_t $resp_m} se]} { sim::fail "$se ($dir)" }
puts "model: TDC from $tdc_fit; first edge [format %.1f [lindex $xm 0]] ps (transistors [format %.1f $x_first] ps)"
puts "step response, ps after the write (transistors / model):"
for {set j 0} {$j < $STEP_CYCLES} {incr j} {
    puts [format "%5d %8.2f %8.2f" [expr {$j + 1}] [lindex $resp_t $j] [lindex $resp_m $j]]
}
set f [open [file join $dir inlock_step.csv] w]
puts $f "# +$STEP_LSB LSB FINE step written on REF edge $k_write, tt; lag change after the write, ps"
puts $f "cycle,transistors_ps,model_ps"
for {set j 0} {$j < $STEP_CYCLES} {incr j} {
    puts $f [format "%d,%.3f,%.3f" [expr {$j + 1}] [lindex $resp_t $j] [lindex $resp_m $j]]
}
close $f
puts "step size [format %.2f [dict get $se size_ps]] ps (the transistors' largest excursion), worst difference at cycle [dict get $se worst_cycle]"
sim::figure step_err_pct [dict get $se err_pct]
