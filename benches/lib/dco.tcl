# dco.tcl: how a bench measures the DCO (leeway_dco: core and coil)
#
# dco::measure runs one code setting: the tank is kicked (.ic puts tp/tn
# 50 mV either side of vdd), and the frequency is counted by ngspice .meas
# between the first and last rising zero crossing after dco::settle.
# dco::sweep steps one transient through several settings (windows); each
# crossing is placed by inverse cubic interpolation of the written waveform
# and a window's frequency is the fitted period of its crossings. Every
# transient is bounded by a count of time points (sim::run's limit).
#
# The real leeway_bias feeds ib_dco and ib_ai, on its own supply source so
# that i(vdd) is the core's current. Its current follows the reference over
# process and temperature (about 2x from -40 to 125 C), which the DCO's
# frequency depends on. Its ib_div and ib_buf outputs go into diode loads.
#
# Every deck carries the inputs of the CML /2 and the output buffer as 20 fF
# a side each (dco::loads); a caller that passes `extra` (the real cells on
# tp/tn) replaces these loads.
#
# Procs for other benches:
#   dco::freq dir tag codes extra tmax  -> frequency in Hz
#   dco::measure dir tag codes extra tmax -> dict f swing idd points
#   dco::sweep dir tag windows extra ?en_at? -> {one dict a window, crossings}
#   dco::near_lock dir target extra tmax -> dict aic cap aif fine gcb f_hz kdco_hz
#   dco::bias_lines -> the deck lines of the bias
# codes: a dict with aic cap aif fine gcb (integers; fine = fb + 16 * cells on).

if {[info commands sim::run] eq ""} {
    source [file join [file dirname [info script]] sim.tcl]
}

namespace eval dco {
    variable step 5e-12          ;# maximum time step (s): 50 a cycle at 4 GHz
    variable settle 6e-9         ;# start-up and settling before counting (s)
    variable fslow 3.2e9         ;# lowest frequency a window must hold (s^-1)
    variable loads "Cdiv_p tp 0 20f\nCdiv_n tn 0 20f\nCbuf_p tp 0 20f\nCbuf_n tn 0 20f"
    variable transients 0        ;# transients run so far by this bench
    variable points 0            ;# their time points, summed
    variable nwindows 0          ;# windows of stepped runs so far
    variable ports {vdd 0 tp tn en ib_dco ib_ai aic0 aic1 cap0 cap1 cap2 cap3 cap4 aif0 aif1 aif2 fb0 fb1 fb2 fb3 fu0 fu1 fu2 fu3 fu4 fu5 fu6 fu7 fu8 fu9 fu10 fu11 fu12 fu13 fu14 gcb0 gcb1 gcb2 gcb3}
}

# The code sources of one setting: every bit a DC level, 0 or vdd.
proc dco::code_sources {codes} {
    foreach k {aic cap aif fine gcb} {
        if {![dict exists $codes $k]} { sim::fail "dco: codes lack '$k' ($codes)" }
    }
    set lines {}
    foreach {name n} {aic 2 cap 5 aif 3 gcb 4} {
        set v [dict get $codes $name]
        if {$v < 0 || $v >= (1 << $n)} { sim::fail "dco: $name = $v is out of range" }
        for {set i 0} {$i < $n} {incr i} {
            lappend lines "V$name$i $name$i 0 \{[expr {($v >> $i) & 1}]*vdd\}"
        }
    }
    set fine [dict get $codes fine]
    if {$fine < 0 || $fine > 255} { sim::fail "dco: fine = $fine is out of range" }
    set fb [expr {$fine % 16}]
    set nu [expr {$fine / 16}]
    for {set i 0} {$i < 4} {incr i} {
        lappend lines "Vfb$i fb$i 0 \{[expr {($fb >> $i) & 1}]*vdd\}"
    }
    # unary cells: the thermometer the RTL decodes, fu0 first
    for {set i 0} {$i < 15} {incr i} {
        lappend lines "Vfu$i fu$i 0 \{[expr {$i < $nu ? 1 : 0}]*vdd\}"
    }
    return [join $lines \n]
}

# The bias of every DCO deck: leeway_bias on its own supply source, its two
# unused outputs into diode loads like the dividers' and the buffer's.
proc dco::bias_lines {} {
    return "Vddb vddb 0 \{vdd\}
Xbias vddb 0 ib_dco ib_ai ib_div ib_buf leeway_bias
XLdiv ib_div ib_div 0 0 sg13_lv_nmos w=2u l=0.5u
XLbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=0.5u"
}

# The leaf cells a deck needs: the core and its coil, or, when the caller
# adds its own lines beside the DCO (extra), every leaf block of spice/ (not
# the levels above, leeway_dco and leeway_pll). Under signoff the netlist is
# the bench's own ($SIGNOFF_NETLIST) whatever this returns.
proc dco::cells {extra} {
    if {$extra eq ""} { return {leeway_dco_core leeway_coil leeway_bias} }
    set cells {}
    foreach f [lsort [glob -directory [sim::path spice] leeway_*.spice]] {
        set c [file rootname [file tail $f]]
        if {$c ni {leeway_dco leeway_pll}} { lappend cells $c }
    }
    return $cells
}

# The deck of one frequency run. Measures: ta, tb (first and last counted
# rising crossings), the cycle count between them, the peak differential swing
# and the mean supply current over the counted window.
proc dco::deck {dir codes extra tmax} {
    variable step
    variable settle
    variable fslow
    variable loads
    variable ports
    set ncyc [expr {int(($tmax - $settle) * $fslow) - 1}]
    if {$ncyc < 10} { sim::fail "dco: tmax = $tmax leaves fewer than 10 cycles after settling" }
    if {$extra eq ""} { set extra $loads }
    set header [sim::header $dir]
    set cells [sim::netlist $dir [dco::cells $extra]]
    set dcof [sim::path spice/leeway_dco.spice]
    return "* leeway_dco frequency run, codes: $codes
.include $header
.include $cells
.include $dcof
Vdd vdd 0 \{vdd\}
Ven en 0 \{vdd\}
[dco::bias_lines]
[dco::code_sources $codes]
Xdco $ports leeway_dco
* beside the DCO (loads or the real cells on tp/tn)
$extra
* kick: tp/tn 50 mV either side of vdd at t = 0
.ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}
.options method=trap
.control
tran $step $tmax 0 $step
rusage all
let vd = v(tp) - v(tn)
* frequency: $ncyc cycles between the first rising crossing after settling and the last counted one
meas tran ta when vd=0 rise=1 from=$settle
meas tran tb when vd=0 rise=[expr {$ncyc + 1}] from=$settle
let fosc = $ncyc/(tb - ta)
print fosc
meas tran swing max vd from=$settle to=$tmax
meas tran idd avg i(vdd) from=$settle to=$tmax
.endc
.end
"
}

# Frequency (Hz) of the DCO at one code setting. tag names the deck in dir.
# tmax: the transient's stop time (s); its time points are bounded by
# 1.25 * tmax / step + 400.
proc dco::freq {dir tag codes extra tmax} {
    set r [dco::measure $dir $tag $codes $extra $tmax]
    return [dict get $r f]
}

# The same run, returning a dict: f (Hz), swing (V peak differential),
# idd (A from vdd, positive), points.
proc dco::measure {dir tag codes extra tmax} {
    variable step
    variable transients
    variable points
    set maxpts [expr {int(1.25 * $tmax / $step) + 400}]
    set out [sim::run $dir dco_$tag.cir [dco::deck $dir $codes $extra $tmax] $maxpts]
    set where "([file join $dir dco_$tag.log])"
    foreach m {ta tb swing idd} {
        # a failed .meas prints 'failed'; sim::run has already stopped on it,
        # and sim::value fails on a missing or non-numeric figure
        sim::value $out $m $where
    }
    set f [sim::value $out fosc $where]
    if {$f < 1e9 || $f > 1e10} { sim::fail "dco: frequency $f Hz out of any sense $where" }
    set n [sim::points $out $where]
    incr transients
    incr points $n
    return [dict create f $f swing [sim::value $out swing $where] \
        idd [expr {-[sim::value $out idd $where]}] points $n]
}

# Rising zero crossings of a waveform written by ngspice's wrdata (two
# columns: time, value). Each crossing is placed by inverse cubic
# interpolation through the two points either side of it, which is about a
# hundred times closer than linear interpolation at 50 steps a cycle. Raises
# an error (the caller fails the bench) on a missing or garbled file.
proc dco::crossings {file} {
    if {![file readable $file]} { error "no waveform file $file" }
    set f [open $file]
    set ts {}
    set vs {}
    set n 0
    while {[gets $f line] >= 0} {
        incr n
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] \
                || ![string is double -strict [lindex $line 1]]} {
            close $f
            error "line $n of $file is not 'time value': '$line'"
        }
        lappend ts [lindex $line 0]
        lappend vs [lindex $line 1]
    }
    close $f
    set m [llength $ts]
    if {$m < 8} { error "$file holds $m points" }
    set out {}
    for {set i 1} {$i < $m - 2} {incr i} {
        set v1 [lindex $vs $i]
        set v2 [lindex $vs [expr {$i + 1}]]
        if {!($v1 < 0 && $v2 >= 0)} continue
        set tc 0.0
        # two equal values (a quiet tank written as exact zeros) leave no
        # cubic through the four points: the linear estimate below stands
        set four [lrange $vs [expr {$i - 1}] [expr {$i + 2}]]
        set cubic [expr {[llength [lsort -unique -real $four]] == 4}]
        if {!$cubic} { set tc -1.0 }
        for {set a [expr {$i - 1}]} {$cubic && $a <= $i + 2} {incr a} {
            set w [lindex $ts $a]
            for {set b [expr {$i - 1}]} {$b <= $i + 2} {incr b} {
                if {$a == $b} continue
                set vb [lindex $vs $b]
                set w [expr {$w * (0.0 - $vb) / ([lindex $vs $a] - $vb)}]
            }
            set tc [expr {$tc + $w}]
        }
        # keep the linear estimate if the cubic leaves the bracketing step
        set t1 [lindex $ts $i]
        set t2 [lindex $ts [expr {$i + 1}]]
        if {$tc < $t1 || $tc > $t2} {
            set tc [expr {$t1 - $v1 * ($t2 - $t1) / ($v2 - $v1)}]
        }
        lappend out $tc
    }
    return $out
}

# The first time a wrdata waveform rises through a level (linear
# interpolation). Raises an error if it never does.
proc dco::level_time {file level} {
    if {![file readable $file]} { error "no waveform file $file" }
    set f [open $file]
    set tp {}
    set vp {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} continue
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            close $f
            error "'$line' in $file is not 'time value'"
        }
        if {$vp ne "" && $vp < $level && $v >= $level} {
            close $f
            return [expr {$tp + ($level - $vp) * ($t - $tp) / ($v - $vp)}]
        }
        set tp $t
        set vp $v
    }
    close $f
    error "$file never rises through $level"
}

# Frequency over [from, to] from crossing times: the least-squares slope of
# crossing time against crossing count. Raises an error with fewer than
# `least` crossings in the window.
proc dco::window_freq {crossings from to least} {
    set sel {}
    foreach c $crossings { if {$c >= $from && $c <= $to} { lappend sel $c } }
    set n [llength $sel]
    if {$n < $least} { error "[format %.3f [expr {$from*1e9}]]..[format %.3f [expr {$to*1e9}]] ns holds $n rising crossings, fewer than $least" }
    set mk [expr {($n - 1) / 2.0}]
    set mt 0.0
    foreach c $sel { set mt [expr {$mt + $c}] }
    set mt [expr {$mt / $n}]
    set sxy 0.0
    set sxx 0.0
    set k 0
    foreach c $sel {
        set sxy [expr {$sxy + ($k - $mk) * ($c - $mt)}]
        set sxx [expr {$sxx + ($k - $mk) * ($k - $mk)}]
        incr k
    }
    return [expr {$sxx / $sxy}]
}

# Known answers for the procs above, run by the bench before its first
# simulation: sines of 4.0 and 3.6 GHz (and half of 4.0), sampled at uneven
# steps near 5 ps, must come back within 1 ppm and cross half their amplitude
# within 0.5 ps of the right time; a missing file, a garbled line or a window
# without enough cycles must raise an error.
proc dco::selftest {dir} {
    set file [file join $dir selftest_sine.txt]
    foreach {fref amp} {4.0e9 0.8 3.6e9 1.3 2.0e9 0.5} {
        set f [open $file w]
        set t 0.0
        set k 0
        while {$t < 6e-9} {
            puts $f "[format %.12e $t] [format %.10e [expr {$amp * sin(2 * acos(-1) * $fref * $t + 0.3)}]]"
            incr k
            set t [expr {$t + 5e-12 * (0.7 + 0.6 * (($k * 7919) % 101) / 100.0)}]
        }
        close $f
        set fm [dco::window_freq [dco::crossings $file] 1e-9 5.5e-9 8]
        if {abs($fm / $fref - 1) > 1e-6} {
            sim::fail "dco::selftest: a $fref Hz sine measured [format %.6e $fm] Hz ($dir)"
        }
        set th [dco::level_time $file [expr {$amp / 2.0}]]
        set tref [expr {(acos(-1) / 6 - 0.3) / (2 * acos(-1) * $fref)}]
        if {abs($th - $tref) > 0.5e-12} {
            sim::fail "dco::selftest: half amplitude of a $fref Hz sine at [format %.4e $th] s, not [format %.4e $tref] s ($dir)"
        }
    }
    # a quiet start written as exact zeros, then the 4.0 GHz sine
    set f [open $file w]
    for {set k 0} {$k < 40} {incr k} { puts $f "[format %.12e [expr {$k * 5e-12}]] [expr {$k % 3 == 1 ? -1e-30 : 0.0}]" }
    for {set k 40} {$k < 1200} {incr k} {
        set t [expr {$k * 5e-12}]
        puts $f "[format %.12e $t] [format %.10e [expr {0.8 * sin(2 * acos(-1) * 4.0e9 * ($t - 0.2e-9))}]]"
    }
    close $f
    if {[catch {dco::window_freq [dco::crossings $file] 1e-9 5.5e-9 8} fm] || abs($fm / 4.0e9 - 1) > 1e-6} {
        sim::fail "dco::selftest: a sine after exact zeros measured '$fm' ($dir)"
    }
    if {![catch {dco::crossings [file join $dir no_such_file.txt]}]} {
        sim::fail "dco::selftest: a missing waveform file did not raise an error ($dir)"
    }
    set f [open $file a]
    puts $f "1.0e-8 garbled 3"
    close $f
    if {![catch {dco::crossings $file}]} {
        sim::fail "dco::selftest: a garbled waveform line did not raise an error ($dir)"
    }
    set f [open $file w]
    for {set k 0} {$k < 2000} {incr k} {
        set t [expr {$k * 5e-12}]
        puts $f "$t [expr {sin(2 * acos(-1) * 0.5e9 * $t)}]"
    }
    close $f
    if {![catch {dco::window_freq [dco::crossings $file] 1e-9 9e-9 8}]} {
        sim::fail "dco::selftest: a window with too few cycles did not raise an error ($dir)"
    }
    file delete $file
}

# The code sources of a run that steps through settings: each bit a PWL
# source with a 50 ps edge at the start of every window where it changes.
proc dco::stepped_sources {windows starts} {
    set vdd [sim::vdd]
    set rows {}
    foreach w $windows {
        set lines [split [dco::code_sources [dict get $w codes]] \n]
        set row {}
        foreach l $lines {
            if {![regexp {^V(\S+) (\S+) 0 \{(\d)\*vdd\}$} $l -> name node bit]} {
                sim::fail "dco: unexpected code source line '$l'"
            }
            lappend row [list $name $node $bit]
        }
        lappend rows $row
    }
    set out {}
    set nbits [llength [lindex $rows 0]]
    for {set b 0} {$b < $nbits} {incr b} {
        lassign [lindex $rows 0 $b] name node bit
        set v [expr {$bit * $vdd}]
        set pwl [list 0 $v]
        set changed 0
        for {set k 1} {$k < [llength $rows]} {incr k} {
            set nb [lindex $rows $k $b 2]
            set nv [expr {$nb * $vdd}]
            if {$nv != $v} {
                set t0 [lindex $starts $k]
                lappend pwl [format %.4e $t0] $v [format %.4e [expr {$t0 + 50e-12}]] $nv
                set v $nv
                set changed 1
            }
        }
        if {$changed} {
            lappend out "V$name $node 0 pwl([join $pwl])"
        } else {
            lappend out "V$name $node 0 $v"
        }
    }
    return [join $out \n]
}

# One transient through several settings. windows: a list of dicts, each
# with codes, settle and count (s): the codes change at the start of the
# window, the frequency is counted over `count` after `settle`. The first
# window's settle includes the start-up from the kick. Returns one dict a
# window: f (Hz), swing (V peak differential), idd (A from vdd), from and to
# (s), and the run's rising crossing times; the run's time points are added
# to dco::points and its windows to dco::nwindows. en_at: empty for en high
# from the start with a kick, or the time en rises (no kick). A window with
# fewer crossings than its count of cycles at dco::fslow fails the bench.
# The waveform v(tp)-v(tn) stays in the run folder as dco_TAG.vd.
proc dco::sweep {dir tag windows extra {en_at ""}} {
    variable step
    variable fslow
    variable loads
    variable ports
    variable transients
    variable points
    variable nwindows
    if {[llength $windows] == 0} { sim::fail "dco::sweep: no windows ($dir)" }
    if {$extra eq ""} { set extra $loads }
    set starts {}
    set spans {}
    set t 0.0
    set meas {}
    set k 0
    foreach w $windows {
        foreach key {codes settle count} {
            if {![dict exists $w $key]} { sim::fail "dco::sweep: a window lacks '$key' ($w)" }
        }
        lappend starts $t
        set from [expr {$t + [dict get $w settle]}]
        set to [expr {$from + [dict get $w count]}]
        if {[dict get $w count] * $fslow < 4} { sim::fail "dco::sweep: window $k counts fewer than 4 cycles ($dir)" }
        lappend meas "meas tran sw$k max vd from=[format %.4e $from] to=[format %.4e $to]"
        lappend meas "meas tran id$k avg i(vdd) from=[format %.4e $from] to=[format %.4e $to]"
        lappend spans [list $from $to]
        set t $to
        incr k
    }
    set tmax [expr {$t + 0.05e-9}]
    set header [sim::header $dir]
    set cells [sim::netlist $dir [dco::cells $extra]]
    # en: high from the start with a kick, or rising at en_at with none
    if {$en_at eq ""} {
        set en "Ven en 0 \{vdd\}"
        set kick ".ic v(tp)=\{vdd+0.05\} v(tn)=\{vdd-0.05\}"
    } else {
        set en "Ven en 0 pwl(0 0 [format %.4e $en_at] 0 [format %.4e [expr {$en_at + 50e-12}]] \{vdd\})"
        set kick "* no kick: the DCO starts from en alone"
    }
    set wave [file join $dir dco_$tag.vd]
    set deck "* leeway_dco stepped run, [llength $windows] windows
.include $header
.include $cells
.include [sim::path spice/leeway_dco.spice]
Vdd vdd 0 \{vdd\}
$en
[dco::bias_lines]
[dco::stepped_sources $windows $starts]
Xdco $ports leeway_dco
* beside the DCO (loads or the real cells on tp/tn)
$extra
$kick
.options method=trap
.control
tran $step [format %.4e $tmax] 0 $step
rusage all
let vd = v(tp) - v(tn)
[join $meas \n]
wrdata $wave vd
.endc
.end
"
    # each code edge costs a few extra points
    set maxpts [expr {int(1.25 * $tmax / $step) + 400 + 150 * [llength $windows]}]
    set out [sim::run $dir dco_$tag.cir $deck $maxpts]
    set where "([file join $dir dco_$tag.log])"
    if {[catch {dco::crossings $wave} crossings]} { sim::fail "dco::sweep: $crossings $where" }
    set result {}
    set k 0
    foreach span $spans w $windows {
        lassign $span from to
        set least [expr {int([dict get $w count] * $fslow)}]
        if {[catch {dco::window_freq $crossings $from $to $least} f]} {
            sim::fail "dco::sweep: window $k ([dict get $w codes]): $f $where"
        }
        if {$f < 1e9 || $f > 1e10} { sim::fail "dco: frequency $f Hz of window $k out of any sense $where" }
        lappend result [dict create f $f swing [sim::value $out sw$k $where] \
            idd [expr {-[sim::value $out id$k $where]}] from $from to $to]
        incr k
    }
    incr transients
    incr points [sim::points $out $where]
    incr nwindows [llength $windows]
    return [list $result $crossings]
}

# Near lock for the loop bench: the search's three steps (successive
# approximation, MSB first, each with the later codes at mid-scale and
# FINE = 128, GCB = 0), then KDCO from FINE 96 and 160 at the chosen codes.
# 2 + 5 + 3 + 2 = 12 transients at most (a setting already run is reused
# from this call's own table, never from another run).
# Returns dict aic cap aif fine gcb f_hz kdco_hz: f_hz is the measured
# frequency at the returned aic/cap/aif with FINE = 128; fine is the code
# predicted to give the target, clamped to 0..255.
proc dco::near_lock {dir target extra tmax} {
    set seen [dict create]
    set run {{aic cap aif fine} {
        upvar 1 seen seen dir dir extra extra tmax tmax
        set key [list $aic $cap $aif $fine]
        if {![dict exists $seen $key]} {
            set codes [dict create aic $aic cap $cap aif $aif fine $fine gcb 0]
            dict set seen $key [dco::freq $dir nl_${aic}_${cap}_${aif}_$fine $codes $extra $tmax]
        }
        return [dict get $seen $key]
    }}
    # step 1: AIC (higher code, higher frequency), CAP 16, AIF 4
    set aic 0
    foreach b {1 0} {
        set t [expr {$aic | (1 << $b)}]
        if {[apply $run $t 16 4 128] <= $target} { set aic $t }
    }
    # step 2: CAP (higher code, lower frequency): keep a bit while still above target
    set cap 0
    foreach b {4 3 2 1 0} {
        set t [expr {$cap | (1 << $b)}]
        if {[apply $run $aic $t 4 128] >= $target} { set cap $t }
    }
    # step 3: AIF (higher code, higher frequency)
    set aif 0
    foreach b {2 1 0} {
        set t [expr {$aif | (1 << $b)}]
        if {[apply $run $aic $cap $t 128] <= $target} { set aif $t }
    }
    # the nearer of AIF and AIF + 1, among the settings the search measured
    set best {}
    foreach a [list $aif [expr {$aif + 1}]] {
        set key [list $aic $cap $a 128]
        if {[dict exists $seen $key]} {
            set e [expr {abs([dict get $seen $key] - $target)}]
            if {$best eq "" || $e < [lindex $best 1]} { set best [list $a $e] }
        }
    }
    if {$best eq ""} {
        # AIF = 0 at the rail and never measured: measure it (the 11th run)
        apply $run $aic $cap $aif 128
        set best [list $aif 0]
    }
    set aif [lindex $best 0]
    set f128 [dict get $seen [list $aic $cap $aif 128]]
    # KDCO from two FINE points around mid-code
    set flo [apply $run $aic $cap $aif 96]
    set fhi [apply $run $aic $cap $aif 160]
    set kdco [expr {($fhi - $flo) / 64.0}]
    if {$kdco <= 0} { sim::fail "dco::near_lock: KDCO $kdco Hz/LSB is not positive (codes $aic $cap $aif, $dir)" }
    set fine [expr {int(round(128 + ($target - $f128) / $kdco))}]
    if {$fine < 0} { set fine 0 }
    if {$fine > 255} { set fine 255 }
    return [dict create aic $aic cap $cap aif $aif fine $fine gcb 0 f_hz $f128 kdco_hz $kdco]
}
