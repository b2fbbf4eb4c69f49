# drift.tcl: the DCO's frequency drift with temperature at fixed codes against
# FINE's reach (second review of the plan, case 2: FINE must follow the
# oscillator's temperature drift while a link runs).
#
# The shortest run that shows the case: leeway_dco (core and coil) at the
# typical process and supply, codes AIC 2, CAP 16, AIF 4, GCB 0 (the middle of
# the plan), FINE at 0, 128 and 255, at 27, 125 and -40 C. The coil's series
# resistance follows the temperature (its tc1), as do the transistors. Not a
# sign-off bench: the specification's rows lock at one temperature; the case
# stays open until the tracking of the logic and model issue is built.
# Alone: tclsh benches/drift.tcl (9 DCO transients of 30 ns).
#
# Prints, per temperature, f at each FINE code (MHz), and at the end
#   drift_hot_mhz  = f(125 C) - f(27 C) at FINE 128
#   drift_cold_mhz = f(-40 C) - f(27 C) at FINE 128
#   reach_mhz      = the smallest one-sided reach of FINE from mid-code
#                    over the three temperatures

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib dco.tcl]

set codes [dict create aic 2 cap 16 aif 4 gcb 0]
set f {}
set reach {}
foreach temp {27 125 -40} {
    set ::env(CORNER) tt
    set ::env(SIGNOFF_TEMP) $temp
    set dir [sim::rundir drift-$temp]
    foreach fine {0 128 255} {
        dict set codes fine $fine
        set r [dco::measure $dir f$fine $codes "" 30e-9]
        dict set f $temp $fine [expr {[dict get $r f] / 1e6}]
    }
    set lo [expr {[dict get $f $temp 128] - [dict get $f $temp 0]}]
    set hi [expr {[dict get $f $temp 255] - [dict get $f $temp 128]}]
    lappend reach $lo $hi
    puts [format "temp %4d C: f(FINE 0, 128, 255) = %.1f, %.1f, %.1f MHz; reach -%.1f/+%.1f MHz" \
        $temp [dict get $f $temp 0] [dict get $f $temp 128] [dict get $f $temp 255] $lo $hi]
}
puts [format "drift_hot_mhz = %.2f" [expr {[dict get $f 125 128] - [dict get $f 27 128]}]]
puts [format "drift_cold_mhz = %.2f" [expr {[dict get $f -40 128] - [dict get $f 27 128]}]]
puts [format "reach_mhz = %.2f" [tcl::mathfunc::min {*}$reach]]
