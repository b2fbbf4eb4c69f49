# tdc.tcl: TDC step, DNL and dither step, with the dither in front of the TDC

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib tdc.tcl]

# Every deck of a sample holds the same circuit, so one seed draws the same
# mismatch in each. The bench's cost is its count of time points, at most
# tdc::limit over all decks.
set dir [sim::rundir tdc]
set vdd [sim::vdd]

# timing at 125 MHz
set tm [tdc::timing $dir]
puts "timing deck ([dict get $tm points] time points): codes sampled on the falling REF edge"
foreach L [dict get $tm lags] b [dict get $tm codes] d [dict get $tm dseq] {
    puts [format "  lag %+8.1f ps, d %d: code %2d  q0..q31 %s" [expr {$L*1e12}] $d [regexp -all 1 $b] $b]
}
puts [format "latency: q valid %.2f ns after the later edge; start line traversed in %.2f ns" \
    [expr {[dict get $tm latency]*1e9}] [expr {[dict get $tm line]*1e9}]]
puts [format "reset: q0 clears %.0f ps after rst rises (at least 200); re-armed %.2f ns before REF rises" \
    [expr {[dict get $tm clear]*1e12}] [expr {[dict get $tm arm_margin]*1e9}]]
puts [format "en low: TDC %.2f uW, dither %.2f uW, start held low, q low" \
    [expr {[dict get $tm leak_tdc]*1e6}] [expr {[dict get $tm leak_dither]*1e6}]]

# dither delays, d = 0..7
set dd [tdc::dither_delays $dir]
set t0 [lindex $dd 0]
set dstep [expr {([lindex $dd end] - $t0) / 7}]
set line "dither: REF to start, d = 0..7 (ps):"
foreach t $dd { append line [format " %.2f" [expr {$t*1e12}]] }
puts $line
set line "dither increments (ps):"
for {set i 1} {$i < 8} {incr i} { append line [format " %.2f" [expr {([lindex $dd $i] - [lindex $dd [expr {$i - 1}]])*1e12}]] }
puts $line

# flip points
set s [tdc::search $dir $tm]
set los [dict get $s lo]
set his [dict get $s hi]
set th [lmap a $los b $his {expr {($a + $b)/2}}]
set f [tdc::figures $th]
set step [dict get $f step]
set line "flip points (ps, q0 first):"
foreach t $th { append line [format " %.2f" [expr {$t*1e12}]] }
puts $line
set line "brackets (LSB):"
foreach a $los b $his { append line [format " %.2f" [expr {($b - $a)/$step}]] }
puts $line
set line "DNL (LSB, codes 1..31):"
foreach x [dict get $f dnl] { append line [format " %+.3f" $x] }
puts $line
puts [format "search: %d rounds, %d probes, %d grey zones; worst DNL at code %d" \
    [dict get $s rounds] [dict get $s probes] [dict get $s grey] [dict get $f worst_code]]

# lock point: lag of DIV_RT behind REF where the code is 15.5 on average
set ts [lsort -real $th]
set lock [expr {$t0 + 3.5*$dstep + [lindex $ts 15]}]
puts [format "lock point: DIV_RT %.1f ps behind REF (T0 %.1f ps, mean dither %.1f ps, code 15 to 16 at %.1f ps)" \
    [expr {$lock*1e12}] [expr {$t0*1e12}] [expr {3.5*$dstep*1e12}] [expr {[lindex $ts 15]*1e12}]]

sim::figure time_points $tdc::points %d
sim::figure step_ps [expr {$step*1e12}]
sim::figure dnl_lsb [dict get $f worst]
sim::figure dnl_mid_lsb [dict get $f mid]
sim::figure dither_step_ps [expr {$dstep*1e12}]
sim::figure dither_step_ratio [expr {$dstep/($step/8)}]
sim::figure dither_t0_ps [expr {$t0*1e12}]
sim::figure power_mw [expr {[dict get $tm power_tdc]*1e3}]
sim::figure dither_power_uw [expr {[dict get $tm power_dither]*1e6}]
