# fit_job.tcl: one of the model bench's transistor fits as a process of its own
#
# usage: tclsh fit_job.tcl RESULT dco|dividers|tdc DIR ?CODES?

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] .. .. model model.tcl]

lassign $argv result kind dir codes
set fit::points 0
switch -- $kind {
    dco { set r [fit::dco $dir] }
    dividers { set r [fit::dividers $dir $codes] }
    tdc { set r [fit::tdc $dir] }
    default { sim::fail "fit_job: no fit named '$kind'" }
}

# The result is written only when the fit ends well (sim::fail exits first),
# and whole before it is renamed, so that a half-written file is never read.
set f [open $result.part w]
puts $f [list points $fit::points result $r]
close $f
file rename -force $result.part $result
