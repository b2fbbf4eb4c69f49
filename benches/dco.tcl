# dco.tcl: the `dco` bench. Transistor DCO core with its coil (leeway_dco) at
# the corner it is run, loaded by 20 fF a side for each of the CML /2 and the
# output buffer. Rows: range_low (dco.fmin_ghz <= 3.90), range_high
# (dco.fmax_ghz >= 4.10), band_overlap (dco.overlap_pct >= 20). It also prints
# the span against the frequency plan (the architecture: Codes and frequency
# plan; design review R8) and the figures of the code banks.
#
# Procedure (every frequency: one kicked transient, benches/lib/dco.tcl):
#   1. coil Q at the corner's temperature (AC, differential, ct grounded)
#   2. fmin: AIC 0, CAP 31, AIF 0, FINE 0; fmax: AIC 3, CAP 0, AIF 7, FINE 255
#      (GCB 0 for both: the codes the search reaches)
#   3. AIC: f at AIC 0..3 with CAP 16, AIF 4, FINE 128 -> the AIC the search
#      takes for each target in 3.90..4.10 GHz (the largest with f <= target)
#   4. bands at that AIC: band(CAP) = [f(AIF 0, FINE 0), f(AIF 7, FINE 255)],
#      GCB 0, for every CAP whose band meets the AIC's share of 3.90..4.10;
#      overlap of CAP c and c+1 = (hi(c+1) - lo(c)) / narrower width; the
#      figure is the worst pair (architecture: Codes and frequency plan)
#   5. at the band holding 4.0 GHz: KDCO, FINE reach, unary-cell step, GCB k
#      (local slope over FINE 112..144 against GCB 0), AIF span
#   6. startup loop gain at the lowest-Q setting (AC: tank admittance with the
#      cross-coupled pair on and off); supply current with en low (op)
# Cost: 2 transients a CAP band (10 ns, ~2000 time points; 40-50 when the
# window spans two AIC codes) and ~22 others (16 ns, ~3200 points) at 5 ps;
# the counts are printed (transients, points): ~12-13 min a corner here.

source [file join [file dirname [info script]] lib sim.tcl]
source [file join [file dirname [info script]] lib dco.tcl]

set dir [sim::rundir dco]
set corner [sim::corner]
set tmax 16e-9
set tband 10e-9
set dco::step 5e-12
set t0 [clock seconds]

proc codes {aic cap aif fine {gcb 0}} {
    return [dict create aic $aic cap $cap aif $aif fine $fine gcb $gcb]
}
proc f {tag c {tm ""}} {
    global dir tmax swings
    if {$tm eq ""} { set tm $tmax }
    set r [dco::measure $dir $tag $c "" $tm]
    lappend swings [list [dict get $r swing] $c [dict get $r idd]]
    return [dict get $r f]
}
set swings {}

# ---- 1. coil Q (AC run of leeway_coil alone)
set coil [sim::run $dir coil_q.cir "* coil Q at the corner
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil}]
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

# ---- 2. range
set fmin [f fmin [codes 0 31 0 0]]
set fmax [f fmax [codes 3 0 7 255]]
sim::figure fmin_ghz [expr {$fmin / 1e9}] %.4f
sim::figure fmax_ghz [expr {$fmax / 1e9}] %.4f
sim::figure reach [expr {$fmax / $fmin}] %.4f

# ---- 3. AIC at mid-codes, and the AIC the search takes across 3.90..4.10
set fa {}
for {set a 0} {$a < 4} {incr a} { lappend fa [f aic$a [codes $a 16 4 128]] }
for {set a 0} {$a < 3} {incr a} {
    sim::figure aic_step${a}_pct [expr {100.0 * ([lindex $fa [expr {$a + 1}]] / [lindex $fa $a] - 1)}] %.2f
}
sim::figure aic_span_pct [expr {100.0 * ([lindex $fa 3] / [lindex $fa 0] - 1)}] %.2f
set wlo 3.90e9
set whi 4.10e9
proc search_aic {target} {
    global fa
    set aic 0
    for {set a 0} {$a < 4} {incr a} { if {[lindex $fa $a] <= $target} { set aic $a } }
    return $aic
}
# each AIC's share of the window: [lo, hi)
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

# ---- 4. bands and their overlap
set worst {}
set capstep {}
foreach share $shares {
    lassign $share a slo shi
    set lo_ [dict create]
    set hi_ [dict create]
    proc band {a c} {
        upvar 1 lo_ lo_ hi_ hi_
        if {![dict exists $lo_ $c]} {
            dict set lo_ $c [f band_a${a}_c${c}_lo [codes $a $c 0 0] $::tband]
            dict set hi_ $c [f band_a${a}_c${c}_hi [codes $a $c 7 255] $::tband]
        }
    }
    # start at the CAP code whose mid-point the plan puts at the share's centre
    # (15 MHz a CAP step from CAP 16), then widen both ways until the bands
    # leave the share
    set fm [lindex $fa $a]
    set c [expr {int(round(16 + ($fm - ($slo + $shi) / 2.0) / 15e6))}]
    if {$c < 0} { set c 0 }
    if {$c > 31} { set c 31 }
    band $a $c
    set cmin $c
    while {$cmin > 0 && [dict get $lo_ $cmin] <= $shi} { incr cmin -1; band $a $cmin }
    set cmax $c
    while {$cmax < 31 && [dict get $hi_ $cmax] >= $slo} { incr cmax; band $a $cmax }
    set inside {}
    for {set k $cmin} {$k <= $cmax} {incr k} {
        if {[dict get $hi_ $k] >= $slo && [dict get $lo_ $k] <= $shi} { lappend inside $k }
    }
    if {[llength $inside] == 0} { sim::fail "no CAP band at AIC $a meets [expr {$slo/1e9}]..[expr {$shi/1e9}] GHz ($dir)" }
    puts "# AIC $a covers [format %.4f [expr {$slo/1e9}]]..[format %.4f [expr {$shi/1e9}]] GHz with CAP [lindex $inside 0]..[lindex $inside end]"
    foreach k $inside {
        lappend capstep [list $a $k [dict get $lo_ $k] [dict get $hi_ $k]]
        set k1 [expr {$k + 1}]
        if {[lsearch $inside $k1] < 0} { continue }
        set w0 [expr {[dict get $hi_ $k] - [dict get $lo_ $k]}]
        set w1 [expr {[dict get $hi_ $k1] - [dict get $lo_ $k1]}]
        set ov [expr {100.0 * ([dict get $hi_ $k1] - [dict get $lo_ $k]) / min($w0, $w1)}]
        puts [format "# AIC %d CAP %2d: %.4f..%.4f GHz; overlap with CAP %2d: %.1f %%" $a $k \
            [expr {[dict get $lo_ $k]/1e9}] [expr {[dict get $hi_ $k]/1e9}] $k1 $ov]
        if {$worst eq "" || $ov < $worst} { set worst $ov }
    }
}
if {$worst eq ""} { sim::fail "fewer than two adjacent CAP bands over 3.90..4.10 GHz ($dir)" }
sim::figure overlap_pct $worst %.2f
# mean CAP step (band bottoms) at each AIC whose share holds bands
foreach a [lsort -unique [lmap b $capstep {lindex $b 0}]] {
    set mine [lsearch -all -inline -index 0 $capstep $a]
    if {[llength $mine] < 2} { continue }
    set first [lindex $mine 0]
    set last [lindex $mine end]
    sim::figure cap_step_aic${a}_mhz [expr {([lindex $first 2] - [lindex $last 2]) / ([lindex $last 1] - [lindex $first 1]) / 1e6}] %.2f
}

# ---- 5. the band holding 4.0 GHz: FINE, GCB, AIF
set a4 [search_aic 4.0e9]
set c4 {}
foreach b $capstep {
    lassign $b a k lo hi
    if {$a == $a4 && $lo <= 4.0e9 && $hi >= 4.0e9} {
        if {$c4 eq "" || abs(($lo + $hi) / 2 - 4.0e9) < $dc} { set c4 $k; set dc [expr {abs(($lo + $hi) / 2 - 4.0e9)}] }
    }
}
if {$c4 eq ""} { sim::fail "no band holds 4.0 GHz ($dir)" }
puts "# band for the FINE figures: AIC $a4, CAP $c4, AIF 4"
set f0   [f fine0   [codes $a4 $c4 4 0]]
set f112 [f fine112 [codes $a4 $c4 4 112]]
set f127 [f fine127 [codes $a4 $c4 4 127]]
set f128 [f fine128 [codes $a4 $c4 4 128]]
set f255 [f fine255 [codes $a4 $c4 4 255]]
set kdco [expr {($f255 - $f0) / 255.0}]
sim::figure kdco_khz [expr {$kdco / 1e3}] %.2f
sim::figure kdco_mid_khz [expr {($f127 - $f112) / 15.0 / 1e3}] %.2f
sim::figure fine_reach_mhz [expr {min($f255 - $f128, $f128 - $f0) / 1e6}] %.3f
set lsb16 [expr {16.0 * ($f127 - $f112) / 15.0}]
sim::figure unary_step_err_pct [expr {100.0 * (($f128 - $f112) - $lsb16) / $lsb16}] %.2f
# GCB: k(g) = local FINE slope over 112..144 at GCB g / the same at GCB 0
# (the slope the loop-gain tuning measures around mid-code)
set f144 [f fine144 [codes $a4 $c4 4 144]]
set s0 [expr {($f144 - $f112) / 32.0}]
set k {}
foreach g {1 14 15} {
    set lo [f gcb${g}_112 [codes $a4 $c4 4 112 $g]]
    set hi [f gcb${g}_144 [codes $a4 $c4 4 144 $g]]
    dict set k $g [expr {($hi - $lo) / 32.0 / $s0}]
}
sim::figure gcb_kmax [dict get $k 15] %.3f
sim::figure gcb_step_first_pct [expr {100.0 * ([dict get $k 1] - 1)}] %.2f
sim::figure gcb_step_last_pct [expr {100.0 * ([dict get $k 15] / [dict get $k 14] - 1)}] %.2f
set faif0 [f aif0 [codes $a4 $c4 0 128]]
set faif7 [f aif7 [codes $a4 $c4 7 128]]
sim::figure aif_step_mhz [expr {($faif7 - $faif0) / 7.0 / 1e6}] %.3f
sim::figure aif_span_mhz [expr {($faif7 - $faif0) / 1e6}] %.2f

# ---- 6. startup loop gain at the lowest-Q setting, and en low
# Loop gain = (negative conductance of the pair) / (tank loss), both the real
# part of the differential admittance at the tank's resonance, small signal at
# the DC operating point: Re Y with the pair's tail off minus Re Y with it on,
# over Re Y with it off.
proc acdeck {tailsrc} {
    global dir
    return "* small-signal tank admittance, lowest-Q setting
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil}]
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
$tailsrc
Iib_ai vdd ib_ai 50u
[dco::code_sources [codes 3 31 0 0]]
Xdco $dco::ports leeway_dco
$dco::loads
Iac tn tp dc 0 ac 1
.control
ac lin 401 3.0e9 5.0e9
let yd = 1/(v(tp) - v(tn))
let yi = imag(yd)
let yr = real(yd)
meas ac f_res when yi=0
meas ac g_res find yr when yi=0
.endc
.end
"
}
set on  [sim::run $dir ac_on.cir  [acdeck "Iib_dco vdd ib_dco 50u"]]
set off [sim::run $dir ac_off.cir [acdeck "Iib_dco vdd ib_dco 0"]]
set gon [sim::value $on g_res]
set goff [sim::value $off g_res]
if {$goff <= 0} { sim::fail "tank loss not positive with the pair off ($dir)" }
sim::figure startup_gain [expr {($goff - $gon) / $goff}] %.3f

set enoff [sim::run $dir en_off.cir "* supply current with en low
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil}]
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 0
Iib_dco vdd ib_dco 50u
Iib_ai vdd ib_ai 50u
[dco::code_sources [codes 1 16 4 128]]
Xdco $dco::ports leeway_dco
.control
op
let idd_off = -i(vdd) - 100e-6
print idd_off
.endc
.end
"]
sim::figure idd_off_ua [expr {[sim::value $enoff idd_off] * 1e6}] %.3f

# ---- swing and current over every transient of this bench
set smin {}
set imax 0
foreach s $swings {
    lassign $s sw c i
    if {$smin eq "" || $sw < [lindex $smin 0]} { set smin [list $sw $c] }
    if {$i > $imax} { set imax $i }
}
sim::figure swing_min_vpk [lindex $smin 0] %.3f
puts "# lowest swing at codes [lindex $smin 1]"
sim::figure idd_max_ma [expr {$imax * 1e3}] %.3f

# ---- optional (DCO_STARTUP=1): start-up after en and frequency 100 ns later
# en rises at 5 ns (50 ps edge) with the mid-codes; t_start is the time from en
# to the first crossing of half the final swing; f_100ns over 105..115 ns is
# compared with the settled frequency over 145..160 ns.
if {[info exists ::env(DCO_STARTUP)] && $::env(DCO_STARTUP)} {
    set c [codes 1 16 4 128]
    set ncyc1 [expr {int(10e-9 * $dco::fslow) - 1}]
    set ncyc2 [expr {int(15e-9 * $dco::fslow) - 1}]
    set st [sim::run $dir startup.cir "* start-up after en
.include [sim::header $dir]
.include [sim::netlist $dir {leeway_dco_core leeway_coil}]
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
Ven en 0 pwl(0 0 5n 0 5.05n \{vdd\})
Iib_dco vdd ib_dco 50u
Iib_ai vdd ib_ai 50u
[dco::code_sources $c]
Xdco $dco::ports leeway_dco
$dco::loads
.control
tran $dco::step 160n 0 $dco::step
rusage all
let vd = v(tp) - v(tn)
meas tran sf max vd from=140n to=160n
let half = sf/2
set hv = \"\$&half\"
meas tran t_half when vd=\$hv rise=1
meas tran ta1 when vd=0 rise=1 from=105n
meas tran tb1 when vd=0 rise=[expr {$ncyc1 + 1}] from=105n
meas tran ta2 when vd=0 rise=1 from=145n
meas tran tb2 when vd=0 rise=[expr {$ncyc2 + 1}] from=145n
let f1 = $ncyc1/(tb1 - ta1)
let f2 = $ncyc2/(tb2 - ta2)
let ppm = 1e6*(f1 - f2)/f2
let t_start = t_half - 5e-9
print t_start f1 f2 ppm
.endc
.end
" [expr {int(1.25 * 160e-9 / $dco::step) + 400}]]
    sim::figure startup_ns [expr {[sim::value $st t_start] * 1e9}] %.2f
    sim::figure f_100ns_ppm [sim::value $st ppm] %.1f
}

# ---- span against the plan
sim::figure transients $dco::transients %d
sim::figure points $dco::points %d
if {$corner eq "tt"} {
    set ok [expr {$fmin <= 3.55e9 && $fmax >= 4.55e9 ? "met" : "MISSED"}]
    puts [format "# plan at tt (R8): span %.3f..%.3f GHz against <= 3.55 and >= 4.55 GHz, reach %.3f against >= 1.30: %s" \
        [expr {$fmin/1e9}] [expr {$fmax/1e9}] [expr {$fmax/$fmin}] $ok]
} else {
    set ok [expr {$fmin <= 3.85e9 && $fmax >= 4.15e9 ? "met" : "MISSED"}]
    puts [format "# plan at %s: span %.3f..%.3f GHz against <= 3.85 and >= 4.15 GHz: %s" \
        $corner [expr {$fmin/1e9}] [expr {$fmax/1e9}] $ok]
}
puts "# dco bench at $corner: [expr {[clock seconds] - $t0}] s, run folder $dir"
