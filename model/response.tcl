# response.tcl: the closed loop's phase transfer from REF to DIV_RT

namespace eval response {
    variable t_ref 8e-9
    variable pi 3.141592653589793
}

# The transfer H = Y/M at fm from a run with REF modulated by amp (ps) at fm
# (Hz) and phase (rad): x_k is the lag behind the modulated REF edge k (the
# model's x), so the DIV_RT edge moves by y_k = x_k + m_k with
# m_k = amp sin(2 pi fm T k + phase). ks: the REF edge of each x. Only whole
# modulation periods are used: the last ones that fit in the samples. Other
# tones in the same run drop out when the samples hold whole periods of each.
# Returns {re im}.
proc response::transfer {xs ks amp fm {phase 0.0}} {
    variable t_ref
    variable pi
    if {[llength $xs] != [llength $ks]} { error "response: [llength $xs] samples for [llength $ks] edges" }
    foreach v [concat $xs $ks [list $amp $fm $phase]] {
        if {![string is double -strict $v]} { error "response: '$v' is not a number" }
    }
    if {$amp <= 0 || $fm <= 0} { error "response: amplitude and frequency must be positive" }
    set per [expr {1.0 / ($fm * $t_ref)}]
    set nper [expr {int([llength $xs] / $per)}]
    if {$nper < 1} { error "response: [llength $xs] samples hold no whole period of $fm Hz" }
    set n [expr {int(round($nper * $per))}]
    set n [expr {min($n, [llength $xs])}]
    set yr 0.0; set yi 0.0; set mr 0.0; set mi 0.0
    foreach x [lrange $xs end-[expr {$n - 1}] end] k [lrange $ks end-[expr {$n - 1}] end] {
        set w [expr {2 * $pi * $fm * $t_ref * $k}]
        set m [expr {$amp * sin($w + $phase)}]
        set y [expr {$x + $m}]
        # phasors of sines: sin w is the real axis, cos w the imaginary
        set yr [expr {$yr + $y * sin($w)}]
        set yi [expr {$yi + $y * cos($w)}]
        set mr [expr {$mr + $m * sin($w)}]
        set mi [expr {$mi + $m * cos($w)}]
    }
    return [response::cdiv $yr $yi $mr $mi]
}

# The loop's transfer at f for loop gain g and shift s, nominal gains
# (Kp = 8 2^s, Ki = 2^-3 2^s): the TDC sample of edge k sets FINE on edge
# k + 1, and FINE reaches the DCO `late` of a REF cycle after that edge, so
#   L(z) = g (Kp + Ki / (1 - 1/z)) ((1 - late) + late/z) z^-2 / (1 - 1/z).
# G* = 0.0135 gives 2.99 MHz and 0.9 dB with late = 0 (the architecture).
proc response::loop {g s f {late 0.0}} {
    variable t_ref
    variable pi
    set w [expr {2 * $pi * $f * $t_ref}]
    # 1/z = e^-jw
    set zr [expr {cos($w)}]; set zi [expr {-sin($w)}]
    set kp [expr {8.0 * 2.0 ** $s}]
    set ki [expr {0.125 * 2.0 ** $s}]
    # 1 - 1/z
    set ar [expr {1 - $zr}]; set ai [expr {-$zi}]
    # D = kp + ki / (1 - 1/z)
    lassign [response::cdiv $ki 0 $ar $ai] qr qi
    set dr [expr {$kp + $qr}]; set di $qi
    # ((1 - late) + late/z) z^-2
    set z2r [expr {cos(2 * $w)}]; set z2i [expr {-sin(2 * $w)}]
    set pr [expr {(1 - $late) + $late * $zr}]; set pi_ [expr {$late * $zi}]
    lassign [response::cmul $pr $pi_ $z2r $z2i] pr pi_
    lassign [response::cmul $dr $di $pr $pi_] lr li
    lassign [response::cdiv $lr $li $ar $ai] lr li
    set lr [expr {$g * $lr}]; set li [expr {$g * $li}]
    return [response::cdiv $lr $li [expr {1 + $lr}] $li]
}

# The dithered detector's gain at its lock point (codes/ps). The dither
# delays the TDC's start by dith_0 + d h (h its measured step, d = 0 to 7),
# so over a block the mean code has a riser of 1/8 code at every
# thr_i + dith_0 + d h. The loop sits where the mean code is 15.5, midway
# between the 124th and 125th riser. We draw the mean code as the line
# through the risers' middles and take its rise over one dither period (8 h)
# centred there: an even TDC with h a step over 8 gives 1/step, and a
# narrow code 15 or 16 brings its neighbours' risers within the period.
# Returns {gain lock_point_ps}.
proc response::detector_gain {thr dith} {
    if {[llength $thr] != 32 || [llength $dith] != 8} { error "response: 32 thresholds and 8 dither delays needed" }
    set h [expr {([lindex $dith 7] - [lindex $dith 0]) / 7.0}]
    if {$h <= 0} { error "response: the dither's delays do not rise" }
    set risers {}
    foreach t $thr {
        for {set d 0} {$d < 8} {incr d} { lappend risers [expr {$t + [lindex $dith 0] + $d * $h}] }
    }
    set risers [lsort -real $risers]
    set x [expr {([lindex $risers 123] + [lindex $risers 124]) / 2.0}]
    set rise [expr {[response::mean_code $risers [expr {$x + 4 * $h}]] - [response::mean_code $risers [expr {$x - 4 * $h}]]}]
    return [list [expr {$rise / (8 * $h)}] $x]
}

# The mean code at x on the line through the risers' middles: riser j
# (sorted, from 0) has its middle at (j + 1/2)/8.
proc response::mean_code {risers x} {
    if {$x <= [lindex $risers 0] || $x >= [lindex $risers end]} { error "response: $x ps is outside the TDC's risers" }
    set j 0
    while {[lindex $risers [expr {$j + 1}]] <= $x} { incr j }
    set a [lindex $risers $j]
    set b [lindex $risers [expr {$j + 1}]]
    return [expr {($j + 0.5 + ($x - $a) / ($b - $a)) / 8.0}]
}

proc response::cmul {a b c d} { return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]] }
proc response::cdiv {a b c d} {
    set den [expr {$c * $c + $d * $d}]
    return [list [expr {($a * $c + $b * $d) / $den}] [expr {($b * $c - $a * $d) / $den}]]
}
proc response::db {h} { return [expr {20 * log10(hypot([lindex $h 0], [lindex $h 1]))}] }

# -3 dB frequency (Hz) and peaking (dB, 0 without a peak) of the loop model.
proc response::bandwidth {g s {late 0.0}} {
    set peak 0.0
    set f3 ""
    set prev 0.0
    for {set i 1} {$i <= 2000} {incr i} {
        set f [expr {$i * 10e3}]
        set d [response::db [response::loop $g $s $f $late]]
        if {$d > $peak} { set peak $d }
        if {$f3 eq "" && $d < -3} {
            # between the last two points
            set f3 [expr {$f - 10e3 * ($d + 3) / ($d - $prev)}]
        }
        set prev $d
    }
    if {$f3 eq ""} { error "response: no -3 dB point below 20 MHz for g = $g" }
    return [list $f3 $peak]
}

# The loop gain that fits measured transfers best: least squares of the
# complex difference over the points (list of {f re im}), searched on a
# log grid of g, then refined by golden section.
proc response::fit_gain {pts s {late 0.0}} {
    if {[llength $pts] < 2} { error "response: a fit needs at least 2 points" }
    set cost {{g pts s late} {
        set c 0.0
        foreach pt $pts {
            lassign $pt f re im
            lassign [response::loop $g $s $f $late] hr hi
            set c [expr {$c + ($hr - $re) ** 2 + ($hi - $im) ** 2}]
        }
        return $c
    }}
    set best ""
    for {set i 0} {$i <= 80} {incr i} {
        set g [expr {0.001 * 10 ** ($i / 40.0)}]
        set c [apply $cost $g $pts $s $late]
        if {$best eq "" || $c < [lindex $best 1]} { set best [list $g $c] }
    }
    set a [expr {[lindex $best 0] / 10 ** (1 / 40.0)}]
    set b [expr {[lindex $best 0] * 10 ** (1 / 40.0)}]
    set r 0.6180339887498949
    for {set i 0} {$i < 60} {incr i} {
        set c1 [expr {$b - $r * ($b - $a)}]
        set c2 [expr {$a + $r * ($b - $a)}]
        if {[apply $cost $c1 $pts $s $late] < [apply $cost $c2 $pts $s $late]} { set b $c2 } else { set a $c1 }
    }
    return [expr {($a + $b) / 2}]
}
