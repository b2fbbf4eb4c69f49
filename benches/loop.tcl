# loop.tcl: the whole transistor loop, 40 REF cycles from near lock.

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib lock.tcl]
source [file join [file dirname [info script]] lib loopdeck.tcl]

set CYCLES     40
# LOOP_CYCLES: a shorter run while developing the bench (lock::judge then
# fails, since it needs 40 cycles); never set in the sign-off.
if {[info exists ::env(LOOP_CYCLES)]} { set CYCLES $::env(LOOP_CYCLES) }
set JUDGE_FROM 24        ;# lock judged from this cycle (counted from 1) to the end
set MAXPOINTS  150000
set F_REF      125e6

# the sign-off's longest run keeps its core (benches/lib/sim.tcl, sim::nice)
set sim::nice 0
set dir [sim::rundir loop]
set header  [sim::header $dir]
set netlist [sim::netlist $dir $loopdeck::cells]
loopdeck::snapshot $dir
set vdd [sim::vdd]
set t_ref $loopdeck::t_ref
set t_edge0 $loopdeck::t_edge0
set dly [loopdeck::out_delay]

# near-lock codes: this run's own DCO sweep, with the real loads on the tank
set nl [loopdeck::near_lock $dir $header $netlist]
set kdco [dict get $nl kdco_hz]
puts "near_lock: aic [dict get $nl aic] cap [dict get $nl cap] aif [dict get $nl aif] fine [dict get $nl fine] gcb [dict get $nl gcb], f [format %.6f [expr {[dict get $nl f_hz]/1e9}]] GHz, KDCO [format %.1f [expr {$kdco/1e3}]] kHz/LSB"

# the lock point seen from REF: the dither's mean delay and the lag of code 15.5
set line [loopdeck::tdc_line $dir $header $netlist]
set target_ps [expr {[dict get $line t0_ps] + 3.5 * [dict get $line dstep_ps] + [dict get $line mid_ps]}]
puts "tdc_line: step [format %.2f [dict get $line step_ps]] ps, code 15.5 at [format %.1f [dict get $line mid_ps]] ps behind the start, start [format %.1f [dict get $line t0_ps]] ps after REF at d = 0, dither [format %.2f [dict get $line dstep_ps]] ps a code"

# Alignment. The wake sequence restarts the divider from the stored pre and
# psel; here they come from where the first DIV_RT edge falls with both at 0
# (the search that finds them in the product is off). The DCO starts the same
# way in both runs, so the landing carries over; cycle 1 of the loop run
# shows where the edge really fell.
set presets [dict create P_AIC [dict get $nl aic] P_CAP [dict get $nl cap] \
    P_AIF [dict get $nl aif] P_GCB [dict get $nl gcb] P_FINE [dict get $nl fine] P_S 0 \
    P_PRE 0 P_PSEL 0 P_HOLD 8 P_ACQ 24 P_BIAS_LEN 1 P_DCO_LEN 3 P_CTRL 12]
set align [loopdeck::first_lag $dir $header $netlist align0 $presets]
set lag0 [dict get $align lag_ps]
lassign [loopdeck::align $lag0 $target_ps] pre psel lag1
dict set presets P_PRE $pre
dict set presets P_PSEL $psel
puts "alignment: lag [format %.1f $lag0] ps with pre 0, psel 0; target [format %.1f $target_ps] ps; pre $pre psel $psel, predicted [format %.1f $lag1] ps"

# the loop
set k0 [logic::release_edge $presets]
set t_rel [expr {$t_edge0 + $k0 * $t_ref}]
set tstop [expr {$t_rel + ($CYCLES + 0.5) * $t_ref}]
set t_from [expr {$t_rel + $JUDGE_FROM * $t_ref}]
set half_vdd [expr {$vdd / 2}]
set table [file join $dir loop.txt]
set ctl {}
set terms {}
for {set i 0} {$i < 4} {incr i} { lappend terms "[expr {1 << $i}]*v(xpll.fb$i)" }
for {set i 0} {$i < 15} {incr i} { lappend terms "16*v(xpll.fu$i)" }
lappend ctl "let finev = ([join $terms +])/$vdd"
lappend ctl "* supply power over the judged span, mW"
lappend ctl "meas tran ivdd avg i(vdd) from=$t_from to=$tstop"
lappend ctl "let p_mw = -ivdd*$vdd*1e3"
lappend ctl "print p_mw"
lappend ctl "set wr_singlescale"
lappend ctl "set wr_vecnames"
lappend ctl "wrdata $table v(ref) v(xpll.div_rt) v(out) finev"
set out [sim::run $dir loop.cir [loopdeck::deck $dir $header $netlist $presets $tstop $ctl [file join $dir above leeway_pll.spice]] $MAXPOINTS]
set points [sim::points $out $dir/loop.log]
puts "time points: $points in the run, [expr {[dict get $nl points] + [dict get $line points] + [dict get $align points] + $points}] with the near-lock sweep, the TDC's line and the alignment"
set p_mw [sim::value $out p_mw "($dir/loop.log)"]

if {[catch {set w [loopdeck::read_table $table {time v(ref) v(xpll.div_rt) v(out) finev}]} err]} {
    sim::fail "$err ($dir)"
}
set ts [dict get $w time]
set ref_up [loopdeck::crossings $ts [dict get $w v(ref)] $half_vdd rise]
set div_up [loopdeck::crossings $ts [dict get $w v(xpll.div_rt)] $half_vdd rise]
if {[llength $ref_up] < $k0 + $CYCLES + 1} { sim::fail "[llength $ref_up] REF edges in the run ($dir)" }

# x_k: the lag of DIV_RT rise k after the release behind its nearest REF edge
set after {}
foreach t $div_up {
    if {$t > $t_rel} { lappend after $t }
}
set div_up [lrange $after 0 [expr {$CYCLES - 1}]]
if {[llength $div_up] != $CYCLES} { sim::fail "[llength $div_up] DIV_RT edges of $CYCLES ($dir)" }
set xs {}
foreach t $div_up {
    set n [expr {round(($t - $t_edge0) / $t_ref)}]
    lappend xs [expr {($t - [lindex $ref_up $n]) * 1e12}]
}
if {[catch {lock::judge $xs [expr {$JUDGE_FROM - 1}]} j]} { sim::fail "$j ($dir)" }

# FINE at every REF edge from the release, after the logic's output delay
set fine {}
for {set k 0} {$k <= $CYCLES} {incr k} {
    lappend fine [loopdeck::at $ts [dict get $w finev] [expr {[lindex $ref_up [expr {$k0 + $k}]] + $dly + 0.5e-9}]]
}

# output duty over the judged span: each rise with the first fall after it
set out_up [loopdeck::crossings $ts [dict get $w v(out)] $half_vdd rise]
set out_down [loopdeck::crossings $ts [dict get $w v(out)] $half_vdd fall]
set t_end [lindex $ref_up [expr {$k0 + $CYCLES}]]
set dsum 0.0
set n 0
foreach a [lrange $out_up 0 end-1] b [lrange $out_up 1 end] {
    if {$a < $t_from || $b > $t_end} continue
    set fall [lsearch -inline -sorted -real -bisect $out_down $b]
    if {$fall eq "" || $fall <= $a} { sim::fail "no output fall between [format %.4e $a] and [format %.4e $b] s ($dir)" }
    set dsum [expr {$dsum + ($fall - $a) / ($b - $a)}]
    incr n
}
if {$n < 100} { sim::fail "$n output periods in the judged span ($dir)" }
set duty [expr {100.0 * $dsum / $n}]

# reference spur of the output over the judged span (16 REF cycles, so the
# carrier and both sidebands sit on exact bins)
set t_a [lindex $ref_up [expr {$k0 + $CYCLES - 16}]]
set t_b [lindex $ref_up [expr {$k0 + $CYCLES}]]
set f_c [expr {32 * $F_REF}]
set spur [loopdeck::spur $ts [dict get $w v(out)] $f_c $F_REF $t_a $t_b]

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
puts $f "near_lock_f_ghz [format %.6f [expr {[dict get $nl f_hz]/1e9}]]"
puts $f "kdco_khz [format %.2f [expr {$kdco/1e3}]]"
puts $f "target_lag_ps [format %.1f $target_ps]"
puts $f "pre $pre psel $psel predicted_lag_ps [format %.1f $lag1] first_lag_ps [format %.1f [lindex $xs 0]]"
puts $f "freq_err_ppm [format %.3f [dict get $j freq_err_ppm]]"
puts $f "phase_err_ps [format %.3f [dict get $j phase_err_ps]]"
puts $f "final_mean_ps [format %.3f [dict get $j final_mean_ps]]"
puts $f "power_mw [format %.3f $p_mw]"
puts $f "duty_pct [format %.2f $duty]"
puts $f "spur_dbc [format %.2f [dict get $spur spur_dbc]]"
puts $f "time_points $points"
close $f

puts "x_ps = [join [lmap x $xs {format %.1f $x}] { }]"
puts "fine = [join [lmap x $fine {format %.1f $x}] { }]"
puts "spur: [format %.2f [dict get $spur lower_dbc]] dBc at -125 MHz, [format %.2f [dict get $spur upper_dbc]] dBc at +125 MHz"
sim::figure freq_err_ppm [dict get $j freq_err_ppm]
sim::figure phase_err_ps [dict get $j phase_err_ps]
sim::figure power_mw $p_mw
sim::figure duty_pct $duty
sim::figure spur_dbc [dict get $spur spur_dbc]
