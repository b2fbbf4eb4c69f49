# dco.tcl: how a bench measures the DCO (leeway_dco: core + coil).
#
# One transient per code setting. The tank is kicked (.ic puts tp/tn 50 mV
# either side of vdd), the oscillation settles for dco::settle, and the
# frequency is the count of rising zero crossings of v(tp)-v(tn) over the
# time between the first and the last of them (ngspice .meas, linear
# interpolation at each crossing), averaged over all the cycles left in the
# run. Trapezoidal integration; the maximum step is dco::step (the loop bench
# uses 50 steps a DCO cycle, 5 ps; benches/dco.tcl sets a finer one). Each
# transient is bounded by a count of time points (sim::run's limit).
#
# Loads: until the real CML /2 and output buffer hang on the tank, every deck
# carries their inputs as 20 fF a side each (dco::loads). A caller that passes
# `extra` (deck lines beside the DCO, e.g. the real cells on tp/tn) replaces
# these loads with its own lines.
#
# Procs for other benches:
#   dco::freq dir tag codes extra tmax  -> frequency in Hz
#   dco::near_lock dir target extra tmax -> dict aic cap aif fine gcb f_hz kdco_hz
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

# The leaf cells a deck needs: the core and its coil, or, when the caller
# adds its own lines beside the DCO (extra), every leaf block of spice/ (not
# the levels above, leeway_dco and leeway_pll). Under signoff the netlist is
# the bench's own ($SIGNOFF_NETLIST) whatever this returns.
proc dco::cells {extra} {
    if {$extra eq ""} { return {leeway_dco_core leeway_coil} }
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
* bias: 50 uA into each port, as leeway_bias sources it (the design notes)
Iib_dco vdd ib_dco 50u
Iib_ai vdd ib_ai 50u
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
