# settle.tcl: bench `settle`, the loop with behavioural DCO and dividers fitted here and the transistor dither, TDC and retiming flop

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib lock.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [file join [file dirname [info script]] .. model model.tcl]

set F0         4.0e9
set CYCLES     40         ;# REF cycles after the release, as the loop bench
set JUDGE_FROM 24         ;# judged from this cycle to the end, as the loop bench
set TMAX_PS    20         ;# the TDC bench's step: flip points within about 1 ps of 10 ps
set LAND_PS    300        ;# first DIV_RT edge behind REF: about 80 ps late at tt
set R_OUT      100        ;# output resistance of the ÷16's drivers, ohm

set dir [sim::rundir settle]
set tc [sim::temp]
set vdd [sim::vdd]
set t_start [clock seconds]
proc note {text} { puts "# $text"; flush stdout }

# DCO near lock
set fit::points 0
set nl [dco::near_lock $dir $F0 "" 20e-9]
note "DCO near lock: $nl ($dco::transients transients, $dco::points time points)"
set codes [dict create aic [dict get $nl aic] cap [dict get $nl cap] aif [dict get $nl aif] fine 128 gcb 0]
set dfit [model::fit_local $codes [dict get $nl f_hz] [dict get $nl kdco_hz] $tc]

# dividers at those codes
set div [fit::dividers $dir [dict replace $codes fine [dict get $nl fine]]]
note [format "dividers: ck2c %.1f ps after the tank's rise, 20-80 %% %.1f ps; divout %.1f ps after ck2c; DIV_RT %.1f ps after ck2c; %d time points" \
    [expr {[dict get $div t_ck] * 1e12}] [expr {[dict get $div tr] * 1e12}] [expr {[dict get $div t_dq] * 1e12}] \
    [expr {[dict get $div t_q] * 1e12}] $fit::points]

# the first DIV_RT edge after the release at LAND_PS behind REF: the preset
# and the DCO's start phase and ÷2 state that land it there
set p [model::defaults]
dict set p div_delay_ps [expr {([dict get $div t_ck] + [dict get $div t_q]) * 1e12}]
lassign [model::preset $p $LAND_PS [dict get $nl f_hz]] idx psel c
if {$c < 0 || $c >= 2} { sim::fail "settle: no preset lands the first edge at $LAND_PS ps ($dir)" }
note [format "preset: Johnson state %d, psel %d, first counted CK2 edge %.3f DCO cycles after the release" $idx $psel $c]

dict set p dco $dfit
dict set p temp $tc
dict set p starts [list [expr {$c - floor($c)}] [expr {int(floor($c))}]]
dict set p presets [dict create P_AIC [dict get $codes aic] P_CAP [dict get $codes cap] P_AIF [dict get $codes aif] \
    P_GCB 0 P_FINE [dict get $nl fine] P_S 0 P_PRE [logic::johnson $idx] P_PSEL $psel \
    P_BIAS_LEN 1 P_DCO_LEN 2 P_CTRL 8]
set k0 [logic::release_edge [dict get $p presets]]
dict set p cycles [expr {$k0 + 1 + $CYCLES}]
dict set p dt_ps $TMAX_PS
dict set p maxpoints [expr {1200 * ($k0 + 1 + $CYCLES)}]
dict set p transistors [dict create header [sim::header $dir] \
    netlist [sim::netlist $dir {leeway_retime leeway_dither leeway_tdc}] \
    edges [dict create t_ck [dict get $div t_ck] t_dq [dict get $div t_dq] tr [dict get $div tr] r_out $R_OUT]]
set r [model::run [file join $dir loop] $p]
note "loop: [dict get $r points] time points"

set xs [dict get $r x_ps]
note "x_ps = [join [lmap x $xs {format %.1f $x}] { }]"
note "fine = [join [lrange [dict get $r fine] [dict get $r first] end] { }]"
if {[llength $xs] < $CYCLES} { sim::fail "settle: [llength $xs] cycles after the release, fewer than $CYCLES ($dir)" }
set j [lock::judge [lrange $xs 0 [expr {$CYCLES - 1}]] [expr {$JUDGE_FROM - 1}]]
set s [lock::settle [lrange $xs 0 [expr {$CYCLES - 1}]]]
note "settled from cycle [expr {[dict get $s cycle] + 1}] (cycle 1: the first edge after the release); [expr {[clock seconds] - $t_start}] s on the clock"
sim::figure freq_err_ppm [dict get $j freq_err_ppm] %.3f
sim::figure phase_err_ps [dict get $j phase_err_ps] %.3f
