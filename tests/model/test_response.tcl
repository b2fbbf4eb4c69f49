# test_response.tcl: the loop's transfer from known sinusoids and the loop model

source [file join [file dirname [info script]] .. .. model response.tcl]

set failures 0
proc check {cond what} {
    global failures
    if {[uplevel 1 [list expr $cond]]} { puts "ok   $what" } else { puts "FAIL $what"; incr failures }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol} }

# a known transfer: DIV_RT follows 1 ps at 2 MHz with gain 1.2 and -30 degrees
proc synth {mag deg amp fm n k0 {noise 0}} {
    set xs {}; set ks {}
    set seed 12345
    for {set k $k0} {$k < $k0 + $n} {incr k} {
        set w [expr {2 * 3.141592653589793 * $fm * 8e-9 * $k}]
        set y [expr {$mag * $amp * sin($w + $deg * 3.141592653589793 / 180)}]
        set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]
        set r [expr {($seed / 2147483648.0 - 0.5) * sqrt(12) * $noise}]
        lappend xs [expr {$y - $amp * sin($w) + $r}]
        lappend ks $k
    }
    return [list $xs $ks]
}
lassign [synth 1.2 -30 1.0 2e6 1000 37] xs ks
lassign [response::transfer $xs $ks 1.0 2e6] re im
check {[near $re [expr {1.2 * cos(-30 * 3.141592653589793 / 180)}] 1e-6]} "real part of 1.2 at -30 deg (got $re)"
check {[near $im [expr {1.2 * sin(-30 * 3.141592653589793 / 180)}] 1e-6]} "imaginary part, sign kept (got $im)"
lassign [synth 0.5 45 1.0 3e6 1000 0] xs ks
lassign [response::transfer $xs $ks 1.0 3e6] re im
check {[near [expr {hypot($re, $im)}] 0.5 1e-6]} "gain 0.5 at 3 MHz (a factor of 2 shows)"
check {$im > 0} "a lead of 45 deg reads as a positive imaginary part"

# a one-cycle delay of the modulation reads as 1/z = e^(-jwT), the loop model's
set xs {}; set ks {}
for {set k 1} {$k <= 1000} {incr k} {
    lappend xs [expr {sin(2 * 3.141592653589793 * 5e6 * 8e-9 * ($k - 1)) - sin(2 * 3.141592653589793 * 5e6 * 8e-9 * $k)}]
    lappend ks $k
}
lassign [response::transfer $xs $ks 1.0 5e6] re im
check {[near $re [expr {cos(2 * 3.141592653589793 * 0.04)}] 1e-6] && [near $im [expr {-sin(2 * 3.141592653589793 * 0.04)}] 1e-6]} "a delay of one REF cycle is e^(-jwT) (got $re $im)"

# with 3 ps rms of white error on 1 ps over 4000 cycles: within 10 %
lassign [synth 1.0 0 1.0 1.5e6 4000 0 3.0] xs ks
lassign [response::transfer $xs $ks 1.0 1.5e6] re im
check {[near [expr {hypot($re, $im)}] 1.0 0.1]} "gain 1 through 3 ps of noise (got [format %.3f [expr {hypot($re, $im)}]])"

# six tones in one run, each with its own gain, phase and starting phase:
# each read alone over whole periods of every tone (2500 cycles)
set tones {{0.5e6 1.1 -10 0.0} {1e6 1.3 -25 1.9} {2e6 0.9 -60 4.2} {3e6 0.6 -80 2.6} {4e6 0.45 -95 0.7} {6e6 0.3 -120 5.5}}
set xs {}; set ks {}
for {set k 300} {$k < 2800} {incr k} {
    set x 0.0
    foreach t $tones {
        lassign $t fm mag deg q
        set w [expr {2 * 3.141592653589793 * $fm * 8e-9 * $k + $q}]
        set x [expr {$x + $mag * sin($w + $deg * 3.141592653589793 / 180) - sin($w)}]
    }
    lappend xs $x
    lappend ks $k
}
foreach t $tones {
    lassign $t fm mag deg q
    lassign [response::transfer $xs $ks 1.0 $fm $q] re im
    check {[near $re [expr {$mag * cos($deg * 3.141592653589793 / 180)}] 1e-6] && [near $im [expr {$mag * sin($deg * 3.141592653589793 / 180)}] 1e-6]} \
        "tone at [expr {$fm / 1e6}] MHz among six: $mag at $deg deg (got [format %.4f $re] [format %.4f $im])"
}
lassign [lindex $tones 2] fm mag deg q
lassign [response::transfer $xs $ks 1.0 $fm 0.0] re im
check {![near $im [expr {$mag * sin($deg * 3.141592653589793 / 180)}] 0.05]} "a tone read with the wrong starting phase is wrong"

# the loop model: the architecture's G* and its +-15 %
lassign [response::bandwidth 0.0135 0] f3 pk
check {[near $f3 2.99e6 0.02e6] && [near $pk 0.88 0.05]} "G* gives 2.99 MHz and 0.9 dB (got [format %.3f [expr {$f3/1e6}]] MHz, [format %.2f $pk] dB)"
lassign [response::bandwidth [expr {0.0135 * 1.15}] 0] f3 pk
check {[near $f3 3.50e6 0.02e6]} "+15 % gives 3.50 MHz (got [format %.3f [expr {$f3/1e6}]])"
lassign [response::bandwidth [expr {0.0135 * 0.85}] 0] f3 pk
check {[near $f3 2.50e6 0.02e6] && [near $pk 1.0 0.05]} "-15 % gives 2.50 MHz and 1.0 dB"
lassign [response::bandwidth 0.0135 1] f3b pk
check {$f3b > 1.5 * $f3} "s = 1 doubles the gains and widens the loop"
# s = -1 with twice the loop gain is the architecture's loop again
lassign [response::bandwidth 0.027 -1] f3c pkc
check {[near $f3c 2.99e6 0.02e6] && [near $pkc 0.88 0.05]} "s = -1 at 2 G* gives 2.99 MHz again (got [format %.3f [expr {$f3c/1e6}]] MHz)"

# the gain fit recovers a known gain from points in either order
set pts {}
foreach f {0.5e6 1e6 2e6 3e6 4e6 6e6} { lappend pts [list $f {*}[response::loop 0.0162 0 $f]] }
check {[near [response::fit_gain $pts 0] 0.0162 1e-5]} "fit recovers g = 0.0162"
check {[near [response::fit_gain [lreverse $pts] 0] 0.0162 1e-5]} "same with the points reversed"
set pts {}
foreach f {0.5e6 1e6 2e6 3e6 4e6 6e6} { lappend pts [list $f {*}[response::loop 0.0081 0 $f]] }
check {[near [response::fit_gain $pts 0] 0.0081 1e-5]} "fit recovers half of it"

# the dithered detector's gain at its lock point
set thr {}
for {set i 0} {$i < 32} {incr i} { lappend thr [expr {($i + 0.5) * 12.0}] }
set dith {}
for {set d 0} {$d < 8} {incr d} { lappend dith [expr {40.0 + $d * 1.5}] }
lassign [response::detector_gain $thr $dith] k x
check {[near $k [expr {1 / 12.0}] 1e-12] && [near $x 231.25 1e-9]} "an even TDC with the dither step at its step over 8 reads 1/12 ps at 231.25 ps (got [format %.5f $k] at $x)"
check {[near [lindex [response::detector_gain [lreplace $thr 16 16 192.0] $dith] 0] [expr {1 / 8.0}] 1e-12]} "code 16 narrowed to 6 ps brings half of its upper edge's risers into the period: 1/8 ps"
set uneven [lreplace $dith 3 4 44.0 47.0]
check {[near [lindex [response::detector_gain $thr $uneven] 0] [expr {1 / 12.0}] 1e-12]} "uneven middle delays leave it: the step is the first-to-last span over 7"
set big [lmap t $thr {expr {1.5 * $t}}]
check {[near [lindex [response::detector_gain $big [lmap d $dith {expr {1.5 * $d}}]] 0] [expr {1 / 18.0}] 1e-12]} "a TDC and dither 1.5 times slower read 1/18 ps"
check {[catch {response::detector_gain [lrange $thr 0 30] $dith}]} "31 thresholds fail"
check {[catch {response::detector_gain $thr [lreverse $dith]}]} "a falling dither fails"

# garbled inputs fail
check {[catch {response::transfer {1 2 x} {0 1 2} 1.0 2e6}]} "a non-number fails"
check {[catch {response::transfer {1 2 3} {0 1 2} 1.0 2e6}]} "samples short of a period fail"
check {[catch {response::transfer {1 2 3} {0 1} 1.0 2e6}]} "unequal lists fail"
check {[catch {response::transfer [lrepeat 500 0.0] [lrepeat 500 0] 0 2e6}]} "zero amplitude fails"
check {[catch {response::fit_gain {{1e6 1 0}} 0}]} "one point does not fit"

puts "failures = $failures"
exit [expr {$failures > 0}]
