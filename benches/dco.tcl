# dco.tcl: range, band overlap and the core's budgets of the DCO with its coil and bias

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib dco.tcl]

set dir [sim::rundir dco]
set corner [sim::corner]
set dco::step 5e-12
set t0 [clock seconds]

# Settling times (s). The first window after the kick waits longest; a
# CAP change leaves the switched cells' inner nodes to their weak pulls, so
# every CAP code gets its own run. AIF and FINE settle within a few cycles; a
# GCB step moves the DAC reference vfp for a few ns. The frequency still
# creeps by a few hundred ppm over the first ~30 ns after start-up, so slopes
# are taken late in a long run and as 112/144/112 sandwiches, which cancel a
# linear drift.
set t_kick 6e-9
set t_code 1.5e-9
set t_gcb 6e-9
set t_count 1.3e-9

proc codes {aic cap aif fine {gcb 0}} {
    return [dict create aic $aic cap $cap aif $aif fine $fine gcb $gcb]
}
proc window {c settle {count ""}} {
    if {$count eq ""} { set count $::t_count }
    return [dict create codes $c settle $settle count $count]
}

# every window's swing and supply current, for the worst over the bench
set seen {}
proc run {tag windows {en_at ""}} {
    global dir seen
    set r [dco::sweep $dir $tag $windows "" $en_at]
    foreach x [lindex $r 0] w $windows {
        lappend seen [list [dict get $x swing] [dict get $x idd] [dict get $w codes]]
    }
    return $r
}
proc freqs {r} { return [lmap x [lindex $r 0] {dict get $x f}] }

dco::selftest $dir

# coil Q
set coil [sim::run $dir coil_q.cir "* coil Q at the corner
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
X1 tp tn 0 0 leeway_coil
I1 tn tp dc 0 ac 1
.control
ac lin 3 3.9e9 4.1e9
let zd = v(tp) - v(tn)
let q = imag(zd)/real(zd)
let lh = imag(zd)/(2*pi*frequency)
meas ac coil_q find q at=4e9
meas ac coil_lh find lh at=4e9
.endc
.end
"]
sim::figure coil_q [sim::value $coil coil_q] %.2f
sim::figure coil_l_nh [expr {[sim::value $coil coil_lh] * 1e9}] %.2f

# range
set fmax [lindex [freqs [run fmax [list [window [codes 3 0 7 255] 8e-9 2e-9]]]] 0]
set fmin [lindex [freqs [run fmin [list [window [codes 0 31 0 0] 8e-9 2e-9]]]] 0]
sim::figure fmin_ghz [expr {$fmin / 1e9}] %.4f
sim::figure fmax_ghz [expr {$fmax / 1e9}] %.4f
sim::figure reach [expr {$fmax / $fmin}] %.4f

# AIC at mid-codes
set fa [freqs [run aic [list [window [codes 0 16 4 128] $t_kick] [window [codes 1 16 4 128] $t_code] \
    [window [codes 2 16 4 128] $t_code] [window [codes 3 16 4 128] $t_code]]]]
for {set a 0} {$a < 3} {incr a} {
    sim::figure aic_step${a}_pct [expr {100.0 * ([lindex $fa [expr {$a + 1}]] / [lindex $fa $a] - 1)}] %.2f
}
sim::figure aic_span_pct [expr {100.0 * ([lindex $fa 3] / [lindex $fa 0] - 1)}] %.2f

# the AIC the search takes for each target: the largest with f <= target
set wlo 3.90e9
set whi 4.10e9
proc search_aic {target} {
    global fa
    set aic 0
    for {set a 0} {$a < 4} {incr a} { if {[lindex $fa $a] <= $target} { set aic $a } }
    return $aic
}
set shares {}
set a [search_aic $wlo]
set lo $wlo
for {set b [expr {$a + 1}]} {$b < 4} {incr b} {
    set edge [lindex $fa $b]
    if {$edge > $lo && $edge < $whi} {
        lappend shares [list $a $lo $edge]
        set a $b
        set lo $edge
    }
}
lappend shares [list $a $lo $whi]

# bands: band(CAP) = [f(AIF 0, FINE 0), f(AIF 7, FINE 255)], one run a CAP code
proc band {a c} {
    global lo_ hi_ t_kick t_code
    if {[dict exists $lo_ $a,$c]} return
    lassign [freqs [run band_a${a}_c$c [list [window [codes $a $c 0 0] $t_kick] [window [codes $a $c 7 255] $t_code]]]] lo hi
    dict set lo_ $a,$c $lo
    dict set hi_ $a,$c $hi
}
set lo_ [dict create]
set hi_ [dict create]
set worst {}
set capstep {}
foreach share $shares {
    lassign $share a slo shi
    # start at the CAP code the frequency plan puts at the share's centre (15 MHz a
    # step from CAP 16), then widen both ways until the bands leave the share
    set c [expr {int(round(16 + ([lindex $fa $a] - ($slo + $shi) / 2.0) / 15e6))}]
    set c [expr {min(31, max(0, $c))}]
    band $a $c
    set cmin $c
    while {$cmin > 0 && [dict get $lo_ $a,$cmin] <= $shi} { incr cmin -1; band $a $cmin }
    set cmax $c
    while {$cmax < 31 && [dict get $hi_ $a,$cmax] >= $slo} { incr cmax; band $a $cmax }
    set inside {}
    for {set k $cmin} {$k <= $cmax} {incr k} {
        if {[dict get $hi_ $a,$k] >= $slo && [dict get $lo_ $a,$k] <= $shi} { lappend inside $k }
    }
    if {[llength $inside] == 0} { sim::fail "no CAP band at AIC $a meets [expr {$slo/1e9}]..[expr {$shi/1e9}] GHz ($dir)" }
    puts "# AIC $a covers [format %.4f [expr {$slo/1e9}]]..[format %.4f [expr {$shi/1e9}]] GHz with CAP [lindex $inside 0]..[lindex $inside end]"
    foreach k $inside {
        set lo [dict get $lo_ $a,$k]
        set hi [dict get $hi_ $a,$k]
        lappend capstep [list $a $k $lo $hi]
        set k1 [expr {$k + 1}]
        if {$k1 ni $inside} { continue }
        set lo1 [dict get $lo_ $a,$k1]
        set hi1 [dict get $hi_ $a,$k1]
        set ov [expr {100.0 * ($hi1 - $lo) / min($hi - $lo, $hi1 - $lo1)}]
        puts [format "# AIC %d CAP %2d: %.4f..%.4f GHz; overlap with CAP %2d: %.1f %%" $a $k \
            [expr {$lo/1e9}] [expr {$hi/1e9}] $k1 $ov]
        if {$worst eq "" || $ov < $worst} { set worst $ov }
    }
}
if {$worst eq ""} { sim::fail "fewer than two adjacent CAP bands over 3.90..4.10 GHz ($dir)" }
sim::figure overlap_pct $worst %.2f
set steps {}
foreach a [lsort -unique [lmap b $capstep {lindex $b 0}]] {
    set mine [lsearch -all -inline -index 0 $capstep $a]
    if {[llength $mine] < 2} { continue }
    set first [lindex $mine 0]
    set last [lindex $mine end]
    set s [expr {([lindex $first 2] - [lindex $last 2]) / ([lindex $last 1] - [lindex $first 1])}]
    lappend steps $s
    sim::figure cap_step_aic${a}_mhz [expr {$s / 1e6}] %.2f
}

# the band holding 4.0 GHz: nearest band centre among the search's AIC
set a4 [search_aic 4.0e9]
set c4 {}
foreach b $capstep {
    lassign $b a k lo hi
    if {$a == $a4 && $lo <= 4.0e9 && $hi >= 4.0e9} {
        set d [expr {abs(($lo + $hi) / 2 - 4.0e9)}]
        if {$c4 eq "" || $d < $dc} { set c4 $k; set dc $d }
    }
}
if {$c4 eq ""} { sim::fail "no band holds 4.0 GHz ($dir)" }
puts "# band for the FINE figures: AIC $a4, CAP $c4, AIF 4"

# start-up from en at that band, then FINE, AIF and the GCB table
# en rises at 1 ns with no kick; the first window starts 100 ns after en.
# The last window returns to the first one's codes and is the settled
# frequency the 100 ns figure is judged against. k(g) is the FINE slope over
# 112..144 at GCB g over the same at GCB 0 (the slope the loop-gain tuning
# measures around mid-code), GCB stepped up one code at a time.
set en_at 1e-9
set w [list [window [codes $a4 $c4 4 128] [expr {$en_at + 100e-9}] 2e-9]]
foreach fine {112 127 128 144 0 255} { lappend w [window [codes $a4 $c4 4 $fine] $t_code] }
foreach aif {0 7} { lappend w [window [codes $a4 $c4 $aif 128] $t_code] }
for {set g 0} {$g < 16} {incr g} {
    lappend w [window [codes $a4 $c4 4 112 $g] $t_gcb]
    lappend w [window [codes $a4 $c4 4 144 $g] $t_code]
    lappend w [window [codes $a4 $c4 4 112 $g] $t_code]
}
lappend w [window [codes $a4 $c4 4 128] 20e-9 2e-9]
set r [run fine $w $en_at]
set fs [freqs $r]
lassign [lrange $fs 0 8] f100 f112 f127 f128 f144 f0 f255 faif0 faif7
set fset [lindex $fs end]
sim::figure f_100ns_ppm [expr {1e6 * ($f100 / $fset - 1)}] %.1f
sim::figure f_return_ppm [expr {1e6 * ($f128 / $fset - 1)}] %.1f
# start-up time: en to the first rising crossing of half the swing at 100 ns
set half [expr {[dict get [lindex $r 0 0] swing] / 2.0}]
if {[catch {dco::level_time [file join $dir dco_fine.vd] $half} tl]} {
    sim::fail "start-up: $tl ($dir)"
}
sim::figure startup_ns [expr {($tl - $en_at) * 1e9}] %.2f

set kdco [expr {($f255 - $f0) / 255.0}]
sim::figure kdco_khz [expr {$kdco / 1e3}] %.2f
sim::figure kdco_mid_khz [expr {($f144 - $f112) / 32.0 / 1e3}] %.2f
sim::figure fine_reach_mhz [expr {min($f255 - $f128, $f128 - $f0) / 1e6}] %.3f
set lsb16 [expr {16.0 * ($f127 - $f112) / 15.0}]
sim::figure unary_step_err_pct [expr {100.0 * (($f128 - $f112) - $lsb16) / $lsb16}] %.2f
sim::figure aif_step_mhz [expr {($faif7 - $faif0) / 7.0 / 1e6}] %.3f
sim::figure aif_span_mhz [expr {($faif7 - $faif0) / 1e6}] %.2f
set cstep [expr {[llength $steps] ? [tcl::mathfunc::max {*}[lmap s $steps {expr {abs($s)}}]] : 0}]
if {$cstep <= 0} { sim::fail "no CAP step measured for the AIF span ($dir)" }
sim::figure aif_span_cap_steps [expr {($faif7 - $faif0) / $cstep}] %.2f

set slopes {}
for {set g 0} {$g < 16} {incr g} {
    lassign [lrange $fs [expr {9 + 3*$g}] [expr {11 + 3*$g}]] la hi lb
    lappend slopes [expr {($hi - ($la + $lb) / 2.0) / 32.0}]
}
set s0 [lindex $slopes 0]
if {$s0 <= 0} { sim::fail "FINE slope at GCB 0 is not positive ($dir)" }
set k [lmap s $slopes {expr {$s / $s0}}]
puts "# k(0..15) at AIC $a4 CAP $c4: [join [lmap x $k {format %.3f $x}]]"
for {set g 0} {$g < 16} {incr g} { sim::figure gcb_k$g [lindex $k $g] %.4f }
sim::figure gcb_kmax [lindex $k 15] %.3f
sim::figure gcb_step_first_pct [expr {100.0 * ([lindex $k 1] - 1)}] %.2f
set steps_k {}
for {set g 1} {$g < 16} {incr g} {
    lappend steps_k [expr {100.0 * ([lindex $k $g] / [lindex $k [expr {$g - 1}]] - 1)}]
}
sim::figure gcb_step_min_pct [tcl::mathfunc::min {*}$steps_k] %.2f
sim::figure gcb_step_max_pct [tcl::mathfunc::max {*}$steps_k] %.2f

# startup loop gain at the lowest-Q setting, and en low
# Loop gain = (negative conductance of the pair) / (tank loss), both the real
# part of the differential admittance at the tank's resonance, small signal at
# the DC operating point: Re Y with the pair's tail off minus Re Y with it on,
# over Re Y with it off. The tail goes off by holding its diode's input at 0 V.
proc acdeck {pair} {
    global dir
    if {$pair} { set tail "Vtail ib_dco_b ib_dco 0" } else { set tail "Vtail ib_dco 0 0\nXLdco ib_dco_b ib_dco_b 0 0 sg13_lv_nmos w=2u l=0.5u" }
    return "* small-signal tank admittance, lowest-Q setting
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
Vddb vddb 0 \{vdd\}
Xbias vddb 0 ib_dco_b ib_ai ib_div ib_buf leeway_bias
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.5u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u
$tail
[dco::code_sources [codes 3 31 0 0]]
Xdco $dco::ports leeway_dco
$dco::loads
Iac tn tp dc 0 ac 1
.control
ac lin 701 2.5e9 6.0e9
let yd = 1/(v(tp) - v(tn))
let yi = imag(yd)
let yr = real(yd)
meas ac f_res when yi=0
meas ac g_res find yr when yi=0
.endc
.end
"
}
set on  [sim::run $dir ac_on.cir  [acdeck 1]]
set off [sim::run $dir ac_off.cir [acdeck 0]]
set gon [sim::value $on g_res]
set goff [sim::value $off g_res]
if {$goff <= 0} { sim::fail "tank loss not positive with the pair off ($dir)" }
sim::figure startup_gain [expr {($goff - $gon) / $goff}] %.3f

set enoff [sim::run $dir en_off.cir "* supply current with en low
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil leeway_bias}]
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 0
[dco::bias_lines]
[dco::code_sources [codes 1 16 4 128]]
Xdco $dco::ports leeway_dco
.control
op
let idd_off = -i(vdd)
print idd_off
.endc
.end
"]
sim::figure idd_off_ua [expr {[sim::value $enoff idd_off] * 1e6}] %.3f

# swing and current over every window of this bench
set smin {}
set imax 0
foreach s $seen {
    lassign $s sw i c
    if {$smin eq "" || $sw < [lindex $smin 0]} { set smin [list $sw $c] }
    if {$i > $imax} { set imax $i }
}
sim::figure swing_min_vpk [lindex $smin 0] %.3f
puts "# lowest swing at codes [lindex $smin 1]"
sim::figure idd_max_ma [expr {$imax * 1e3}] %.3f

# cost
sim::figure transients $dco::transients %d
sim::figure windows $dco::nwindows %d
sim::figure points $dco::points %d
if {$corner eq "tt"} {
    set ok [expr {$fmin <= 3.55e9 && $fmax >= 4.55e9 ? "met" : "MISSED"}]
    puts [format "# frequency plan at tt: span %.3f..%.3f GHz against <= 3.55 and >= 4.55 GHz, reach %.3f against >= 1.30: %s" \
        [expr {$fmin/1e9}] [expr {$fmax/1e9}] [expr {$fmax/$fmin}] $ok]
} else {
    set ok [expr {$fmin <= 3.85e9 && $fmax >= 4.15e9 ? "met" : "MISSED"}]
    puts [format "# frequency plan at %s: span %.3f..%.3f GHz against <= 3.85 and >= 4.15 GHz: %s" \
        $corner [expr {$fmin/1e9}] [expr {$fmax/1e9}] $ok]
}
puts "# dco bench at $corner: [expr {[clock seconds] - $t0}] s, run folder $dir"
