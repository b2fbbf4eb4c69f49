# dcofit.tcl: the transistor DCO's fit at one corner, as the logic bench's cases take it

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib fit.tcl]
source [file join [file dirname [info script]] .. model model.tcl]

set corner [sim::where]
set dir [sim::rundir dcofit]
set r [fit::dco $dir]
set path [sim::path tests/cases/logic/dco_$corner.fit]
set f [open $path w]
puts $f "# The transistor DCO's fit at $corner (model/leeway_dco.va's parameters), the"
puts $f "# fit the model bench makes at that corner. Written by benches/dcofit.tcl"
puts $f "# (make logic-fits); do not edit."
dict for {k v} [dict get $r fit] { puts $f "$k $v" }
close $f
puts "wrote $path: worst miss [format %.3f [expr {abs([dict get $r err_hz]) / 1e6}]] MHz over [llength [dict get $r checks]] points"
